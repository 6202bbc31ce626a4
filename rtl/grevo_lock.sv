// Lock detector

module grevo_lock #(
    parameter int PERIODS      = 32,
    parameter int SIGN_CHANGES = 8,
    parameter int CODE_SPAN    = 2
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       active,
    input  logic       final_gear,
    input  logic       lose,
    input  logic       early,
    input  logic [1:0] win,
    input  logic [9:0] code,
    output logic       lock
);

    localparam int COUNT_WIDTH = $clog2(PERIODS + 1);

    logic [COUNT_WIDTH-1:0] count;
    logic [COUNT_WIDTH-1:0] changes;
    logic [9:0]             first_code;
    logic                   last_early;
    logic                   in_window;
    logic                   steady;

    logic signed [10:0]     drift;
    logic                   in_window_next;
    logic                   steady_next;
    logic [COUNT_WIDTH-1:0] changes_next;

    // Judge the period just measured
    assign drift        = $signed({1'b0, code}) - $signed({1'b0, first_code});
    assign in_window_next  = (count == '0 || in_window) && win == 2'b11;
    assign steady_next  = (count == '0) || (steady && drift <= CODE_SPAN && drift >= -CODE_SPAN);
    always_comb begin
        if (count == '0)
            changes_next = '0;
        else if (early != last_early)
            changes_next = changes + 1'b1;
        else
            changes_next = changes;
    end

    // Run windows of 32 periods in the final gear
    // LOCK is cleared here by a loss in tracking and asynchronously through rst_n by a lost
    // reference. A climb out of the final gear restarts the window but keeps LOCK.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            lock       <= 1'b0;
            count      <= '0;
            changes    <= '0;
            first_code <= '0;
            last_early <= 1'b0;
            in_window     <= 1'b0;
            steady     <= 1'b0;
        end else if (!active || lose) begin
            lock  <= 1'b0;
            count <= '0;
        end else if (!final_gear) begin
            count <= '0;
        end else begin
            if (count == '0)
                first_code <= code;
            last_early <= early;
            in_window     <= in_window_next;
            steady     <= steady_next;
            changes    <= changes_next;
            if (count == COUNT_WIDTH'(PERIODS - 1)) begin
                count <= '0;
                if (in_window_next && steady_next && changes_next >= COUNT_WIDTH'(SIGN_CHANGES))
                    lock <= 1'b1;
            end else begin
                count <= count + 1'b1;
            end
        end
    end

endmodule
