// HAMSUB offset calibration

module hamsub_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       comp_mid,
    output logic [4:0] trim,
    output logic       trim_half,
    output logic       cal_short,
    output logic       cal_done,
    output logic       cal_sat
);

    localparam logic [2:0] START   = 3'd0;
    localparam logic [2:0] SETTLE  = 3'd1;
    localparam logic [2:0] VOTE    = 3'd2;
    localparam logic [2:0] RELEASE = 3'd3;
    localparam logic [2:0] DONE    = 3'd4;

    logic [2:0] state;
    logic [2:0] timer;
    logic [2:0] bit_index;
    logic [2:0] highs;
    logic [2:0] votes;

    // Count the last decision in with the rest
    assign votes = highs + {2'd0, comp_mid};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= START;
            timer     <= 3'd0;
            bit_index <= 3'd4;
            highs     <= 3'd0;
            trim      <= 5'b10000;
            trim_half <= 1'b0;
            cal_short <= 1'b1;
            cal_done  <= 1'b0;
            cal_sat   <= 1'b0;
        end else begin
            case (state)
                // Let the shorted path settle
                START: begin
                    timer <= timer + 3'd1;
                    if (timer == 3'd3) begin
                        timer <= 3'd0;
                        state <= SETTLE;
                    end
                end

                // Wait for the trim step to reach the flash
                SETTLE: begin
                    timer <= timer + 3'd1;
                    if (timer == 3'd7) begin
                        timer <= 3'd0;
                        highs <= 3'd0;
                        state <= VOTE;
                    end
                end

                // Take four decisions, one period of the LO residue, and keep the bit on a tie
                VOTE: begin
                    timer <= timer + 3'd1;
                    highs <= votes;
                    if (timer == 3'd3) begin
                        timer <= 3'd0;
                        if (votes >= 3'd3)
                            trim[bit_index] <= 1'b0;
                        if (bit_index == 3'd0) begin
                            cal_short <= 1'b0;
                            state     <= RELEASE;
                        end else begin
                            trim[bit_index - 3'd1] <= 1'b1;
                            bit_index <= bit_index - 3'd1;
                            state     <= SETTLE;
                        end
                    end
                end

                // Give the path time to recover from the short, then centre the
                // residual. The half step comes with cal_done, so that the path
                // shows its uncentred level on the released input just before it.
                RELEASE: begin
                    timer <= timer + 3'd1;
                    if (timer == 3'd7) begin
                        trim_half <= 1'b1;
                        cal_done  <= 1'b1;
                        cal_sat   <= (trim == 5'b00000) || (trim == 5'b11111);
                        state     <= DONE;
                    end
                end

                default: state <= DONE;
            endcase
        end
    end

endmodule
