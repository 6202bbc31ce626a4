// Band and code search by test-edge comparisons

module grevo_search #(
    parameter logic [9:0] BAND_CODE   = 10'd768,
    parameter int         RAIL_MARGIN = 32
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       abort,
    input  logic       early,
    input  logic [1:0] win,
    output logic       busy,
    output logic       done,
    output logic       failed,
    output logic [2:0] band,
    output logic [9:0] code,
    output logic       hold,
    output logic       div_rst
);

    localparam logic [9:0] CODE_TOP = 10'd1023;
    localparam logic [9:0] CODE_MSB = 10'h200;
    localparam logic [2:0] BAND_MSB = 3'b100;
    localparam logic [2:0] BAND_SLOWEST = 3'd7;

    typedef enum logic [1:0] {
        IDLE,
        BAND,
        CODE
    } stage_t;

    stage_t     stage;
    logic [1:0] phase;
    logic [2:0] band_bit;
    logic [9:0] code_bit;
    logic       retried;
    logic [2:0] first_band;
    logic [9:0] first_code;

    logic       fast;
    logic [2:0] band_kept;
    logic [9:0] code_kept;
    logic       near_low;
    logic       near_high;
    logic       at_rail;
    logic       first_at_rail;

    // Decide one comparison
    // WIN = 01 and the unused 00 count as slow, WIN = 10 as fast, and inside the window EARLY
    // high means the N-th ring cycle came first.
    assign fast = (win == 2'b10) || (win == 2'b11 && early);

    // Keep the slowest band still fast, and the highest code still slow
    assign band_kept = fast ? band : (band & ~band_bit);
    assign code_kept = fast ? (code & ~code_bit) : code;

    // Classify the code found
    assign near_low      = code_kept < 10'(RAIL_MARGIN);
    assign near_high     = code_kept > CODE_TOP - 10'(RAIL_MARGIN);
    assign at_rail       = code_kept == 10'd0 || code_kept == CODE_TOP;
    assign first_at_rail = first_code == 10'd0 || first_code == CODE_TOP;

    assign busy = stage != IDLE;

    // Step through the comparisons
    // Each takes three periods: trial values with HOLD and DIV_RST, release on the next REF
    // edge, and the comparison at the edge after that, read one edge later as the next trial
    // is set.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            stage      <= IDLE;
            phase      <= 2'd0;
            band_bit   <= 3'd0;
            code_bit   <= 10'd0;
            band       <= 3'd4;
            code       <= BAND_CODE;
            retried    <= 1'b0;
            first_band <= 3'd0;
            first_code <= 10'd0;
            hold       <= 1'b0;
            div_rst    <= 1'b0;
            done       <= 1'b0;
            failed     <= 1'b0;
        end else begin
            done   <= 1'b0;
            failed <= 1'b0;

            if (start) begin
                stage    <= BAND;
                phase    <= 2'd0;
                band     <= BAND_MSB;
                band_bit <= BAND_MSB;
                code     <= BAND_CODE;
                retried  <= 1'b0;
                hold     <= 1'b1;
                div_rst  <= 1'b1;
            end else if (abort) begin
                stage   <= IDLE;
                hold    <= 1'b0;
                div_rst <= 1'b0;
            end else if (stage != IDLE) begin
                case (phase)
                    2'd0: begin
                        hold    <= 1'b0;
                        div_rst <= 1'b0;
                        phase   <= 2'd1;
                    end

                    2'd1: phase <= 2'd2;

                    default: begin
                        phase <= 2'd0;

                        // Band bits, MSB first
                        if (stage == BAND) begin
                            hold    <= 1'b1;
                            div_rst <= 1'b1;
                            if (band_bit[0]) begin
                                band     <= band_kept;
                                stage    <= CODE;
                                code     <= CODE_MSB;
                                code_bit <= CODE_MSB;
                            end else begin
                                band     <= band_kept | (band_bit >> 1);
                                band_bit <= band_bit >> 1;
                            end

                        // Code bits, MSB first
                        end else if (!code_bit[0]) begin
                            hold     <= 1'b1;
                            div_rst  <= 1'b1;
                            code     <= code_kept | (code_bit >> 1);
                            code_bit <= code_bit >> 1;

                        // Retry the adjacent band from a code near a rail
                        end else if (!retried && ((near_low && band != BAND_SLOWEST)
                                                  || (near_high && band != 3'd0))) begin
                            hold       <= 1'b1;
                            div_rst    <= 1'b1;
                            retried    <= 1'b1;
                            first_band <= band;
                            first_code <= code_kept;
                            band       <= near_low ? band + 3'd1 : band - 3'd1;
                            code       <= CODE_MSB;
                            code_bit   <= CODE_MSB;

                        // Finish on the retried band unless it ended at a rail
                        end else begin
                            stage <= IDLE;
                            if (retried && at_rail && !first_at_rail) begin
                                band <= first_band;
                                code <= first_code;
                                done <= 1'b1;
                            end else begin
                                code   <= code_kept;
                                done   <= !at_rail;
                                failed <= at_rail;
                            end
                        end
                    end
                endcase
            end
        end
    end

endmodule
