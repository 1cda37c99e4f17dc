// Calibration path model

module cal_path_model (
    input  logic       clk,
    input  logic [4:0] trim,
    input  logic       trim_half,
    output logic       comp_mid
);

    // Path and comparator, in mV
    real    offset_mv = 0.0;
    real    step_mv = 2.0;
    real    half_ratio = 0.5;
    real    residue_mv = 0.0;
    real    residue_phase_deg = 0.0;
    real    noise_mv = 0.0;
    integer noise_seed = 1;

    // Sample count, which sets the LO residue's phase
    integer sample = 0;

    localparam real PI = 3.14159265358979;

    // Return what is left of the offset after the trim at this code
    // The half unit moves the input the same way as one more code.
    function automatic real residual_mv(input logic [4:0] code, input logic half);
        return offset_mv - step_mv * ($itor(code) - 16.0) - (half ? half_ratio * step_mv : 0.0);
    endfunction

    // Return the LO residue at a sample, 125 MHz at 500 MS/s
    function automatic real residue_at(input integer index);
        return residue_mv * $cos(residue_phase_deg * PI / 180.0 + index * PI / 2.0);
    endfunction

    // Decide at the clock edge like comparator 8
    // The comparator fires once the trim lifts the input past its own offset,
    // so a high asks the search to clear the bit. The decision reaches
    // hamsub_cal one clock later, as t8 does through the flash's SR latch.
    always @(posedge clk) begin : decide
        real net_mv;
        net_mv = residual_mv(trim, trim_half) + residue_at(sample);
        if (noise_mv > 0.0)
            net_mv = net_mv + noise_mv * $dist_normal(noise_seed, 0, 1000) / 1000.0;
        comp_mid <= (net_mv < 0.0);
        sample <= sample + 1;
    end

endmodule
