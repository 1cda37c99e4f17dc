// HAMSUB calibration cosimulation wrapper

// Keep one input and one output vector, because vlnggen reorders separate ports.
module hamsub_cal_cosim (
    input  wire [2:0] in,
    output wire [8:0] out
);

    hamsub_cal cal (
        .clk      (in[1]),
        .rst_n    (in[2]),
        .comp_mid (in[0]),
        .trim     (out[4:0]),
        .cal_short(out[5]),
        .cal_done (out[6]),
        .cal_sat  (out[7]),
        .trim_half(out[8])
    );

endmodule
