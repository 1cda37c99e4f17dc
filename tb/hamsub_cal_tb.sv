// Calibration logic testbench

`timescale 1ns / 1ps

module hamsub_cal_tb;

    localparam real    CLOCK_NS = 2.0;
    localparam integer START_CYCLES = 4;
    localparam integer SETTLE_CYCLES = 8;
    localparam integer VOTES = 4;
    localparam integer BIT_CYCLES = SETTLE_CYCLES + VOTES;
    localparam integer SEARCH_CYCLES = START_CYCLES + 5 * BIT_CYCLES;
    localparam integer CAL_CYCLES = 72;
    localparam integer CYCLE_LIMIT = 256;
    localparam integer TIMEOUT_CYCLES = 400;
    localparam integer HOLD_CYCLES = 16;
    localparam real    TOLERANCE_MV = 1e-6;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       comp_mid;
    logic       model_mid;
    logic       script_on = 1'b0;
    logic       script_mid = 1'b0;
    logic [4:0] trim;
    logic       trim_half;
    logic       cal_short;
    logic       cal_done;
    logic       cal_sat;

    // Decisions for each vote, bit 4 first, and the level between votes
    logic [3:0] script_votes [0:4];
    logic       script_idle = 1'b0;

    integer failures = 0;
    integer seed = 20260;

    // Results of the last calibration
    logic [4:0] final_code;
    logic       final_half;
    logic       final_sat;
    integer     done_cycle;
    string      problems;

    always #(CLOCK_NS / 2.0) clk = ~clk;

    cal_path_model path (
        .clk      (clk),
        .trim     (trim),
        .trim_half(trim_half),
        .comp_mid (model_mid)
    );

    assign comp_mid = script_on ? script_mid : model_mid;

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

    // Return the scripted decision that the edge after release will read
    function automatic logic script_at(input integer edge_index);
        integer vote_start;
        for (int bit_number = 0; bit_number < 5; bit_number++) begin
            vote_start = START_CYCLES + bit_number * BIT_CYCLES + SETTLE_CYCLES + 1;
            if (edge_index >= vote_start && edge_index < vote_start + VOTES)
                return script_votes[bit_number][VOTES - 1 - (edge_index - vote_start)];
        end
        return script_idle;
    endfunction

    // Check the reset values while rst_n is low
    task automatic check_reset_values(input string when);
        if (trim !== 5'b10000 || trim_half !== 1'b0 || cal_short !== 1'b1 || cal_done !== 1'b0 || cal_sat !== 1'b0)
            problems = {problems, $sformatf(" reset values wrong %s (trim %b half %b short %b done %b sat %b);",
                                            when, trim, trim_half, cal_short, cal_done, cal_sat)};
    endtask

    // Run one calibration from reset, with an optional second reset
    // Outputs are sampled on the falling edge, half a cycle away from every
    // register update, and the cycle count is the rising edges since release.
    task automatic calibrate(input integer interrupt_cycle);
        integer cycle;
        logic   interrupted;
        logic [4:0] done_code;

        problems = "";
        done_cycle = -1;
        interrupted = 1'b0;

        @(negedge clk);
        rst_n = 1'b0;
        repeat (3) @(negedge clk);
        check_reset_values("before release");
        rst_n = 1'b1;
        cycle = 0;
        script_mid = script_at(1);

        while (cycle < TIMEOUT_CYCLES && (done_cycle < 0 || cycle < done_cycle + HOLD_CYCLES)) begin
            @(negedge clk);
            cycle++;
            script_mid = script_at(cycle + 1);

            // Pull reset between clock edges and restart the count
            if (!interrupted && interrupt_cycle > 0 && cycle == interrupt_cycle) begin
                interrupted = 1'b1;
                #(0.3 * CLOCK_NS);
                rst_n = 1'b0;
                #(0.05 * CLOCK_NS);
                check_reset_values("at once after the mid-search reset");
                repeat (2) @(negedge clk);
                check_reset_values("through the mid-search reset");
                rst_n = 1'b1;
                cycle = 0;
                script_mid = script_at(1);
                continue;
            end

            // Hold the calibration sequence
            if (cycle < SEARCH_CYCLES && cal_short !== 1'b1)
                problems = {problems, $sformatf(" cal_short %b in search cycle %0d;", cal_short, cycle)};
            if (cycle >= SEARCH_CYCLES && cal_short !== 1'b0)
                problems = {problems, $sformatf(" cal_short %b after release, cycle %0d;", cal_short, cycle)};
            if (trim_half !== cal_done)
                problems = {problems, $sformatf(" trim_half %b with cal_done %b, cycle %0d;", trim_half, cal_done, cycle)};
            if (done_cycle < 0 && cal_done === 1'b1) begin
                done_cycle = cycle;
                done_code = trim;
            end else if (done_cycle < 0 && cal_done !== 1'b0) begin
                problems = {problems, $sformatf(" cal_done %b in cycle %0d;", cal_done, cycle)};
            end else if (done_cycle >= 0 && (cal_done !== 1'b1 || trim !== done_code)) begin
                problems = {problems, $sformatf(" output moved after cal_done, cycle %0d;", cycle)};
            end
        end

        final_code = trim;
        final_half = trim_half;
        final_sat = cal_sat;
        if (done_cycle < 0)
            problems = {problems, $sformatf(" no cal_done within %0d cycles;", TIMEOUT_CYCLES)};
        else if (done_cycle != CAL_CYCLES || done_cycle > CYCLE_LIMIT)
            problems = {problems, $sformatf(" cal_done after %0d cycles;", done_cycle)};
        if (interrupt_cycle > 0 && !interrupted)
            problems = {problems, " mid-search reset not applied;"};
        if ($isunknown(final_code) || $isunknown(final_half) || $isunknown(final_sat))
            problems = {problems, " unknown final output;"};
        else if (final_sat !== (final_code == 5'b00000 || final_code == 5'b11111))
            problems = {problems, $sformatf(" cal_sat %b with code %b;", final_sat, final_code)};
    endtask

    // Return the size of a value
    function automatic real magnitude(input real value);
        return (value < 0.0) ? -value : value;
    endfunction

    // Return the code whose centred residual is smallest
    function automatic integer best_code();
        integer best;
        best = 0;
        for (int code = 1; code < 32; code++)
            if (magnitude(path.residual_mv(code, 1'b1)) < magnitude(path.residual_mv(best, 1'b1)))
                best = code;
        return best;
    endfunction

    // Return the residual before and after the half step
    function automatic real uncentred();
        return path.residual_mv(final_code, 1'b0);
    endfunction

    function automatic real centred();
        return path.residual_mv(final_code, final_half);
    endfunction

    // Set the model for one case
    task automatic set_path(input real offset, input real step, input real residue,
                            input real phase, input real noise);
        script_on = 1'b0;
        path.offset_mv = offset;
        path.step_mv = step;
        path.residue_mv = residue;
        path.residue_phase_deg = phase;
        path.noise_mv = noise;
    endtask

    // Print the verdict of one case
    task automatic report(input string name, input string figures);
        if (problems == "") begin
            $display("PASS %s: %s", name, figures);
        end else begin
            failures++;
            $display("FAIL %s: %s;%s", name, figures, problems);
        end
    endtask

    // Return the figures of the last calibration as text
    function automatic string outcome();
        return $sformatf("code %b, half %b, sat %b, residual %0.3f mV uncentred, %0.3f mV centred, cal_done after %0d cycles",
                         final_code, final_half, final_sat, uncentred(), centred(), done_cycle);
    endfunction

    // Trim range, drawn steps
    task automatic sweep_case(input integer index, input real offset, input real noise);
        real    step;
        integer best;
        step = $dist_uniform(seed, 1700, 2400) / 1000.0;
        set_path(offset, step, 0.0, 0.0, noise);
        calibrate(0);
        best = best_code();
        if (final_code > best + 1 || final_code + 1 < best)
            problems = {problems, $sformatf(" more than one step from best code %b;", best[4:0])};
        if (best > 0 && best < 31 && magnitude(centred()) > step / 2.0 + 3.0 * noise + TOLERANCE_MV)
            problems = {problems, " centred residual above half a step and three sigma of noise;"};
        if (best > 0 && best < 31 && noise == 0.0 && (uncentred() < -TOLERANCE_MV || uncentred() >= step - TOLERANCE_MV))
            problems = {problems, " uncentred residual outside 0 to one step;"};
        report($sformatf("trim_range_%02d", index),
               $sformatf("offset %0.2f mV, step %0.3f mV, noise %0.2f mV rms, best %b, %s",
                         offset, step, noise, best[4:0], outcome()));
    endtask

    // Beyond the trim range
    task automatic range_case(input string name, input real offset, input real step,
                              input logic [4:0] expected);
        set_path(offset, step, 0.0, 0.0, 0.0);
        calibrate(0);
        if (final_code !== expected || final_sat !== 1'b1)
            problems = {problems, $sformatf(" expected code %b with cal_sat;", expected)};
        report(name, $sformatf("offset %0.2f mV, step %0.3f mV, %s", offset, step, outcome()));
    endtask

    // LO residue at a four-sample period
    // A vote spans one period, and a tie keeps the bit, so the search stops
    // where the residual first drops below minus the dead band, the smaller
    // of the residue's two sampled magnitudes. The half step then moves the
    // whole window down by half a step.
    task automatic residue_case(input integer index, input real offset, input real step,
                                input real peak, input real phase);
        real dead_band;
        real half;
        dead_band = peak * ((magnitude($cos(phase * path.PI / 180.0)) < magnitude($sin(phase * path.PI / 180.0)))
                            ? magnitude($cos(phase * path.PI / 180.0)) : magnitude($sin(phase * path.PI / 180.0)));
        half = path.half_ratio * step;
        set_path(offset, step, peak, phase, 0.0);
        calibrate(0);
        if (uncentred() < -dead_band - TOLERANCE_MV || uncentred() >= step - dead_band + TOLERANCE_MV)
            problems = {problems, $sformatf(" uncentred residual outside %0.3f to %0.3f mV;",
                                            -dead_band, step - dead_band)};
        if (centred() < -dead_band - half - TOLERANCE_MV || centred() >= half - dead_band + TOLERANCE_MV)
            problems = {problems, $sformatf(" centred residual outside %0.3f to %0.3f mV;",
                                            -dead_band - half, half - dead_band)};
        if (magnitude(centred()) > half + 0.7)
            problems = {problems, " centred residual above half a step plus the 0.7 mV dead band;"};
        report($sformatf("lo_residue_%02d", index),
               $sformatf("offset %0.2f mV, step %0.3f mV, residue %0.2f mV peak at %0.0f deg, dead band %0.3f mV, %s",
                         offset, step, peak, phase, dead_band, outcome()));
    endtask

    // Scripted decisions, independent of the trim
    task automatic script_case(input string name, input logic [3:0] vote4, input logic [3:0] vote3,
                               input logic [3:0] vote2, input logic [3:0] vote1,
                               input logic [3:0] vote0, input logic idle,
                               input logic [4:0] expected);
        script_votes[0] = vote4;
        script_votes[1] = vote3;
        script_votes[2] = vote2;
        script_votes[3] = vote1;
        script_votes[4] = vote0;
        script_idle = idle;
        script_on = 1'b1;
        calibrate(0);
        script_on = 1'b0;
        if (final_code !== expected)
            problems = {problems, $sformatf(" expected code %b;", expected)};
        report(name, $sformatf("votes %b %b %b %b %b, %b between votes, code %b, cal_done after %0d cycles",
                               vote4, vote3, vote2, vote1, vote0, idle, final_code, done_cycle));
    endtask

    // Reset in the middle of the search
    task automatic restart_case(input string name, input real offset, input real step,
                                input integer interrupt_cycle);
        integer best;
        set_path(offset, step, 0.0, 0.0, 0.0);
        calibrate(interrupt_cycle);
        best = best_code();
        if (final_code > best + 1 || final_code + 1 < best)
            problems = {problems, $sformatf(" more than one step from best code %b;", best[4:0])};
        report(name, $sformatf("offset %0.2f mV, step %0.3f mV, reset in cycle %0d, best %b, %s",
                               offset, step, interrupt_cycle, best[4:0], outcome()));
    endtask

    // Give up on a hung run without printing a count
    initial begin
        #(CLOCK_NS * 40000);
        $display("FAIL testbench: time-out");
        $fatal(1, "testbench did not finish");
    end

    initial begin
        real sweep [0:13];

        $display("hamsub_cal testbench");

        // Cycle count
        $display("Checking the cycle count");
        set_path(3.1, 2.05, 0.0, 0.0, 0.0);
        calibrate(0);
        report("cal_cycles", $sformatf("expected %0d, at most %0d, %s", CAL_CYCLES, CYCLE_LIMIT, outcome()));

        // Offsets across the range
        $display("Checking offsets across the trim range");
        sweep = '{-31.0, -26.4, -21.7, -16.2, -11.9, -7.3, -2.6, 0.8, 5.1, 9.7, 14.3, 19.6, 24.8, 31.0};
        for (int index = 0; index < 14; index++)
            sweep_case(index, sweep[index], (index % 2) ? 0.3 : 0.0);

        // Offsets beyond the range
        $display("Checking offsets beyond the trim range");
        range_case("beyond_range_high_small_step", 40.0, 1.7, 5'b11111);
        range_case("beyond_range_high_large_step", 45.0, 2.4, 5'b11111);
        range_case("beyond_range_low_small_step", -40.0, 1.7, 5'b00000);
        range_case("beyond_range_low_large_step", -45.0, 2.4, 5'b00000);

        // Residue inside and outside the dead band at the last codes
        $display("Checking the LO residue dead band");
        for (int index = 0; index < 12; index++)
            residue_case(index, (1.7 + 0.06 * index) * (2 * index - 11) - 0.08 * index,
                         1.7 + 0.06 * index, 0.95, 30.0 * index);

        // Ties and majorities
        $display("Checking the vote");
        script_case("tie_every_vote", 4'b1010, 4'b0101, 4'b1100, 4'b0011, 4'b1001,
                    1'b1, 5'b11111);
        script_case("tie_in_one_vote", 4'b1100, 4'b1101, 4'b0001, 4'b0110, 4'b1111,
                    1'b1, 5'b10110);
        script_case("majority_every_vote", 4'b1110, 4'b0111, 4'b1011, 4'b1101, 4'b1111,
                    1'b0, 5'b00000);

        // Reset in mid search
        $display("Checking a reset in the search");
        restart_case("reset_in_msb_vote", 7.3, 2.1, START_CYCLES + SETTLE_CYCLES + 2);
        restart_case("reset_in_bit2_settle", -13.9, 1.9, START_CYCLES + 2 * BIT_CYCLES + 3);
        restart_case("reset_in_release", 21.4, 2.3, SEARCH_CYCLES + 4);

        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
