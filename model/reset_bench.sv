// Reset test of the controller on the real-number models
`timescale 1ns / 1fs

module reset_bench #(
    parameter int CORNER = 0
) ();

    localparam real REF_HALF_NS = 5.0;
    localparam real SAMPLE_NS = 2.5;
    localparam int  OUTPUTS = 40;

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

    // Every output bit of the controller, with its name
    logic [OUTPUTS-1:0] outputs;
    assign outputs = {rdata, code, band, ratio, hold, inj_en, div_rst, lock, lol, ref_lost};

    function automatic string bit_name(input int index);
        if (index >= 24) return $sformatf("rdata[%0d]", index - 24);
        if (index >= 14) return $sformatf("code[%0d]", index - 14);
        if (index >= 11) return $sformatf("band[%0d]", index - 11);
        if (index >= 9)  return $sformatf("ratio[%0d]", index - 9);
        case (index)
            8:       return "hold";
            7:       return "inj_en";
            6:       return "div_rst";
            5:       return "lock";
            4:       return "lol";
            3:       return "ref_lost";
            default: return "unused";
        endcase
    endfunction

    // Mark each bit found X or Z from the first sample in reset on
    logic [OUTPUTS-1:0] unknown = '0;
    logic               sampling = 1'b0;

    always #(SAMPLE_NS) begin
        if (sampling) begin
            for (int i = 3; i < OUTPUTS; i++) begin
                if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1 && !unknown[i]) begin
                    unknown[i] = 1'b1;
                    $display("reset_bench: %s is %b at %.1f ns", bit_name(i), outputs[i], $realtime);
                end
            end
        end
    end

    initial begin
        int count;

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

        count = 0;
        for (int i = 3; i < OUTPUTS; i++) if (unknown[i]) count++;
        $display("reset_unknowns = %0d", count);
        $finish;
    end

endmodule
