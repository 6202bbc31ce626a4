// d_cosim wrapper testbench
`timescale 1ps / 1ps

module test_cosim;

    localparam int PERIOD = 10000;
    localparam logic [9:0] PRESET_CODE = 10'h2a5;
    localparam logic [2:0] PRESET_BAND = 3'd6;
    localparam logic [5:0] PRESET_FRACTION = 6'd45;
    localparam logic [2:0] PRESET_GEAR = 3'd6;

    logic [0:27] din;
    logic [1:27] pins;
    logic [0:27] dout;
    logic        clk = 1'b0;
    logic        clk_seen;

    int passed = 0;
    int failed = 0;

    grevo_cosim dut (
        .din  (din),
        .dout (dout)
    );

    task automatic check(input logic condition, input string what);
        if (condition === 1'b1) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL at %0t ps: %s", $time, what);
        end
    endtask

    function automatic logic [9:0] code_out();
        for (int i = 0; i < 10; i++)
            code_out[i] = dout[i];
    endfunction

    function automatic logic [2:0] band_out();
        for (int i = 0; i < 3; i++)
            band_out[i] = dout[10 + i];
    endfunction

    function automatic logic [5:0] fraction_out();
        for (int i = 0; i < 6; i++)
            fraction_out[i] = dout[21 + i];
    endfunction

    function automatic logic [2:0] gear_out();
        for (int i = 0; i < 3; i++)
            gear_out[i] = dout[18 + i];
    endfunction

    // Drive REF as an adc_bridge does, with 20 ps of X on each edge
    always begin
        #(PERIOD / 2 - 20);
        clk = 1'bx;
        #20;
        clk = ~clk_seen;
        clk_seen = clk;
    end

    assign din = {clk, pins};

    initial begin
        $display("test_cosim: netlist order and unknown inputs");
        clk_seen = 1'b0;
        pins = '0;
        pins[2] = 1'b1;
        for (int i = 0; i < 10; i++)
            pins[6 + i] = PRESET_CODE[i];
        for (int i = 0; i < 3; i++)
            pins[16 + i] = PRESET_BAND[i];
        for (int i = 0; i < 6; i++)
            pins[19 + i] = PRESET_FRACTION[i];
        for (int i = 0; i < 3; i++)
            pins[25 + i] = PRESET_GEAR[i];
        pins[1] = 1'bx;
        #100;
        pins[1] = 1'b0;
        #(2 * PERIOD);
        pins[1] = 1'b1;

        // Load on the first edge
        @(posedge clk_seen);
        #200;
        check(dout[15] === 1'b1 && dout[17] === 1'b1, "hold and div_rst not set on the first edge");
        check(code_out() === PRESET_CODE, $sformatf("code %h, expected %h", code_out(), PRESET_CODE));
        check(band_out() === PRESET_BAND, $sformatf("band %0d, expected %0d", band_out(), PRESET_BAND));
        check(fraction_out() === PRESET_FRACTION,
              $sformatf("fraction %0d, expected %0d", fraction_out(), PRESET_FRACTION));
        check(gear_out() === PRESET_GEAR, $sformatf("gear %0d, expected %0d", gear_out(), PRESET_GEAR));
        check(dout[13] === 1'b0 && dout[14] === 1'b1, "ratio bits out of order");

        // One period of hold despite the unknown clock edges
        @(posedge clk_seen);
        #200;
        check(dout[15] === 1'b0 && dout[16] === 1'b1 && dout[17] === 1'b0,
              "hold lasted more or less than one period");
        check(dout[18:20] === 3'b011, "gear bits out of order");

        // Step the code once the integrator runs
        pins[5] = 1'b0;
        pins[4] = 1'b1;
        pins[3] = 1'bx;
        repeat (3) @(posedge clk_seen);
        #200;
        check(code_out() === PRESET_CODE && fraction_out() === PRESET_FRACTION + 6'd1,
              $sformatf("code %h and fraction %0d after one step up in the final gear", code_out(),
              fraction_out()));
        check(^dout !== 1'bx, "unknown output");

        // Raise LOCK on the last output after balanced decisions inside the window
        check(dout[27] === 1'b0, "LOCK high before a whole window");
        pins[5] = 1'b1;
        pins[4] = 1'b1;
        for (int p = 0; p < 70; p++) begin
            pins[3] = 1'(p % 2);
            @(posedge clk_seen);
        end
        #200;
        check(dout[27] === 1'b1, "LOCK not on the last output after 70 balanced periods");

        $display("test_cosim: %0d passed, %0d failed", passed, failed);
        if (failed == 0)
            $display("PASS");
        else
            $display("FAIL");
        $finish;
    end

endmodule
