// Reset test of the controller on the real-number models
`timescale 1ns / 1fs

module reset_bench #(
    parameter int CORNER = 0
) ();

    localparam real REF_HALF_NS = 5.0;
    localparam real SAMPLE_NS = 2.5;
    localparam int  WATCHED = 16 + 10 + 3 + 2 + 6;

    logic        ref_clk = 1'b0;
    // RST_N is unknown at power-up until its driver pulls it low
    logic        rst_n = 1'bx;
    logic        en = 1'b0;
    real         supply_delta_v = 0.0;

    logic        early;
    logic [1:0]  win;
    logic        tc;
    logic        ring;
    logic        sel;
    logic [15:0] rdata;
    logic [9:0]  code;
    logic [2:0]  band;
    logic [1:0]  ratio;
    logic        hold;
    logic        inj_en;
    logic        div_rst;
    logic        lock;
    logic        lol;
    logic        ref_lost;

    grevo_logic dut (.addr(4'h4), .wdata(16'h0000), .we(1'b0), .*);

    grevo_analog_model #(.CORNER(CORNER)) analog (.*);

    always #(REF_HALF_NS) ref_clk = ~ref_clk;

    // Check every output of the controller by name, from the first sample in reset on
    // Each output bit is reported once, when it is first seen X or Z.
    logic [WATCHED-1:0] unknown = '0;
    logic               sampling = 1'b0;

    task automatic watch(input string name, input logic [15:0] value, input int width, input int first);
        for (int i = 0; i < width; i++) begin
            if (value[i] !== 1'b0 && value[i] !== 1'b1 && !unknown[first + i]) begin
                unknown[first + i] = 1'b1;
                if (width == 1)
                    $display("reset_bench: %s is %b at %.1f ns", name, value[i], $realtime);
                else
                    $display("reset_bench: %s[%0d] is %b at %.1f ns", name, i, value[i], $realtime);
            end
        end
    endtask

    always #(SAMPLE_NS) begin
        if (sampling) begin
            watch("rdata", rdata, 16, 0);
            watch("code", 16'(code), 10, 16);
            watch("band", 16'(band), 3, 26);
            watch("ratio", 16'(ratio), 2, 29);
            watch("hold", 16'(hold), 1, 31);
            watch("inj_en", 16'(inj_en), 1, 32);
            watch("div_rst", 16'(div_rst), 1, 33);
            watch("lock", 16'(lock), 1, 34);
            watch("lol", 16'(lol), 1, 35);
            watch("ref_lost", 16'(ref_lost), 1, 36);
        end
    end

    initial begin

        // Reset from power-up, held for three REF periods with EN low
        // Sampling starts 1 ns after RST_N falls, because the reset is asynchronous.
        $display("reset_bench: reset from power-up");
        #1;
        rst_n = 1'b0;
        #1;
        sampling = 1'b1;
        #(6.0 * REF_HALF_NS);
        rst_n = 1'b1;

        // Run the cold start, then reset in mid-operation
        $display("reset_bench: cold start");
        #(4.0 * REF_HALF_NS);
        en = 1'b1;
        #3000;
        $display("reset_bench: reset while tracking, state %0d", dut.state);
        rst_n = 1'b0;
        #(6.0 * REF_HALF_NS);
        rst_n = 1'b1;
        #1000;

        $display("reset_bench: %0d output bits watched", WATCHED);
        $display("reset_unknowns = %0d", $countones(unknown));
        $finish;
    end

endmodule
