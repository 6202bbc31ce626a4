// Controller bench on the real-number models
`timescale 1ns / 1fs

module logic_bench #(
    parameter int CORNER = 0
) ();

    import grevo_model_parameters::*;

    localparam int ENABLE_LIMIT = 1000;

    localparam logic [3:0] CONTROL = 4'h0;
    localparam logic [3:0] STATUS  = 4'h4;

    localparam logic [3:0] IDLE   = 4'd0;
    localparam logic [3:0] BIAS   = 4'd1;
    localparam logic [3:0] SEARCH = 4'd2;
    localparam logic [3:0] ALIGN  = 4'd3;
    localparam logic [3:0] TRACK  = 4'd5;
    localparam logic [3:0] LOST   = 4'd6;
    localparam logic [3:0] FAIL   = 4'd7;

    real         ref_half_ns = 5.0;
    logic        ref_clk = 1'b0;
    logic        ref_running = 1'b1;
    logic        rst_n = 1'b1;
    logic        en = 1'b0;
    logic [3:0]  addr = STATUS;
    logic [15:0] wdata = 16'h0000;
    logic        we = 1'b0;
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


    grevo_logic dut (.*);

    grevo_analog_model #(.CORNER(CORNER)) analog (.*);

    `include "checks.svh"

    // Reference, stopped on request at either level
    // A skipped toggle keeps the reference's phase, as a missing edge does.
    int  skip_toggles = 0;
    real nominal_half_ns = 5.0;
    real drift_pct_us = 0.0;
    real drift_start_ns = 0.0;

    always begin
        #(ref_half_ns);
        if (ref_running && skip_toggles > 0)
            skip_toggles--;
        else if (ref_running)
            ref_clk = ~ref_clk;
    end

    // Drift the reference's frequency from a start
    always @(ref_clk) begin
        if (drift_pct_us != 0.0)
            ref_half_ns = nominal_half_ns / (1.0 + drift_pct_us * 1e-2 * ($realtime - drift_start_ns) * 1e-3);
    end

    task automatic set_reference(input real ppm, input real drift);
        nominal_half_ns = 5.0 / (1.0 + ppm * 1e-6);
        ref_half_ns     = nominal_half_ns;
        drift_start_ns  = $realtime;
        drift_pct_us    = drift;
    endtask

    // Hold the drift reached and make it the nominal
    task automatic stop_drift();
        drift_pct_us    = 0.0;
        nominal_half_ns = ref_half_ns;
    endtask

    function automatic int ratio_n();
        case (ratio)
            2'b00:   return 24;
            2'b01:   return 28;
            default: return 32;
        endcase
    endfunction

    // Code at which the model's ring reaches N times REF in a band
    function automatic real ideal_code(input logic [2:0] b);
        real target_ghz;
        target_ghz = ratio_n() / (2.0 * ref_half_ns);
        return (DAC_OFFSET + MID_CODE) * (target_ghz / band_ghz(CORNER, b)) ** (1.0 / alpha(CORNER)) - DAC_OFFSET;
    endfunction

    // Watch every output for unknown values
    // $isunknown of a concatenation returns 1 in Icarus 13 even when every bit is known, so a
    // reduction XOR is used instead.
    int   unknown_count = 0;
    logic watching = 1'b0;

    always #2.5 begin
        if (watching && (^{rdata, code, band, ratio, hold, inj_en, div_rst, lock, lol, ref_lost}) === 1'bx) begin
            unknown_count++;
            if (unknown_count <= 5)
                $display("FAIL at %0t ns: unknown output", $time);
        end
    end

    // Record the steps taken
    logic searched;
    logic aligned;
    logic lost_state;
    int   hold_count;

    always @(posedge ref_clk) begin
        if (dut.state == SEARCH)
            searched = 1'b1;
        if (dut.state == ALIGN)
            aligned = 1'b1;
        if (dut.state == LOST)
            lost_state = 1'b1;
        if (hold === 1'b1)
            hold_count++;
    end

    task automatic clear_record();
        searched   = 1'b0;
        aligned    = 1'b0;
        lost_state = 1'b0;
        hold_count = 0;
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

    // Wait for tracking in the final gear, then for LOCK, counting REF periods
    task automatic wait_settled(input int limit, output int periods);
        periods = 0;
        while (!(dut.state == TRACK && dut.gear == 3'd6) && periods < limit) begin
            @(posedge ref_clk);
            periods++;
        end
    endtask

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

    // Check the settled code and the window against the model
    task automatic check_settled(input string name);
        real error;
        error = code - ideal_code(band);
        $display("logic_bench: %s settled in band %0d at code %0d, model's code %.1f", name, band, code,
                 ideal_code(band));
        check(dut.state == TRACK && dut.gear == 3'd6, $sformatf("%s: not tracking in the final gear", name));
        check(error <= 2.0 && error >= -2.0,
              $sformatf("%s: code %0d against %.1f in band %0d", name, code, ideal_code(band), band));
        check(inj_en === 1'b1 && hold === 1'b0 && win == 2'b11,
              $sformatf("%s: INJ_EN, HOLD or WIN wrong while tracking", name));
    endtask

    // Start from EN and wait for LOCK
    task automatic enable_and_lock(input string name);
        int bias_periods;
        int periods;
        int settled;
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
        $display("logic_bench: %s left the bias wait after %0d periods", name, bias_periods);
        check(bias_periods >= 100 && bias_periods <= 106, $sformatf("%s: bias wait of %0d periods", name,
              bias_periods));
        wait_settled(ENABLE_LIMIT, settled);
        wait_lock(ENABLE_LIMIT - settled, periods);
        periods += settled + bias_periods;
        check_settled(name);
        check(lock === 1'b1, $sformatf("%s: no LOCK within 10 us of EN", name));
        if (lock === 1'b1)
            $display("logic_bench: %s locked %.2f us after EN", name, periods * 2.0 * ref_half_ns / 1000.0);
        else
            $display("logic_bench: %s tracked in the final gear %.2f us after EN, LOCK low", name,
                     (settled + bias_periods) * 2.0 * ref_half_ns / 1000.0);
    endtask

    // Stop REF for 1 us at a level while tracking
    task automatic stop_reference(input logic level);
        int          tc_edges;
        real         stopped;
        real         lost_at;
        logic [9:0]  held_code;
        logic        locked_before;
        int          periods;
        logic [15:0] value;

        $display("logic_bench: REF stopped %s for 1 us", level ? "high" : "low");
        clear_record();
        locked_before = lock;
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
        $display("logic_bench: REF_LOST after %0d TC edges, %.1f ns", tc_edges, lost_at - stopped);
        // A TC edge at the same instant as the last REF edge can count as the first.
        check(tc_edges >= 3 && tc_edges <= 4, $sformatf("REF_LOST after %0d TC edges", tc_edges));
        #(1000.0 - (lost_at - stopped));
        check(code == held_code && ref_lost === 1'b1 && lock === 1'b0 && hold === 1'b0,
              "code or flags moved while REF was stopped");
        ref_running = 1'b1;

        @(negedge ref_lost);
        periods = 0;
        while (!aligned && periods < 20) begin
            @(posedge ref_clk);
            periods++;
        end
        wait_settled(ENABLE_LIMIT, periods);
        $display("logic_bench: tracking again %0d periods after REF returned, code %0d to %0d", periods,
                 held_code, code);
        check(!searched && aligned && hold_count == 1,
              $sformatf("REF return: search %0d, alignment %0d, %0d HOLD periods", searched, aligned,
              hold_count));
        if (locked_before) begin
            wait_lock(ENABLE_LIMIT, periods);
            check(lock === 1'b1, "no LOCK after REF returned");
        end
        check_settled("after REF returned");
        check(lol === 1'b1 && !ref_lost, "LOL not sticky or REF_LOST still high after REF returned");
        read_register(STATUS, value);
        check(value[1:0] == {1'b1, locked_before}, $sformatf("status %b after REF returned", value[3:0]));
        write_register(STATUS, 16'h0002);
        check(lol === 1'b0, "LOL not cleared by the status write");
    endtask

    // Count falls of LOCK and rises of REF_LOST
    int lock_drops = 0;
    int lost_rises = 0;
    always @(negedge lock) lock_drops++;
    always @(posedge ref_lost) lost_rises++;

    // Start again from EN low at a ratio
    task automatic restart_at(input logic [1:0] r);
        en = 1'b0;
        repeat (3) @(posedge ref_clk);
        write_register(CONTROL, {14'h0000, r});
        write_register(STATUS, 16'h000a);
    endtask

    // Lock from EN at loop delays of 1, 2.7 and 5 periods and REF at -100, 0 and +100 ppm
    task automatic lock_cases(input logic [1:0] r);
        real delays[3] = '{1.0, 2.7, 5.0};
        real offsets[3] = '{-100.0, 0.0, 100.0};
        foreach (delays[d]) begin
            foreach (offsets[o]) begin
                restart_at(r);
                set_reference(offsets[o], 0.0);
                analog.dac.delay_periods = delays[d];
                analog.dac.ref_period_ns = 2.0 * ref_half_ns;
                enable_and_lock($sformatf("N = %0d, delay %.1f periods, REF %+.0f ppm", ratio_n_of(r), delays[d],
                                offsets[o]));
            end
        end
        analog.dac.delay_periods = 0.0;
    endtask

    // Lock under a slow drift, then keep LOCK under a fast one
    task automatic drift_cases(input logic [1:0] r);
        int drops;
        restart_at(r);
        set_reference(0.0, 0.01);
        enable_and_lock($sformatf("N = %0d, REF drifting 0.01 %%/us", ratio_n_of(r)));
        stop_drift();
        repeat (50) @(posedge ref_clk);
        for (int i = 0; i < 2; i++) begin
            real rate;
            rate = (i == 0) ? 0.1 : -0.1;
            drops = lock_drops;
            set_reference(1e6 * (5.0 / ref_half_ns - 1.0), rate);
            repeat (300) @(posedge ref_clk);
            stop_drift();
            repeat (50) @(posedge ref_clk);
            $display("logic_bench: N = %0d, REF drifting %+.1f %%/us for 3 us after lock, code %0d, gear %0d, LOCK %0d",
                     ratio_n_of(r), rate, code, dut.gear, lock);
            check(lock === 1'b1 && lock_drops == drops,
                  $sformatf("N = %0d: LOCK lost under a %+.1f %%/us drift", ratio_n_of(r), rate));
        end
    endtask

    // Drop 1 to 4 REF edges in lock
    // Each missing edge stalls the ring for the one-shot. A gap shorter than the monitor's four
    // TC edges realigns the ring and keeps LOCK, and a longer one is a lost reference.
    task automatic missing_edge_cases(input logic [1:0] r);
        for (int count = 1; count <= 4; count++) begin
            int   drops;
            int   periods;
            int   resumed;
            int   losses;
            logic lost_seen;
            set_reference(0.0, 0.0);
            wait_lock(ENABLE_LIMIT, periods);
            repeat (40) @(posedge ref_clk);
            write_register(STATUS, 16'h0002);
            drops = lock_drops;
            lost_seen = 1'b0;
            @(negedge ref_clk);
            #0.1;
            skip_toggles = 2 * count;
            losses = lost_rises;
            @(posedge ref_clk);
            lost_seen = lost_rises != losses;
            resumed = 0;
            while (!(dut.state == TRACK && resumed > 1) && resumed < 100) begin
                @(posedge ref_clk);
                resumed++;
            end
            if (count < 4) begin
                repeat (100) @(posedge ref_clk);
                $display("logic_bench: N = %0d, %0d missing REF edges, tracking again %0d periods after REF returned, LOCK %0d, %0d drops, LOL %0d",
                         ratio_n_of(r), count, resumed, lock, lock_drops - drops, lol);
                check(lock === 1'b1 && lock_drops == drops && lol === 1'b0 && !lost_seen,
                      $sformatf("N = %0d: LOCK, LOL or REF_LOST moved on %0d missing REF edges", ratio_n_of(r), count));
            end else begin
                wait_lock(ENABLE_LIMIT, periods);
                $display("logic_bench: N = %0d, %0d missing REF edges, REF_LOST %0d, LOL %0d, LOCK again %0d periods after REF returned",
                         ratio_n_of(r), count, lost_seen, lol, periods + resumed);
                check(lock_drops == drops + 1 && lol === 1'b1 && lost_seen,
                      $sformatf("N = %0d: %0d missing REF edges, %0d drops, LOL %0d, REF_LOST %0d", ratio_n_of(r),
                      count, lock_drops - drops, lol, lost_seen));
                check(lock === 1'b1, $sformatf("N = %0d: no LOCK within 10 us of %0d missing REF edges", ratio_n_of(r),
                      count));
            end
        end
        write_register(STATUS, 16'h0002);
    endtask

    function automatic int ratio_n_of(input logic [1:0] r);
        case (r)
            2'b00:   return 24;
            2'b01:   return 28;
            default: return 32;
        endcase
    endfunction

    // Count ring edges while REF is stopped, to show the ring kept running
    int ring_edges = 0;
    always @(posedge ring) ring_edges++;

    int          periods;
    logic [15:0] value;
    int          edges_before;

    initial begin
        $timeformat(-9, 1, "", 0);

        // Reset with REF running
        $display("logic_bench: reset");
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

        // Cold start at 3.2 GHz
        $display("logic_bench: cold start at N = 32");
        enable_and_lock("N = 32");
        check(searched, "N = 32: no search on the cold start");

        // Hold for 3 us
        repeat (300) @(posedge ref_clk);
        check_settled("after 3 us");

        // REF stopped low and high, the ring free-running meanwhile
        edges_before = ring_edges;
        stop_reference(1'b0);
        check(ring_edges - edges_before > 3000, $sformatf("%0d ring edges over REF stopped low",
              ring_edges - edges_before));
        edges_before = ring_edges;
        stop_reference(1'b1);
        check(ring_edges - edges_before > 3000, $sformatf("%0d ring edges over REF stopped high",
              ring_edges - edges_before));

        // REF stopped low during the hold of a realignment
        $display("logic_bench: REF stopped low for 1 us during HOLD");
        clear_record();
        write_register(CONTROL, 16'h0016);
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
        wait_settled(ENABLE_LIMIT, periods);
        check_settled("after REF returned during HOLD");
        write_register(STATUS, 16'h0002);

        // Targets that no band reaches
        $display("logic_bench: target above every band");
        ref_half_ns = 3.5;
        write_register(CONTROL, 16'h0012);
        wait_state(SEARCH, 10, periods);
        wait_state(FAIL, 200, periods);
        $display("logic_bench: %0d periods to state %0d, band %0d, code %0d", periods, dut.state, band, code);
        check(dut.state == FAIL && periods < 60, $sformatf("high target: state %0d after %0d periods",
              dut.state, periods));
        check(code == 10'd1023 && band == 3'd0, $sformatf("high target: code %0d band %0d", code, band));
        repeat (50) @(posedge ref_clk);
        read_register(STATUS, value);
        check(value[3] && value[7:4] == FAIL && lock === 1'b0 && inj_en === 1'b0 && hold === 1'b0,
              $sformatf("high target: status %h", value));

        $display("logic_bench: target below every band");
        ref_half_ns = 12.0;
        write_register(CONTROL, 16'h0012);
        wait_state(SEARCH, 10, periods);
        wait_state(FAIL, 200, periods);
        $display("logic_bench: %0d periods to state %0d, band %0d, code %0d", periods, dut.state, band, code);
        check(dut.state == FAIL && code == 10'd0 && band == 3'd7,
              $sformatf("low target: state %0d code %0d band %0d", dut.state, code, band));
        write_register(STATUS, 16'h0008);
        read_register(STATUS, value);
        check(!value[3], "FAIL not cleared by the status write");
        ref_half_ns = 5.0;

        // Reset in mid-operation, during the search and during tracking
        $display("logic_bench: reset during the search");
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
        en = 1'b0;
        repeat (2) @(posedge ref_clk);
        enable_and_lock("after reset");

        $display("logic_bench: reset during tracking");
        repeat (50) @(posedge ref_clk);
        #7.1;
        rst_n = 1'b0;
        #0.2;
        check({hold, inj_en, div_rst, lock, lol} == 5'b00000 && code == 10'd512,
              "reset not asynchronous during tracking");
        #3;
        rst_n = 1'b1;
        en = 1'b0;
        repeat (2) @(posedge ref_clk);
        enable_and_lock("after the second reset");

        // Lock at each ratio, loop delay and reference offset, then drift and missing edges
        for (int r = 0; r < 3; r++) begin
            lock_cases(2'(r));
            drift_cases(2'(r));
            missing_edge_cases(2'(r));
        end
        analog.dac.delay_periods = 0.0;
        set_reference(0.0, 0.0);

        watching = 1'b0;
        check(unknown_count == 0, $sformatf("%0d unknown outputs", unknown_count));
        $display("logic_bench: %0d listed misses", missed);
        $display("logic_bench: %0d passed, %0d failed", passed, failed + missed);
        $finish;
    end

endmodule
