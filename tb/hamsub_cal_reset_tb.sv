// Calibration logic reset test

`timescale 1ns / 1ps

module hamsub_cal_reset_tb;

    localparam real CLOCK_NS = 2.0;

    logic       clk;
    logic       rst_n;
    logic       comp_mid;
    logic [4:0] trim;
    logic       trim_half;
    logic       cal_short;
    logic       cal_done;
    logic       cal_sat;

    integer unknown_outputs = 0;

    hamsub_cal dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .comp_mid  (comp_mid),
        .trim      (trim),
        .trim_half (trim_half),
        .cal_short (cal_short),
        .cal_done  (cal_done),
        .cal_sat   (cal_sat)
    );

    // Count output bits that are X or Z
    function automatic integer unknown_bits();
        logic [8:0] outputs;
        integer count;
        outputs = {trim, trim_half, cal_short, cal_done, cal_sat};
        count = 0;
        for (int index = 0; index < 9; index++)
            if ($isunknown(outputs[index]))
                count++;
        return count;
    endfunction

    // Add the unknown bits at one point to the total
    task automatic tally(input string when);
        integer count;
        count = unknown_bits();
        unknown_outputs += count;
        $display("%s: %0d unknown (trim %b trim_half %b cal_short %b cal_done %b cal_sat %b)",
                 when, count, trim, trim_half, cal_short, cal_done, cal_sat);
    endtask

    // Give one clock cycle
    task automatic cycle();
        #(CLOCK_NS / 2.0) clk = 1'b1;
        #(CLOCK_NS / 2.0) clk = 1'b0;
    endtask

    // Reset with the clock and comp_mid held at given levels, then release
    // The clock is held at each level through reset and runs only after
    // release, so a reset value that depends on a clock edge shows up.
    task automatic reset_case(input logic clock_level, input logic compare_level,
                              input integer cycles_after);
        string label;
        label = $sformatf("clk %b comp_mid %b", clock_level, compare_level);
        clk = clock_level;
        comp_mid = compare_level;
        #(CLOCK_NS / 4.0) rst_n = 1'b0;
        #(CLOCK_NS) tally({label, ", in reset"});

        // Toggle the clock in reset
        if (clock_level !== 1'bx) begin
            repeat (3) cycle();
            clk = clock_level;
            #(CLOCK_NS / 4.0) tally({label, ", in reset after clocks"});
        end

        // Release and run
        clk = 1'b0;
        #(CLOCK_NS / 4.0) rst_n = 1'b1;
        #(CLOCK_NS / 4.0) tally({label, ", at release"});
        repeat (cycles_after) cycle();
        #(CLOCK_NS / 4.0) tally($sformatf("%s, %0d cycles after release", label, cycles_after));
    endtask

    initial begin
        $display("hamsub_cal reset test");

        // Start from power-up with every input unknown
        clk = 1'bx;
        rst_n = 1'bx;
        comp_mid = 1'bx;
        #(CLOCK_NS) $display("power-up before reset: %0d unknown, not counted", unknown_bits());

        // Assert reset with every input at X and at both levels
        for (int clock_index = 0; clock_index < 3; clock_index++)
            for (int compare_index = 0; compare_index < 3; compare_index++)
                reset_case(clock_index == 0 ? 1'bx : clock_index == 1 ? 1'b0 : 1'b1,
                           compare_index == 0 ? 1'bx : compare_index == 1 ? 1'b0 : 1'b1,
                           4);

        // Run whole calibrations after reset
        reset_case(1'b0, 1'b0, 90);
        reset_case(1'b0, 1'b1, 90);

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
