// Reference monitor on TC

module grevo_monitor #(
    parameter int MISSING = 4
) (
    input  logic ref_clk,
    input  logic tc,
    input  logic rst_n,
    output logic lost,
    output logic skipped
);

    logic [MISSING-1:0] while_high;
    logic [MISSING-1:0] while_low;
    logic               high_clear_n;
    logic               low_clear_n;

    // Count TC edges in each half of REF
    // The level of REF clears the other half's counter asynchronously, so a reference stopped
    // at either level leaves one counter running. Each counter is a shift register of ones, so
    // a TC edge at the release can only make the first stage late or early.
    assign high_clear_n = rst_n && ref_clk;
    assign low_clear_n  = rst_n && !ref_clk;

    always_ff @(posedge tc or negedge high_clear_n) begin
        if (!high_clear_n)
            while_high <= '0;
        else
            while_high <= {while_high[MISSING-2:0], 1'b1};
    end

    always_ff @(posedge tc or negedge low_clear_n) begin
        if (!low_clear_n)
            while_low <= '0;
        else
            while_low <= {while_low[MISSING-2:0], 1'b1};
    end

    // Gate with reset
    // A clear that is already low when simulation starts gives no edge, so a counter stays
    // unknown until the first TC edge. The gate keeps LOST known in reset without it.
    assign lost = rst_n && (while_high[MISSING-1] || while_low[MISSING-1]);

    // Flag missing REF edges
    // In lock TC rises once in each low half of REF, so two or more TC edges in the low half
    // that a REF edge ends mean that REF edges were missing, and fewer than four that the gap
    // was too short to count as a lost reference. The clear on that same edge acts through
    // nonblocking assignments, so the flag takes the count before it.
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            skipped <= 1'b0;
        else
            skipped <= while_low[1];
    end

endmodule
