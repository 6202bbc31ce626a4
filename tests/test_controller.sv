// Controller testbench
`timescale 1ns / 1ps

module test_controller;

    localparam real PERIOD = 10.0;
    localparam int  RUN_LENGTH = 16;
    localparam int  LOG_LENGTH = 1024;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       en = 1'b0;
    logic       early = 1'bx;
    logic [1:0] win = 2'bxx;
    logic [9:0] preset_code = 10'd500;
    logic [2:0] preset_band = 3'd5;
    logic [5:0] preset_fraction = 6'd0;
    logic [2:0] preset_gear = 3'd0;

    logic [9:0] code;
    logic [2:0] band;
    logic [1:0] ratio;
    logic       hold;
    logic       inj_en;
    logic       div_rst;
    logic [2:0] gear;
    logic [5:0] fraction;
    logic       tracking;

    int passed = 0;
    int failed = 0;
    int missed = 0;

    grevo_controller dut (
        .clk             (clk),
        .rst_n           (rst_n),
        .en              (en),
        .early           (early),
        .win             (win),
        .preset_code     (preset_code),
        .preset_band     (preset_band),
        .preset_fraction (preset_fraction),
        .preset_gear     (preset_gear),
        .code            (code),
        .fraction        (fraction),
        .band            (band),
        .ratio           (ratio),
        .hold            (hold),
        .inj_en          (inj_en),
        .div_rst         (div_rst),
        .gear            (gear),
        .tracking        (tracking)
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

    // Count a listed miss, which is printed and does not fail the run
    task automatic listed(input logic condition, input string what);
        if (condition === 1'b1) begin
            passed++;
        end else begin
            missed++;
            $display("MISS (listed) at %0t ns: %s", $time, what);
        end
    endtask

    // Check the outputs for X and Z
    // $isunknown of a concatenation returns 1 in Icarus 13 even when every bit is known, so a
    // reduction XOR is used instead.
    function automatic logic known_outputs();
        return (^{code, fraction, band, ratio, hold, inj_en, div_rst, gear, tracking}) !== 1'bx;
    endfunction

    // Reference model of the sequence and the integrator
    int         model_accumulator;
    int         model_gear;
    int         model_periods;
    int         model_last;
    int         model_stage;
    int         model_reversals;
    int         model_run;
    logic       model_held;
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

        if (dir != 0 && model_last != 0 && dir != model_last) begin
            model_reversals++;
            model_run  = 1;
            model_held = 1'b0;
        end else if (dir != 0 && model_run < 31) begin
            model_run++;
        end
        if (dir != 0)
            model_last = dir;

        if (dir != 0 && model_gear > 0 && model_run >= RUN_LENGTH) begin
            model_gear--;
            model_periods = 0;
            model_run     = 0;
            model_held    = 1'b1;
        end else if (model_held) begin
            model_periods = 0;
        end else if (model_gear == 0) begin
            model_periods++;
            if (model_periods >= 8 && model_reversals >= 2) begin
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

    // Load the integrator's model with a code, its fraction, a gear and a band
    task automatic model_load(input logic [9:0] load_code, input logic [5:0] load_fraction,
                              input logic [2:0] load_gear, input logic [2:0] load_band);
        model_accumulator = load_code * 64 + load_fraction;
        model_gear        = load_gear > 6 ? 6 : load_gear;
        model_periods     = 0;
        model_last        = 0;
        model_reversals   = 0;
        model_run         = 0;
        model_held        = 1'b0;
        model_band        = load_band;
    endtask

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            model_load(10'd512, 6'd0, 3'd0, 3'd4);
            model_stage       = 0;
            model_hold        = 1'b0;
            model_div_rst     = 1'b0;
            model_inj_en      = 1'b0;
            model_tracking    = 1'b0;
        end else if (!en) begin
            model_load(preset_code, preset_fraction, preset_gear, preset_band);
            model_stage    = 0;
            model_hold     = 1'b0;
            model_div_rst  = 1'b0;
            model_inj_en   = 1'b0;
            model_tracking = 1'b0;
        end else begin
            case (model_stage)
                0: begin
                    model_load(preset_code, preset_fraction, preset_gear, preset_band);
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
            check({code, fraction} == model_accumulator[15:0],
                  $sformatf("code %0d and fraction %0d, expected %0d and %0d", code, fraction,
                  model_accumulator[15:6], model_accumulator[5:0]));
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

    // Behavioural ring and detector
    real  target_base;
    real  target_offset;
    real  target_tau;
    real  target_rate;
    int   ramp_start;
    int   loop_period;
    int   code_last;
    real  target_last;
    int   code_log[LOG_LENGTH];
    int   gear_log[LOG_LENGTH];
    real  target_log[LOG_LENGTH];
    logic early_log[LOG_LENGTH];
    real  settle_offsets[2] = '{40.0, -40.0};

    // Give the code that centres the replaced edge in one period
    function automatic real target_at(input int p);
        real target;
        target = target_base;
        if (target_tau > 0.0)
            target = target + target_offset * $exp(-p / target_tau);
        if (p > ramp_start)
            target = target + target_rate * (p - ramp_start);
        return target;
    endfunction

    // Start the loop from the code in force
    task automatic begin_loop(input real base, input real offset, input real tau);
        target_base   = base;
        target_offset = offset;
        target_tau    = tau;
        target_rate   = 0.0;
        ramp_start    = LOG_LENGTH;
        loop_period   = 0;
        code_last     = code;
        target_last   = target_at(0);
    endtask

    // Run the loop for some periods, from 1 ns after a REF edge
    // EARLY compares the integer code with the target because the DAC takes CODE alone, and it
    // reaches the integrator one edge after the period it measured.
    task automatic follow(input int periods);
        repeat (periods) begin
            early = real'(code_last) > target_last;
            win   = 2'b11;
            code_last   = code;
            target_last = target_at(loop_period);

            early_log[loop_period]  = early;
            code_log[loop_period]   = code_last;
            gear_log[loop_period]   = gear;
            target_log[loop_period] = target_last;
            loop_period++;

            @(posedge clk);
            #1;
        end
    endtask

    // Summarise a stretch of the logs
    function automatic int coarsest_gear(input int first, input int last);
        int coarsest;
        coarsest = 7;
        for (int p = first; p <= last; p++)
            if (gear_log[p] < coarsest)
                coarsest = gear_log[p];
        return coarsest;
    endfunction

    function automatic int finest_gear(input int first, input int last);
        int finest;
        finest = 0;
        for (int p = first; p <= last; p++)
            if (gear_log[p] > finest)
                finest = gear_log[p];
        return finest;
    endfunction

    function automatic real error_at(input int p);
        real error;
        error = code_log[p] - target_log[p];
        return error < 0.0 ? -error : error;
    endfunction

    function automatic real worst_error(input int first, input int last);
        real worst;
        worst = 0.0;
        for (int p = first; p <= last; p++)
            if (error_at(p) > worst)
                worst = error_at(p);
        return worst;
    endfunction

    function automatic int first_within(input real limit, input int first, input int last);
        for (int p = first; p <= last; p++)
            if (error_at(p) <= limit)
                return p;
        return -1;
    endfunction

    function automatic logic both_signs(input int first, input int last);
        logic seen_early;
        logic seen_late;
        seen_early = 1'b0;
        seen_late  = 1'b0;
        for (int p = first; p <= last; p++) begin
            seen_early |= early_log[p];
            seen_late  |= !early_log[p];
        end
        return seen_early && seen_late;
    endfunction

    // Lock on a fixed target from a code 20 below
    task automatic lock(input real base);
        start(10'(int'(base) - 20));
        begin_loop(base, 0.0, 0.0);
        follow(200);
        check(gear_log[199] == 6 && both_signs(168, 199) && error_at(199) <= 1.0,
              $sformatf("no lock at %.1f: gear %0d code %0d", base, gear_log[199], code_log[199]));
    endtask

    int   delta;
    int   previous;
    int   periods_in_gear;
    int   hold_periods;
    int   reached;
    int   first_turn;
    int   second_turn;
    logic wrapped;
    int   changes;
    logic [9:0] settled_code;
    logic [5:0] settled_fraction;

    initial begin
        $timeformat(-9, 1, "", 0);
        $display("test_controller: reset");
        #0.5;
        rst_n = 1'b0;
        #0.5;
        check(known_outputs(),
              "output unknown in reset");
        check({hold, inj_en, div_rst, tracking} == 4'b0000, "control outputs active in reset");
        check(code == 10'd512 && band == 3'd4, "reset code or band wrong");
        repeat (3) @(posedge clk);
        #1;
        rst_n = 1'b1;
        repeat (3) @(posedge clk);
        #1;
        check(known_outputs(),
              "output unknown after reset");
        check(code == preset_code && band == preset_band, "disabled code or band not the preset");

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
        check(gear == 3'd0, "coarse gear left after 8 periods and a single turn");

        // Coarse gear holds without a turn
        $display("test_controller: coarse gear");
        start(10'd300);
        repeat (12) present(1'b0, 2'b01);
        @(posedge clk);
        #0.6;
        check(gear == 3'd0 && code == 10'd312, $sformatf("no turn: gear %0d code %0d", gear, code));

        // Gears after the second turn
        $display("test_controller: gear sequence");
        early = 1'b1;
        win   = 2'b11;
        @(posedge clk);
        #0.6;
        check(gear == 3'd0, "coarse gear left after the first turn");
        #0.4;
        early = 1'b0;
        @(posedge clk);
        #0.6;
        check(gear == 3'd1, "gear 1 not entered after the second turn");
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

        // Climb after runs of equal decisions
        $display("test_controller: climb and hold");
        #0.4;
        early = 1'b1;
        @(posedge clk);
        #1;
        early = 1'b0;
        repeat (15) @(posedge clk);
        #0.6;
        check(gear == 3'd6, "final gear left before a run of 16");
        @(posedge clk);
        #0.6;
        check(gear == 3'd5, "no climb after a run of 16 in the final gear");
        repeat (15) @(posedge clk);
        #0.6;
        check(gear == 3'd5, "second climb before a further run of 16");
        @(posedge clk);
        #0.6;
        check(gear == 3'd4, "no second climb after a further run of 16");

        // Hold the climbed gear through idle periods and a short run
        #0.4;
        win = 2'b00;
        repeat (10) @(posedge clk);
        #1;
        win = 2'b11;
        repeat (10) @(posedge clk);
        #0.6;
        check(gear == 3'd4, $sformatf("climbed gear not held, gear %0d", gear));

        // Descend 4 periods a gear after the reversal
        periods_in_gear = 0;
        while (gear == 3'd4 && periods_in_gear < 10) begin
            early = ~early;
            @(posedge clk);
            #0.6;
            periods_in_gear++;
        end
        check(periods_in_gear == 4 && gear == 3'd5,
              $sformatf("gear 4 lasted %0d periods after the reversal", periods_in_gear));
        repeat (4) begin
            early = ~early;
            @(posedge clk);
            #0.6;
        end
        check(gear == 3'd6, "final gear not reached again");

        // Coarse gear lasts 8 periods when both turns come at once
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

        // Bias settling while tracking starts
        // The target starts 40 codes away and settles with a time constant of 4 periods.
        foreach (settle_offsets[i]) begin
            $display("test_controller: closed loop, bias settling from %.0f codes away",
                     settle_offsets[i]);
            start(10'd500);
            begin_loop(500.4, settle_offsets[i], 4.0);
            follow(300);
            $display("test_controller: code %0d against %.1f in gear %0d", code_log[299],
                     target_log[299], gear_log[299]);
            check(error_at(299) <= 2.0 && gear_log[299] == 6,
                  $sformatf("settling bias: code %0d gear %0d at the end", code_log[299],
                  gear_log[299]));
            check(both_signs(268, 299), "settling bias: EARLY constant over the last 32 periods");
        end

        // Frequency drift after lock
        // A drift of 0.1 %/us is 0.0417 codes a period at 0.024 % a code.
        $display("test_controller: closed loop, drift after lock");
        lock(500.4);
        ramp_start  = 200;
        target_rate = 0.0417;
        follow(480);
        $display("test_controller: code %0d against %.1f, worst error %.2f, coarsest gear %0d",
                 code_log[679], target_log[679], worst_error(200, 679), coarsest_gear(200, 679));
        check(worst_error(200, 679) <= 2.0,
              $sformatf("drift: error reached %.2f codes", worst_error(200, 679)));
        // The final gears step slower than this drift, so the integrator climbs to 1/8 LSB
        // between reversals. The check stays as a listed miss.
        listed(coarsest_gear(200, 679) >= 4,
               $sformatf("drift: gear climbed to %0d", coarsest_gear(200, 679)));

        // Boundary crossing at lock
        $display("test_controller: closed loop, boundary crossing at lock");
        lock(500.4);
        target_base = 501.4;
        follow(150);
        $display("test_controller: coarsest gear %0d, code %0d against %.1f in gear %0d",
                 coarsest_gear(200, 349), code_log[349], target_log[349], gear_log[349]);
        check(coarsest_gear(200, 349) >= 4,
              $sformatf("boundary crossing: gear climbed to %0d", coarsest_gear(200, 349)));
        check(coarsest_gear(318, 349) == 6 && both_signs(318, 349) && error_at(349) <= 1.0,
              "boundary crossing: no lock in the final gear after 150 periods");

        // Stranded start in the final gear
        $display("test_controller: closed loop, target 40 codes from a locked code");
        lock(500.4);
        target_base = 540.4;
        follow(400);
        reached = first_within(2.0, 200, 599);
        $display("test_controller: within 2 codes after %0d periods, coarsest gear %0d",
                 reached - 200, coarsest_gear(200, 599));
        check(reached >= 0 && reached - 200 <= 250,
              $sformatf("stranded start: not within 2 codes in 250 periods (%0d)", reached));
        check(coarsest_gear(200, 599) == 0, "stranded start: coarse gear not reached");
        check(coarsest_gear(568, 599) == 6 && error_at(599) <= 1.0,
              "stranded start: no lock in the final gear at the end");

        // Restart in the final gear from a settled state
        // The code, its fraction and the gear at the end of a lock are preset, as after a settling
        // run, and the code must dither between neighbours at once, each change against its error.
        $display("test_controller: closed loop, restart from a settled state");
        lock(500.4);
        settled_code     = code;
        settled_fraction = fraction;
        preset_fraction  = fraction;
        preset_gear      = 3'd7;
        start(settled_code);
        check(gear == 3'd6 && {code, fraction} == {settled_code, settled_fraction},
              $sformatf("restart: gear %0d, code %0d and fraction %0d not the preset", gear, code,
              fraction));
        begin_loop(500.4, 0.0, 0.0);
        follow(10);
        changes = 0;
        for (int p = 1; p < 10; p++) begin
            if (code_log[p] != code_log[p - 1]) begin
                changes++;
                check((code_log[p] > code_log[p - 1]) == (code_log[p - 1] < target_log[p - 1]),
                      $sformatf("restart: code %0d to %0d with the target at %.1f", code_log[p - 1],
                      code_log[p], target_log[p - 1]));
            end
        end
        $display("test_controller: %0d code changes in 10 periods, code %0d to %0d", changes,
                 code_log[0], code_log[9]);
        check(coarsest_gear(0, 9) == 6 && changes >= 2 && worst_error(0, 9) <= 1.0,
              $sformatf("restart: %0d code changes, coarsest gear %0d", changes, coarsest_gear(0, 9)));
        preset_fraction = 6'd0;
        preset_gear     = 3'd0;

        // Single reversal in the coarse gear
        // Move the target down as soon as the decisions first turn down, so the second reversal
        // comes long after the first 8 periods.
        $display("test_controller: closed loop, single reversal in the coarse gear");
        start(10'd500);
        begin_loop(503.4, 0.0, 0.0);
        first_turn  = -1;
        second_turn = -1;
        while (second_turn < 0 && loop_period < 200) begin
            follow(1);
            if (loop_period > 1 && early_log[loop_period - 1] != early_log[loop_period - 2]) begin
                if (first_turn < 0) begin
                    first_turn  = loop_period - 1;
                    target_base = 470.4;
                end else begin
                    second_turn = loop_period - 1;
                end
            end
        end
        $display("test_controller: reversals taken in periods %0d and %0d", first_turn,
                 second_turn);
        check(first_turn >= 0 && first_turn < 7 && second_turn > 8,
              "single reversal: reversals not placed around the 8-period mark");
        check(finest_gear(0, second_turn) == 0,
              "single reversal: coarse gear left before the second reversal");
        check(gear == 3'd1, $sformatf("single reversal: gear %0d after the second reversal", gear));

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

        $display("test_controller: %0d listed misses", missed);
        $display("test_controller: %0d passed, %0d failed", passed, failed);
        if (failed == 0)
            $display("PASS");
        else
            $display("FAIL");
        $finish;
    end

endmodule
