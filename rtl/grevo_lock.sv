// Lock detector

module grevo_lock #(
    parameter int PERIODS     = 32,
    parameter int EARLY_LEAST = 8,
    parameter int EARLY_MOST  = 24
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       active,
    input  logic       keep,
    input  logic       final_gear,
    input  logic       lose,
    input  logic       early,
    input  logic [1:0] win,
    output logic       lock
);

    localparam int COUNT_WIDTH = $clog2(PERIODS + 1);

    logic [COUNT_WIDTH-1:0] count;
    logic [COUNT_WIDTH-1:0] highs;
    logic                   in_window;

    logic [COUNT_WIDTH-1:0] highs_next;
    logic                   in_window_next;
    logic                   balanced;

    // Judge the period just measured
    // The share of EARLY decisions is used rather than their sign changes, because the length
    // of the final gear's limit cycle follows the loop's delay.
    assign in_window_next = (count == '0 || in_window) && win == 2'b11;
    assign highs_next     = ((count == '0) ? '0 : highs) + COUNT_WIDTH'(early);
    assign balanced       = highs_next >= COUNT_WIDTH'(EARLY_LEAST) && highs_next <= COUNT_WIDTH'(EARLY_MOST);

    // Run windows of 32 periods in the final gear
    // LOCK is cleared here by a loss in tracking and asynchronously through rst_n by a lost
    // reference. A climb out of the final gear restarts the window but keeps LOCK, and so does
    // the realignment after a short gap in REF (keep).
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            lock      <= 1'b0;
            count     <= '0;
            highs     <= '0;
            in_window <= 1'b0;
        end else if (lose || (!active && !keep)) begin
            lock  <= 1'b0;
            count <= '0;
        end else if (!active || !final_gear) begin
            count <= '0;
        end else begin
            in_window <= in_window_next;
            highs     <= highs_next;
            if (count == COUNT_WIDTH'(PERIODS - 1)) begin
                count <= '0;
                if (in_window_next && balanced)
                    lock <= 1'b1;
            end else begin
                count <= count + 1'b1;
            end
        end
    end

endmodule
