// Controller top testbench
`timescale 1ns / 1ps

module test_logic;

    localparam real REF_HALF = 5.0;
    localparam int  ENABLE_LIMIT = 1000;

    localparam logic [3:0] CONTROL         = 4'h0;
    localparam logic [3:0] RUN_LENGTH      = 4'h1;
    localparam logic [3:0] PRESET_CODE     = 4'h2;
    localparam logic [3:0] PRESET_FRACTION = 4'h3;
    localparam logic [3:0] STATUS          = 4'h4;
    localparam logic [3:0] CODE            = 4'h5;
    localparam logic [3:0] FRACTION        = 4'h6;
    localparam logic [3:0] CALIBRATION     = 4'h8;

    localparam logic [3:0] IDLE   = 4'd0;
    localparam logic [3:0] BIAS   = 4'd1;
    localparam logic [3:0] SEARCH = 4'd2;
    localparam logic [3:0] ALIGN  = 4'd3;
    localparam logic [3:0] TRACK  = 4'd5;
    localparam logic [3:0] LOST   = 4'd6;
    localparam logic [3:0] FAIL   = 4'd7;

    logic        ref_clk = 1'b0;
    logic        ref_running = 1'b1;
    logic        rst_n = 1'b1;
    logic        en = 1'b0;
    logic        tc = 1'b0;
    logic        early = 1'b0;
    logic [1:0]  win = 2'b01;
    logic [3:0]  addr = STATUS;
    logic [15:0] wdata = 16'h0000;
    logic        we = 1'b0;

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


    grevo_logic dut (.*);

    `include "checks.svh"

    // Reference, stopped on request at either level
    always #(REF_HALF) if (ref_running) ref_clk = ~ref_clk;

    // Behavioural ring
    // Band b runs at band_top[b] times scale at code 1023, and the tail current follows the
    // DAC's 200 uA x (4092 + CODE) / 5115.
    real        band_top[8];
    real        scale = 1.0;
    logic [9:0] dac_code = 10'd512;
    logic [2:0] dac_band = 3'd4;

    function automatic int ratio_n();
        case (ratio)
            2'b00:   return 24;
            2'b01:   return 28;
            default: return 32;
        endcase
    endfunction

    function automatic real ring_ghz(input logic [2:0] b, input logic [9:0] c);
        return scale * band_top[b] * (4092.0 + c) / 5115.0;
    endfunction

    function automatic real ideal_code(input logic [2:0] b);
        return 5115.0 * (ratio_n() / (2.0 * REF_HALF)) / (scale * band_top[b]) - 4092.0;
    endfunction

    task automatic set_bands(input real top0, input real top1, input real top2, input real top3,
                             input real top4, input real top5, input real top6, input real top7);
        band_top = '{top0, top1, top2, top3, top4, top5, top6, top7};
    endtask

    // Latch CODE and BAND on REF falling, as the DAC does
    always @(negedge ref_clk) begin
        dac_code = code;
        dac_band = band;
    end

    // Divider output, held while DIV_RST is high
    // The retimer drops the dividers' clear once a hold has waited 20 ns for REF.
    real ref_low_since = 0.0;

    always @(negedge ref_clk) ref_low_since = $realtime;

    always begin
        while (div_rst === 1'b1 && !(hold === 1'b1 && ref_clk === 1'b0 && $realtime - ref_low_since >= 20.0))
            #0.5;
        #(ratio_n() / ring_ghz(dac_band, dac_code) / 2.0) tc = 1'b1;
        #(ratio_n() / ring_ghz(dac_band, dac_code) / 2.0) tc = 1'b0;
    end

    // Detector and window flags
    // The N-th ring cycle is timed from the last release or injected edge. The error is the
    // ring edge less the REF edge, so a negative error is a fast ring and EARLY high.
    real  origin = 0.0;
    int   edges_since = 1;
    logic hold_low_phase = 1'b0;
    logic inj_low_phase = 1'b0;
    real  phase_kick = 0.0;

    always @(negedge ref_clk) begin
        hold_low_phase = hold;
        inj_low_phase  = inj_en;
    end

    always @(posedge ref_clk) begin
        real  now;
        real  cycle;
        real  half_ring;
        real  error;
        int   cycles;
        logic e;
        logic [1:0] w;

        now       = $realtime;
        cycle     = ratio_n() / ring_ghz(dac_band, dac_code);
        half_ring = 0.5 / ring_ghz(dac_band, dac_code);
        cycles    = (edges_since <= 1) ? 1 : int'((now - origin) / cycle);
        if (cycles < 1)
            cycles = 1;
        error = origin + cycles * cycle - now + phase_kick;
        phase_kick = 0.0;

        if (error < -half_ring)
            w = 2'b10;
        else if (error > half_ring)
            w = 2'b01;
        else
            w = 2'b11;
        e = error < 0.0;

        if (hold_low_phase === 1'b1 || inj_low_phase === 1'b1) begin
            origin      = now;
            edges_since = 0;
        end
        edges_since++;

        early <= #1 e;
        win   <= #1 w;
    end

    // Watch every output for unknown values
    // $isunknown of a concatenation returns 1 in Icarus 13 even when every bit is known, so a
    // reduction XOR is used instead.
    int   unknown_count = 0;
    logic watching = 1'b0;

    always #2.5 begin
        if (watching && (^{rdata, code, band, ratio, hold, inj_en, div_rst, lock, lol,
                           ref_lost}) === 1'bx) begin
            unknown_count++;
            if (unknown_count <= 5)
                $display("FAIL at %0t ns: unknown output %b", $time, {rdata, code, band, ratio,
                         hold, inj_en, div_rst, lock, lol, ref_lost});
        end
    end

    // Record the steps taken
    logic searched;
    logic lost_state;
    logic aligned;
    logic retried;
    int   hold_count;
    int   lock_falls;
    logic lock_last = 1'b0;

    always @(posedge ref_clk) begin
        if (dut.state == SEARCH)
            searched = 1'b1;
        if (dut.state == ALIGN)
            aligned = 1'b1;
        if (dut.state == LOST)
            lost_state = 1'b1;
        if (dut.state == SEARCH && dut.search.retried === 1'b1)
            retried = 1'b1;
        if (hold === 1'b1)
            hold_count++;
    end

    always @(lock) begin
        if (lock_last === 1'b1 && lock === 1'b0)
            lock_falls++;
        lock_last = lock;
    end

    task automatic clear_record();
        searched   = 1'b0;
        lost_state = 1'b0;
        aligned    = 1'b0;
        retried    = 1'b0;
        hold_count = 0;
        lock_falls = 0;
    endtask

    // Bus access, synchronous to REF
    task automatic write_register(input logic [3:0] a, input logic [15:0] d);
        @(posedge ref_clk);
        #2;
        addr  = a;
        wdata = d;
        we    = 1'b1;
        @(posedge ref_clk);
        #2;
        we   = 1'b0;
        addr = STATUS;
    endtask

    task automatic read_register(input logic [3:0] a, output logic [15:0] d);
        @(posedge ref_clk);
        #2;
        addr = a;
        #1;
        d    = rdata;
        addr = STATUS;
    endtask

    // Wait for LOCK or for a state, counting REF periods
    task automatic wait_lock(input int limit, output int periods);
        periods = 0;
        while (lock !== 1'b1 && periods < limit) begin
            @(posedge ref_clk);
            periods++;
        end
    endtask

    task automatic wait_state(input logic [3:0] s, input int limit, output int periods);
        periods = 0;
        while (dut.state != s && periods < limit) begin
            @(posedge ref_clk);
            periods++;
        end
    endtask

    // Check the lock point against the model
    task automatic check_lock_point(input string name);
        real error;
        error = code - ideal_code(band);
        $display("test_logic: %s locked in band %0d at code %0d, model's code %.1f", name, band,
                 code, ideal_code(band));
        check(lock === 1'b1, $sformatf("%s: no lock", name));
        check(error <= 2.0 && error >= -2.0,
              $sformatf("%s: code %0d against %.1f in band %0d", name, code, ideal_code(band),
              band));
        check(inj_en === 1'b1 && hold === 1'b0 && win == 2'b11,
              $sformatf("%s: INJ_EN, HOLD or WIN wrong in lock", name));
    endtask

    // Start a run from EN and wait for lock
    task automatic enable_and_lock(input string name, input int limit, output int periods);
        int bias_periods;
        @(posedge ref_clk);
        #2;
        en = 1'b1;
        clear_record();
        bias_periods = 0;
        while (dut.state != SEARCH && dut.state != ALIGN && bias_periods < 300) begin
            @(posedge ref_clk);
            bias_periods++;
            if (hold === 1'b1 || div_rst === 1'b1)
                break;
        end
        $display("test_logic: %s left the bias wait after %0d periods", name, bias_periods);
        check(bias_periods >= 100 && bias_periods <= 106,
              $sformatf("%s: bias wait of %0d periods", name, bias_periods));
        wait_lock(limit, periods);
        periods += bias_periods;
        $display("test_logic: %s locked %.2f us after EN", name, periods * 2.0 * REF_HALF / 1000.0);
    endtask

    // Restart with new control bits and wait for lock
    task automatic restart_and_lock(input string name, input logic [15:0] control, input int limit,
                                    output int periods);
        write_register(CONTROL, control | 16'h0010);
        clear_record();
        repeat (2) @(posedge ref_clk);
        #1;
        check(lock === 1'b0, $sformatf("%s: LOCK still high after the restart", name));
        wait_lock(limit, periods);
        periods += 2;
        $display("test_logic: %s locked %.2f us after the restart", name,
                 periods * 2.0 * REF_HALF / 1000.0);
    endtask

    // Stop REF for 1 us at a level while locked
    task automatic stop_reference(input logic level);
        int   tc_edges;
        real  stopped;
        real  lost_at;
        logic [9:0] held_code;
        logic [15:0] value;
        int   periods;

        $display("test_logic: REF stopped %s for 1 us", level ? "high" : "low");
        clear_record();
        if (level)
            @(posedge ref_clk);
        else
            @(negedge ref_clk);
        #0.1;
        ref_running = 1'b0;
        stopped     = $realtime;
        held_code   = code;
        tc_edges    = 0;
        lost_at     = 0.0;
        fork
            begin
                while (ref_lost !== 1'b1 && tc_edges < 20) begin
                    @(posedge tc);
                    tc_edges++;
                    #0.01;
                end
                lost_at = $realtime;
            end
            begin
                @(posedge ref_lost);
                #0.5;
                check(lock === 1'b0 && inj_en === 1'b0 && lol === 1'b1,
                      "LOCK, INJ_EN or LOL not changed with REF_LOST");
            end
        join
        $display("test_logic: REF_LOST after %0d TC edges, %.1f ns", tc_edges, lost_at - stopped);
        // A TC edge at the same instant as the last REF edge can count as the first.
        check(tc_edges >= 3 && tc_edges <= 4, $sformatf("REF_LOST after %0d TC edges", tc_edges));
        #(1000.0 - (lost_at - stopped));
        check(code == held_code && ref_lost === 1'b1 && lock === 1'b0 && hold === 1'b0,
              "code or flags moved while REF was stopped");
        ref_running = 1'b1;

        @(negedge ref_lost);
        check(1'b1, "REF_LOST cleared");
        wait_lock(1000, periods);
        $display("test_logic: LOCK back %0d periods after REF returned, code %0d to %0d", periods,
                 held_code, code);
        check(!searched && aligned && hold_count == 1,
              $sformatf("REF return: search %0d, alignment %0d, %0d HOLD periods", searched,
              aligned, hold_count));
        check(lock === 1'b1 && lol === 1'b1 && !ref_lost, "no lock after REF returned");
        read_register(STATUS, value);
        check(value[3:0] == 4'b0011, $sformatf("status %b after REF returned", value[3:0]));
        write_register(STATUS, 16'h0002);
        check(lol === 1'b0, "LOL not cleared by the status write");
    endtask

    int          periods;
    logic [15:0] value;
    logic [9:0]  locked_code;
    logic [2:0]  locked_band;

    initial begin
        $timeformat(-9, 1, "", 0);
        set_bands(4.4, 4.4 / (1.0 + 0.9 / 7.0), 4.4 / (1.0 + 1.8 / 7.0), 4.4 / (1.0 + 2.7 / 7.0),
                  4.4 / (1.0 + 3.6 / 7.0), 4.4 / (1.0 + 4.5 / 7.0), 4.4 / (1.0 + 5.4 / 7.0),
                  4.4 / 1.9);

        // Reset with REF running
        $display("test_logic: reset");
        #3;
        rst_n    = 1'b0;
        watching = 1'b1;
        #1;
        check({hold, inj_en, div_rst, lock, lol, ref_lost} == 6'b000000,
              "control or status outputs active in reset");
        check(code == 10'd512 && band == 3'd4 && ratio == 2'b10, "reset code, band or ratio");
        repeat (3) @(posedge ref_clk);
        #2;
        rst_n = 1'b1;
        repeat (3) @(posedge ref_clk);

        // Register reset values and read back
        $display("test_logic: registers");
        read_register(CONTROL, value);
        check(value == 16'h0002, $sformatf("CONTROL reset %h", value));
        read_register(RUN_LENGTH, value);
        check(value == 16'd16, $sformatf("RUN_LENGTH reset %h", value));
        read_register(PRESET_CODE, value);
        check(value == {3'b000, 3'd4, 10'd512}, $sformatf("PRESET_CODE reset %h", value));
        read_register(PRESET_FRACTION, value);
        check(value == 16'h0000, $sformatf("PRESET_FRACTION reset %h", value));
        read_register(STATUS, value);
        check(value == 16'h0000, $sformatf("STATUS reset %h", value));
        for (int i = 0; i < 3; i++) begin
            read_register(CALIBRATION + 4'(i), value);
            check(value == 16'h0000, $sformatf("CALIBRATION %0d reset %h", i, value));
        end
        write_register(PRESET_CODE, {3'b000, 3'd6, 10'h2a5});
        write_register(PRESET_FRACTION, {5'h00, 3'd5, 2'b00, 6'd45});
        write_register(RUN_LENGTH, 16'd12);
        write_register(CONTROL, 16'h000b);
        write_register(CALIBRATION + 4'd1, 16'h8000 | {3'd3, 10'd321});
        read_register(PRESET_CODE, value);
        check(value == {3'b000, 3'd6, 10'h2a5}, $sformatf("PRESET_CODE read %h", value));
        read_register(PRESET_FRACTION, value);
        check(value == {5'h00, 3'd5, 2'b00, 6'd45}, $sformatf("PRESET_FRACTION read %h", value));
        read_register(RUN_LENGTH, value);
        check(value == 16'd12, $sformatf("RUN_LENGTH read %h", value));
        read_register(CONTROL, value);
        check(value == 16'h000a, $sformatf("CONTROL read %h after writing ratio 11", value));
        read_register(CALIBRATION + 4'd1, value);
        check(value == (16'h8000 | {3'd3, 10'd321}), $sformatf("CALIBRATION 1 read %h", value));
        read_register(CODE, value);
        check(value == {3'b000, 3'd6, 10'h2a5}, $sformatf("CODE read %h while idle", value));
        check(code == 10'h2a5 && band == 3'd6, "preset not on CODE and BAND while idle");
        read_register(FRACTION, value);
        check(value == 16'd45, $sformatf("FRACTION read %h while idle", value));
        read_register(4'hf, value);
        check(value == 16'h0000, $sformatf("unused address read %h", value));
        write_register(CALIBRATION + 4'd1, 16'h0000);
        write_register(RUN_LENGTH, 16'd16);
        write_register(PRESET_CODE, {3'b000, 3'd4, 10'd512});
        write_register(PRESET_FRACTION, 16'h0000);
        write_register(CONTROL, 16'h0002);

        // Search and lock at 3.2 GHz
        $display("test_logic: search and lock at N = 32");
        enable_and_lock("N = 32", ENABLE_LIMIT, periods);
        check(periods <= ENABLE_LIMIT, "N = 32: no lock within 10 us of EN");
        check(searched && !retried && hold_count == 14,
              $sformatf("N = 32: search %0d, retry %0d, %0d HOLD periods", searched, retried,
              hold_count));
        check_lock_point("N = 32");
        read_register(CALIBRATION + 4'd2, value);
        check(value[15] && value[12:10] == band && value[9:0] >= code - 10'd2 &&
              value[9:0] <= code + 10'd2, $sformatf("calibration for N = 32 %h", value));
        read_register(STATUS, value);
        check(value[3:0] == 4'b0001 && value[7:4] == TRACK && value[10:8] == 3'd6,
              $sformatf("status %h in lock", value));
        read_register(CODE, value);
        check(value == {3'b000, band, code}, "CODE register differs from the pins");

        // Hold lock
        repeat (300) @(posedge ref_clk);
        check(lock === 1'b1 && lock_falls == 0 && hold_count == 14, "lock not held for 3 us");

        // WIN leaves the window for one period
        $display("test_logic: WIN out of the window during tracking");
        clear_record();
        locked_code = code;
        @(posedge ref_clk);
        #0.5;
        phase_kick = 0.4;
        @(posedge ref_clk);
        #0.5;
        phase_kick = 0.0;
        check(lock === 1'b1, "LOCK fell before the decision of the disturbed edge");
        @(posedge ref_clk);
        #0.5;
        check(lock === 1'b0 && lol === 1'b1 && hold === 1'b1 && div_rst === 1'b1,
              "LOCK, LOL or the realignment missing after WIN left the window");
        wait_lock(1000, periods);
        $display("test_logic: LOCK back %0d periods after the realignment, code %0d to %0d",
                 periods, locked_code, code);
        check(!searched && hold_count == 1 && lock === 1'b1,
              $sformatf("realignment: search %0d, %0d HOLD periods", searched, hold_count));
        check(lol === 1'b1, "LOL not sticky");
        write_register(STATUS, 16'h0002);

        // Ring slowing by 1 %/us for 2 us
        $display("test_logic: frequency drift of 1 %%/us during tracking");
        clear_record();
        locked_code = code;
        repeat (200) begin
            @(posedge ref_clk);
            scale = scale * (1.0 - 1.0e-4);
        end
        $display("test_logic: code %0d to %0d against %.1f after the drift, LOCK %b", locked_code,
                 code, ideal_code(band), lock);
        check(hold_count == 0 && !searched && code - ideal_code(band) <= 16.0 &&
              code - ideal_code(band) >= -16.0,
              $sformatf("drift: %0d HOLD periods, code %0d against %.1f", hold_count, code,
              ideal_code(band)));
        repeat (300) @(posedge ref_clk);
        check_lock_point("after the drift");

        // Step back by 2 %, beyond the window
        $display("test_logic: frequency step of 2 %% during tracking");
        clear_record();
        locked_code = code;
        scale = 1.0;
        repeat (3) @(posedge ref_clk);
        #1;
        check(lock === 1'b0 && lol === 1'b1, "LOCK or LOL unchanged after the step");
        wait_lock(ENABLE_LIMIT, periods);
        periods += 3;
        $display("test_logic: LOCK back %0d periods after the step, code %0d to %0d", periods,
                 locked_code, code);
        $display("test_logic: %0d HOLD periods after the step", hold_count);
        check(!searched && hold_count > 1 && periods < ENABLE_LIMIT,
              $sformatf("step: search %0d, %0d HOLD periods", searched, hold_count));
        check_lock_point("after the step");
        write_register(STATUS, 16'h0002);

        // REF stopped low and high
        stop_reference(1'b0);
        stop_reference(1'b1);

        // REF stopped low during the hold of a realignment
        $display("test_logic: REF stopped low for 1 us during HOLD");
        clear_record();
        @(posedge ref_clk);
        #0.5;
        phase_kick = 0.4;
        while (hold !== 1'b1) begin
            @(posedge ref_clk);
            #0.5;
        end
        @(negedge ref_clk);
        #0.1;
        check(hold === 1'b1 && div_rst === 1'b1, "HOLD and DIV_RST low when REF stopped");
        ref_running = 1'b0;
        #1000;
        check(ref_lost === 1'b1, "REF_LOST not raised with REF stopped during HOLD");
        check(inj_en === 1'b0 && lock === 1'b0, "INJ_EN or LOCK high with REF stopped during HOLD");
        ref_running = 1'b1;
        wait_lock(ENABLE_LIMIT, periods);
        $display("test_logic: LOCK %0d periods after REF returned", periods);
        check(!searched && periods <= ENABLE_LIMIT, "no lock after REF returned during HOLD");
        check_lock_point("after REF returned during HOLD");
        write_register(STATUS, 16'h0002);

        // REF stopped during the search, between comparisons
        $display("test_logic: REF stopped low for 1 us during the search");
        write_register(CONTROL, 16'h0012);
        wait_state(SEARCH, 10, periods);
        repeat (12) @(posedge ref_clk);
        while (div_rst !== 1'b0 || dut.search.phase != 2'd1)
            @(posedge ref_clk);
        @(negedge ref_clk);
        #0.1;
        ref_running = 1'b0;
        clear_record();
        #1000;
        check(ref_lost === 1'b1 && inj_en === 1'b0 && lol === 1'b1,
              "REF_LOST, INJ_EN or LOL wrong with REF stopped during the search");
        ref_running = 1'b1;
        wait_lock(ENABLE_LIMIT, periods);
        $display("test_logic: LOCK %0d periods after REF returned during the search", periods);
        check(lost_state && searched && periods <= ENABLE_LIMIT,
              $sformatf("search after REF returned: lost %0d, search %0d", lost_state, searched));
        check_lock_point("search after REF returned");
        write_register(STATUS, 16'h0002);

        // Search at N = 24, then return to N = 32 from the stored result
        $display("test_logic: ratio changes");
        restart_and_lock("N = 24", 16'h0000, ENABLE_LIMIT, periods);
        check(ratio == 2'b00 && searched && periods <= ENABLE_LIMIT,
              $sformatf("N = 24: ratio %b, search %0d", ratio, searched));
        check_lock_point("N = 24");
        read_register(CALIBRATION + 4'd0, value);
        check(value[15] && value[12:10] == band, $sformatf("calibration for N = 24 %h", value));
        read_register(CALIBRATION + 4'd2, value);
        locked_band = value[12:10];
        locked_code = value[9:0];
        restart_and_lock("N = 32 from the stored result", 16'h0006, ENABLE_LIMIT, periods);
        check(ratio == 2'b10 && !searched && band == locked_band,
              $sformatf("stored result: ratio %b, search %0d, band %0d", ratio, searched, band));
        check_lock_point("N = 32 from the stored result");

        // Stored mode without a stored result searches
        write_register(CALIBRATION + 4'd1, 16'h0000);
        restart_and_lock("N = 28 without a stored result", 16'h0005, ENABLE_LIMIT, periods);
        check(ratio == 2'b01 && searched, "N = 28: stored mode with no result did not search");
        check_lock_point("N = 28 without a stored result");

        // Target between band 2's bottom and band 3's three-quarter code
        $display("test_logic: target at a band boundary");
        set_bands(4.4, 3.95, 3.544, 2.929, 2.7, 2.5, 2.3, 2.15);
        restart_and_lock("band boundary", 16'h0001, ENABLE_LIMIT, periods);
        check(retried && band == 3'd3, $sformatf("band boundary: retry %0d, band %0d", retried,
              band));
        check_lock_point("band boundary");

        // Rail in tracking from a preset in a band too slow
        $display("test_logic: code rail during tracking");
        set_bands(4.4, 4.4 / (1.0 + 0.9 / 7.0), 4.4 / (1.0 + 1.8 / 7.0), 4.4 / (1.0 + 2.7 / 7.0),
                  4.4 / (1.0 + 3.6 / 7.0), 4.4 / (1.0 + 4.5 / 7.0), 4.4 / (1.0 + 5.4 / 7.0),
                  4.4 / 1.9);
        write_register(PRESET_CODE, {3'b000, 3'd3, 10'd1000});
        write_register(STATUS, 16'h000a);
        restart_and_lock("rail", 16'h000a, 2 * ENABLE_LIMIT, periods);
        check(searched && band == 3'd2 && lol === 1'b1,
              $sformatf("rail: search %0d, band %0d, LOL %b", searched, band, lol));
        check_lock_point("rail");
        write_register(STATUS, 16'h0002);
        write_register(PRESET_CODE, {3'b000, 3'd4, 10'd512});

        // Targets that no band reaches
        $display("test_logic: target above every band");
        scale = 0.7;
        write_register(CONTROL, 16'h0012);
        clear_record();
        wait_state(FAIL, 200, periods);
        check(dut.state == FAIL && periods < 60,
              $sformatf("high target: state %0d after %0d periods", dut.state, periods));
        check(code == 10'd1023 && band == 3'd0, $sformatf("high target: code %0d band %0d", code,
              band));
        repeat (50) @(posedge ref_clk);
        read_register(STATUS, value);
        check(value[3] && value[7:4] == FAIL && lock === 1'b0 && inj_en === 1'b0 && hold === 1'b0,
              $sformatf("high target: status %h", value));

        $display("test_logic: target below every band");
        scale = 1.45;
        write_register(CONTROL, 16'h0010);
        wait_state(SEARCH, 10, periods);
        wait_state(FAIL, 200, periods);
        check(dut.state == FAIL && code == 10'd0 && band == 3'd7,
              $sformatf("low target: state %0d code %0d band %0d", dut.state, code, band));
        write_register(STATUS, 16'h0008);
        read_register(STATUS, value);
        check(!value[3], "FAIL not cleared by the status write");

        // Reset in mid-operation, during the search and during tracking
        $display("test_logic: reset during the search");
        scale = 1.0;
        write_register(CONTROL, 16'h0012);
        repeat (20) @(posedge ref_clk);
        #4.3;
        check(dut.state == SEARCH, "not searching before the reset");
        rst_n = 1'b0;
        #0.2;
        check({hold, inj_en, div_rst, lock, lol} == 5'b00000 && code == 10'd512 && band == 3'd4,
              "reset not asynchronous during the search");
        repeat (2) @(posedge ref_clk);
        #3;
        rst_n = 1'b1;
        enable_and_lock("after reset", ENABLE_LIMIT, periods);
        check_lock_point("after reset");

        $display("test_logic: reset during tracking");
        repeat (50) @(posedge ref_clk);
        #7.1;
        rst_n = 1'b0;
        #0.2;
        check({hold, inj_en, div_rst, lock, lol} == 5'b00000 && code == 10'd512,
              "reset not asynchronous during tracking");
        read_register(CALIBRATION + 4'd2, value);
        check(value == 16'h0000, "calibration kept through reset");
        #3;
        rst_n = 1'b1;
        enable_and_lock("after the second reset", ENABLE_LIMIT, periods);
        check_lock_point("after the second reset");

        // Enable low stops everything
        $display("test_logic: enable low");
        @(posedge ref_clk);
        #2;
        en = 1'b0;
        repeat (4) @(posedge ref_clk);
        #1;
        check(dut.state == IDLE && {hold, inj_en, div_rst, lock} == 4'b0000,
              "outputs active after EN fell");
        en = 1'b1;
        repeat (40) @(posedge ref_clk);
        check(dut.state == BIAS, "bias wait not repeated after EN");

        watching = 1'b0;
        check(unknown_count == 0, $sformatf("%0d unknown outputs", unknown_count));
        $display("test_logic: %0d listed misses", missed);
        $display("test_logic: %0d passed, %0d failed", passed, failed);
        if (failed == 0)
            $display("PASS");
        else
            $display("FAIL");
        $finish;
    end

endmodule
