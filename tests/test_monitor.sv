// Reference monitor testbench
`timescale 1ns / 1ps

module test_monitor;

    localparam real REF_HALF = 5.0;

    logic ref_clk = 1'b0;
    logic ref_running = 1'b1;
    logic tc = 1'b0;
    logic tc_running = 1'b1;
    logic rst_n = 1'b1;
    logic lost;
    logic skipped;
    logic tc_locked = 1'b0;
    logic use_locked = 1'b0;
    int   skip_toggles = 0;

    real  tc_period = 10.0;
    real  tc_jitter = 0.0;
    int   lost_rises = 0;
    int   tc_since_ref = 0;

    grevo_monitor dut (.ref_clk, .tc(use_locked ? tc_locked : tc), .rst_n, .lost, .skipped);

    `include "checks.svh"

    // Reference and terminal count
    // A skipped toggle keeps REF's phase, as a missing edge does
    always #(REF_HALF) begin
        if (ref_running && skip_toggles > 0)
            skip_toggles--;
        else if (ref_running)
            ref_clk = ~ref_clk;
    end

    // TC of a locked loop, rising 1.5 ns before each REF rising edge
    initial begin
        wait (use_locked);
        @(posedge ref_clk);
        #(2.0 * REF_HALF - 1.5);
        forever begin
            tc_locked = 1'b1;
            #4.0;
            tc_locked = 1'b0;
            #6.0;
        end
    end

    always begin
        #(tc_period / 2.0 + tc_jitter * ($urandom_range(1000) / 1000.0 - 0.5));
        if (tc_running)
            tc = 1'b1;
        #(tc_period / 2.0);
        tc = 1'b0;
    end

    // Count TC edges since the last REF edge
    always @(ref_clk) tc_since_ref = 0;
    always @(posedge tc) tc_since_ref++;
    always @(posedge lost) lost_rises++;

    // Run a while at one TC period and count false alarms
    task automatic run_free(input real period, input real jitter, input int ref_periods);
        int rises;
        tc_period = period;
        tc_jitter = jitter;
        rises = lost_rises;
        repeat (ref_periods) @(posedge ref_clk);
        $display("test_monitor: TC period %.2f ns, jitter %.2f ns, %0d REF periods, lost %0d times",
                 period, jitter, ref_periods, lost_rises - rises);
        check(lost_rises == rises && lost === 1'b0,
              $sformatf("false loss with a TC period of %.2f ns", period));
    endtask

    // Stop REF at a level and check the count of TC edges before LOST
    task automatic stop_at(input logic level, input real period, input real delay);
        int edges;
        tc_period = period;
        tc_jitter = 0.0;
        repeat (3) @(posedge ref_clk);
        #(delay);
        if (level)
            @(posedge ref_clk);
        else
            @(negedge ref_clk);
        ref_running = 1'b0;
        @(posedge lost);
        edges = tc_since_ref;
        $display("test_monitor: REF stopped %s, TC period %.2f ns, LOST at TC edge %0d",
                 level ? "high" : "low", period, edges);
        check(edges == 4, $sformatf("LOST at TC edge %0d after REF stopped %s", edges,
              level ? "high" : "low"));
        #1000;
        check(lost === 1'b1, "LOST not held while REF is stopped");
        ref_running = 1'b1;
        @(ref_clk);
        #0.001;
        check(lost === 1'b0, "LOST not cleared by the first REF edge");
    endtask

    // Drop REF rising edges in a locked loop and watch the flags
    task automatic drop_edges(input int count);
        int flagged;
        int lost_count;
        flagged = 0;
        lost_count = lost_rises;
        repeat (5) @(posedge ref_clk);
        @(negedge ref_clk);
        #1;
        skip_toggles = 2 * count;
        repeat (6) begin
            @(posedge ref_clk);
            #0.5;
            if (skipped === 1'b1)
                flagged++;
        end
        $display("test_monitor: %0d REF edges dropped, skipped flagged %0d times, lost %0d times", count, flagged,
                 lost_rises - lost_count);
        check(flagged == 1, $sformatf("skipped flagged %0d times for %0d missing edges", flagged, count));
        check((lost_rises - lost_count) == (count >= 3 ? 1 : 0),
              $sformatf("LOST raised %0d times for %0d missing edges", lost_rises - lost_count, count));
    endtask

    initial begin
        $timeformat(-9, 3, "", 0);

        $display("test_monitor: reset");
        #1;
        rst_n = 1'b0;
        #0.1;
        check(lost === 1'b0, "LOST in reset");
        ref_running = 1'b0;
        #200;
        check(lost === 1'b0, "LOST in reset with REF stopped");
        ref_running = 1'b1;
        #3.3;
        rst_n = 1'b1;

        // No alarm from a running reference, from 0.4 to 2.3 times its rate
        run_free(10.0, 0.0, 500);
        run_free(9.97, 0.2, 2000);
        run_free(10.03, 0.2, 2000);
        run_free(25.0, 1.0, 1000);
        run_free(4.37, 0.2, 2000);
        run_free(5.0, 0.0, 2000);

        // Stopped low and high, at several TC rates and phases
        stop_at(1'b0, 10.0, 1.7);
        stop_at(1'b1, 10.0, 3.1);
        stop_at(1'b0, 4.37, 0.9);
        stop_at(1'b1, 4.37, 2.2);
        stop_at(1'b0, 23.0, 4.1);
        stop_at(1'b1, 23.0, 0.3);

        // No TC, no alarm
        $display("test_monitor: REF and TC stopped together");
        tc_period = 10.0;
        @(posedge ref_clk);
        tc_running  = 1'b0;
        ref_running = 1'b0;
        #1000;
        check(lost === 1'b0, "LOST without TC edges");
        tc_running = 1'b1;
        @(posedge lost);
        check(tc_since_ref == 4, $sformatf("LOST at TC edge %0d after TC restarted", tc_since_ref));
        ref_running = 1'b1;

        // Reset while lost
        @(posedge ref_clk);
        ref_running = 1'b0;
        @(posedge lost);
        #2.1;
        rst_n = 1'b0;
        #0.1;
        check(lost === 1'b0, "LOST not cleared by reset");
        rst_n = 1'b1;
        @(posedge lost);
        check(tc_since_ref >= 4, "LOST not raised again after reset");
        ref_running = 1'b1;
        run_free(10.0, 0.0, 100);

        // Missing REF edges with TC locked to REF
        use_locked = 1'b1;
        repeat (50) begin
            @(posedge ref_clk);
            #0.5;
            check(skipped === 1'b0, "skipped flagged with REF running");
        end
        drop_edges(1);
        drop_edges(2);
        drop_edges(3);
        drop_edges(1);
        drop_edges(4);
        use_locked = 1'b0;

        $display("test_monitor: %0d passed, %0d failed", passed, failed);
        if (failed == 0)
            $display("PASS");
        else
            $display("FAIL");
        $finish;
    end

endmodule
