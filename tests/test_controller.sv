// Controller testbench
`timescale 1ns / 1ps

module test_controller;

    localparam real PERIOD = 10.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       en = 1'b0;
    logic       early = 1'bx;
    logic [1:0] win = 2'bxx;
    logic [9:0] preset_code = 10'd500;
    logic [2:0] preset_band = 3'd5;

    logic [9:0] code;
    logic [2:0] band;
    logic [1:0] ratio;
    logic       hold;
    logic       inj_en;
    logic       div_rst;
    logic [2:0] gear;
    logic       tracking;

    int passed = 0;
    int failed = 0;

    grevo_controller dut (
        .clk         (clk),
        .rst_n       (rst_n),
        .en          (en),
        .early       (early),
        .win         (win),
        .preset_code (preset_code),
        .preset_band (preset_band),
        .code        (code),
        .band        (band),
        .ratio       (ratio),
        .hold        (hold),
        .inj_en      (inj_en),
        .div_rst     (div_rst),
        .gear        (gear),
        .tracking    (tracking)
    );

    always #(PERIOD / 2) clk = ~clk;

    task automatic check(input logic condition, input string what);
        if (condition === 1'b1) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL at %0t ns: %s", $time, what);
        end
    endtask

    // Check the outputs for X and Z
    // $isunknown of a concatenation returns 1 in Icarus 13 even when every bit is known, so a
    // reduction XOR is used instead.
    function automatic logic known_outputs();
        return (^{code, band, ratio, hold, inj_en, div_rst, gear, tracking}) !== 1'bx;
    endfunction

    // Reference model of the sequence and the integrator
    int         model_accumulator;
    int         model_gear;
    int         model_periods;
    int         model_last;
    int         model_stage;
    logic       model_turned;
    logic [2:0] model_band;
    logic       model_hold;
    logic       model_div_rst;
    logic       model_inj_en;
    logic       model_tracking;
    int         case_count[6];
    int         gear_periods[7];

    function automatic int direction(input logic e, input logic [1:0] w);
        case (w)
            2'b11:   return e ? -1 : 1;
            2'b01:   return 1;
            2'b10:   return -1;
            default: return 0;
        endcase
    endfunction

    function automatic int case_index(input logic e, input logic [1:0] w);
        case (w)
            2'b11:   return e ? 0 : 1;
            2'b01:   return 2;
            2'b10:   return 3;
            default: return e ? 4 : 5;
        endcase
    endfunction

    task automatic model_integrate(input logic e, input logic [1:0] w);
        int dir;
        int step;
        dir  = direction(e, w);
        step = 64 >> model_gear;
        case_count[case_index(e, w)]++;
        gear_periods[model_gear]++;

        if (dir > 0)
            model_accumulator = (model_accumulator + step > 65535) ? 65535 : model_accumulator + step;
        else if (dir < 0)
            model_accumulator = (model_accumulator < step) ? 0 : model_accumulator - step;

        if (dir != 0) begin
            if (model_last != 0 && dir != model_last)
                model_turned = 1'b1;
            model_last = dir;
        end

        if (model_gear == 0) begin
            model_periods++;
            if (model_periods >= 8 && model_turned) begin
                model_gear    = 1;
                model_periods = 0;
            end
        end else if (model_gear < 6) begin
            model_periods++;
            if (model_periods == 4) begin
                model_gear++;
                model_periods = 0;
            end
        end
    endtask

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            model_accumulator = 512 * 64;
            model_gear        = 0;
            model_periods     = 0;
            model_last        = 0;
            model_turned      = 1'b0;
            model_stage       = 0;
            model_band        = 3'd4;
            model_hold        = 1'b0;
            model_div_rst     = 1'b0;
            model_inj_en      = 1'b0;
            model_tracking    = 1'b0;
        end else if (!en) begin
            model_stage    = 0;
            model_hold     = 1'b0;
            model_div_rst  = 1'b0;
            model_inj_en   = 1'b0;
            model_tracking = 1'b0;
        end else begin
            case (model_stage)
                0: begin
                    model_accumulator = preset_code * 64;
                    model_gear        = 0;
                    model_periods     = 0;
                    model_last        = 0;
                    model_turned      = 1'b0;
                    model_band        = preset_band;
                    model_hold        = 1'b1;
                    model_div_rst     = 1'b1;
                end
                1: begin
                    model_hold    = 1'b0;
                    model_div_rst = 1'b0;
                    model_inj_en  = 1'b1;
                end
                3: model_tracking = 1'b1;
                4: model_integrate(early, win);
                default: ;
            endcase
            if (model_stage < 4)
                model_stage++;
        end
    end

    // Compare every period, before the inputs move
    always @(posedge clk) begin
        #0.5;
        if (rst_n) begin
            check(known_outputs(),
                  $sformatf("output unknown: %b", {code, band, ratio, hold, inj_en, div_rst,
                  gear, tracking}));
            check(code == model_accumulator[15:6], $sformatf("code %0d, expected %0d", code,
                  model_accumulator[15:6]));
            check(dut.track.accumulator == model_accumulator[15:0],
                  $sformatf("accumulator %h, expected %h", dut.track.accumulator,
                  model_accumulator[15:0]));
            check(gear == model_gear[2:0], $sformatf("gear %0d, expected %0d", gear, model_gear));
            check({band, hold, div_rst, inj_en, tracking} ==
                  {model_band, model_hold, model_div_rst, model_inj_en, model_tracking},
                  $sformatf("band/hold/div_rst/inj_en/tracking %b, expected %b",
                  {band, hold, div_rst, inj_en, tracking},
                  {model_band, model_hold, model_div_rst, model_inj_en, model_tracking}));
            check(ratio == 2'b10, "ratio not 10");
        end
    end

    // Present the detector result of one REF edge 1 ns after it
    task automatic present(input logic e, input logic [1:0] w);
        @(posedge clk);
        #1;
        early = e;
        win   = w;
    endtask

    // Enable and wait until the integrator runs
    task automatic start(input logic [9:0] preset);
        @(posedge clk);
        #1;
        en          = 1'b0;
        preset_code = preset;
        early       = 1'b0;
        win         = 2'b00;
        @(posedge clk);
        #1;
        en = 1'b1;
        repeat (4) @(posedge clk);
        #1;
    endtask

    // Apply one case for a period and return the code step it caused
    task automatic step_of(input logic e, input logic [1:0] w, output int delta);
        int start_code;
        start_code = code;
        early  = e;
        win    = w;
        @(posedge clk);
        #0.6;
        delta = int'(code) - start_code;
        #0.4;
    endtask

    int delta;
    int previous;
    int periods_in_gear;
    int hold_periods;
    logic wrapped;

    initial begin
        $timeformat(-9, 1, "", 0);
        $display("test_controller: reset");
        #0.5;
        rst_n = 1'b0;
        #0.5;
        check(known_outputs(),
              "output unknown in reset");
        check({hold, inj_en, div_rst, tracking} == 4'b0000, "control outputs active in reset");
        repeat (3) @(posedge clk);
        #1;
        rst_n = 1'b1;
        repeat (3) @(posedge clk);
        #1;
        check(known_outputs(),
              "output unknown after reset");
        check(code == 10'd512 && band == 3'd4, "idle code or band wrong");

        // Sequence after enable
        $display("test_controller: alignment sequence");
        early = 1'b0;
        win   = 2'b11;
        en    = 1'b1;
        @(posedge clk);
        #0.6;
        check(hold && div_rst && !inj_en && !tracking, "hold and div_rst not set on the first edge");
        check(code == 10'd500 && band == 3'd5, "preset not loaded with hold");
        hold_periods = 0;
        while (hold) begin
            @(posedge clk);
            #0.6;
            hold_periods++;
        end
        check(hold_periods == 1, $sformatf("hold lasted %0d periods", hold_periods));
        check(!div_rst && inj_en && !tracking, "div_rst, inj_en or tracking wrong after hold");
        repeat (2) @(posedge clk);
        #0.6;
        check(tracking && inj_en && !hold && !div_rst, "tracking not set two periods after hold");
        check(code == 10'd500, "code moved before tracking");

        // Signs in the coarse gear
        $display("test_controller: signs");
        #0.4;
        step_of(1'b0, 2'b01, delta);
        check(delta == 1, $sformatf("WIN 01 EARLY 0 moved code by %0d", delta));
        step_of(1'b1, 2'b01, delta);
        check(delta == 1, $sformatf("WIN 01 EARLY 1 moved code by %0d", delta));
        step_of(1'b0, 2'b11, delta);
        check(delta == 1, $sformatf("WIN 11 EARLY 0 moved code by %0d", delta));
        step_of(1'b1, 2'b11, delta);
        check(delta == -1, $sformatf("WIN 11 EARLY 1 moved code by %0d", delta));
        step_of(1'b1, 2'b10, delta);
        check(delta == -1, $sformatf("WIN 10 EARLY 1 moved code by %0d", delta));
        step_of(1'b0, 2'b10, delta);
        check(delta == -1, $sformatf("WIN 10 EARLY 0 moved code by %0d", delta));
        step_of(1'b0, 2'b00, delta);
        check(delta == 0, $sformatf("WIN 00 EARLY 0 moved code by %0d", delta));
        step_of(1'b1, 2'b00, delta);
        check(delta == 0, $sformatf("WIN 00 EARLY 1 moved code by %0d", delta));
        check(gear == 3'd1, "coarse gear kept after 8 periods and a turn");

        // Coarse gear holds without a turn
        $display("test_controller: coarse gear");
        start(10'd300);
        repeat (12) present(1'b0, 2'b01);
        @(posedge clk);
        #0.6;
        check(gear == 3'd0 && code == 10'd312, $sformatf("no turn: gear %0d code %0d", gear, code));

        // Gears after the turn
        $display("test_controller: gear sequence");
        early = 1'b1;
        win   = 2'b11;
        @(posedge clk);
        #0.6;
        check(gear == 3'd1, "gear 1 not entered after the turn");
        for (int g = 1; g < 6; g++) begin
            periods_in_gear = 0;
            while (gear == g && periods_in_gear < 10) begin
                early = ~early;
                @(posedge clk);
                #0.6;
                periods_in_gear++;
            end
            check(periods_in_gear == 4, $sformatf("gear %0d lasted %0d periods", g, periods_in_gear));
            check(gear == g + 1, $sformatf("gear %0d followed by %0d", g, gear));
        end
        repeat (20) begin
            early = ~early;
            @(posedge clk);
            #0.6;
        end
        check(gear == 3'd6, "final gear left");

        // Coarse gear lasts 8 periods when the turn comes at once
        start(10'd400);
        early = 1'b0;
        win   = 2'b11;
        periods_in_gear = 0;
        while (gear == 3'd0 && periods_in_gear < 20) begin
            @(posedge clk);
            #0.6;
            periods_in_gear++;
            early = ~early;
        end
        check(periods_in_gear == 8, $sformatf("coarse gear lasted %0d periods", periods_in_gear));

        // Rails
        $display("test_controller: saturation");
        start(10'd1018);
        wrapped = 1'b0;
        previous = code;
        early = 1'b0;
        win   = 2'b01;
        repeat (12) begin
            @(posedge clk);
            #0.6;
            if (int'(code) < previous)
                wrapped = 1'b1;
            previous = code;
        end
        check(code == 10'd1023 && dut.track.accumulator == 16'hffff && !wrapped,
              $sformatf("top rail: code %0d", code));
        win = 2'b11;
        repeat (12) begin
            early = ~early;
            @(posedge clk);
            #0.6;
        end
        win   = 2'b01;
        early = 1'b0;
        repeat (40) @(posedge clk);
        #0.6;
        check(code == 10'd1023 && dut.track.accumulator == 16'hffff, "top rail in a fine gear");

        start(10'd5);
        wrapped = 1'b0;
        previous = code;
        early = 1'b0;
        win   = 2'b10;
        repeat (12) begin
            @(posedge clk);
            #0.6;
            if (int'(code) > previous)
                wrapped = 1'b1;
            previous = code;
        end
        check(code == 10'd0 && dut.track.accumulator == 16'h0000 && !wrapped,
              $sformatf("bottom rail: code %0d", code));

        // Random detector results
        $display("test_controller: random inputs");
        start(10'd600);
        repeat (400) present($urandom_range(1), 2'($urandom_range(3)));

        // Disable and enable again
        $display("test_controller: enable and reset in operation");
        @(posedge clk);
        #1;
        en = 1'b0;
        @(posedge clk);
        #0.6;
        check({hold, div_rst, inj_en, tracking} == 4'b0000, "outputs active after enable fell");
        #0.4;
        en = 1'b1;
        repeat (10) present($urandom_range(1), 2'($urandom_range(3)));

        // Asynchronous reset in mid-period
        #3;
        rst_n = 1'b0;
        #0.1;
        check(known_outputs(),
              "output unknown in reset");
        check(code == 10'd512 && band == 3'd4 && gear == 3'd0 &&
              {hold, div_rst, inj_en, tracking} == 4'b0000, "reset not asynchronous");
        repeat (2) @(posedge clk);
        #1;
        rst_n = 1'b1;
        repeat (40) present($urandom_range(1), 2'($urandom_range(3)));

        // Coverage of the cases
        foreach (case_count[i])
            check(case_count[i] > 0, $sformatf("case %0d never integrated", i));
        foreach (gear_periods[i])
            check(gear_periods[i] > 0, $sformatf("gear %0d never integrated", i));

        $display("test_controller: %0d passed, %0d failed", passed, failed);
        if (failed == 0)
            $display("PASS");
        else
            $display("FAIL");
        $finish;
    end

endmodule
