// Lock detector testbench
`timescale 1ns / 1ps

module test_lock;

    localparam real PERIOD = 10.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       active = 1'b0;
    logic       keep = 1'b0;
    logic       final_gear = 1'b0;
    logic       lose = 1'b0;
    logic       early = 1'b0;
    logic [1:0] win = 2'b11;
    logic       lock;

    grevo_lock dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    `include "checks.svh"

    // Present one window of 32 periods
    // EARLY is high in `highs` periods spread over the window (in runs when `runs` is set), and
    // WIN leaves the window in period `outside` (none when negative).
    task automatic window(input int highs, input logic runs, input int outside, output int first_lock);
        first_lock = -1;
        for (int p = 0; p < 32; p++) begin
            if (runs)
                early = p < highs;
            else
                early = (p * highs) / 32 != ((p + 1) * highs) / 32;
            win = (p == outside) ? 2'b01 : 2'b11;
            @(posedge clk);
            #1;
            if (lock === 1'b1 && first_lock < 0)
                first_lock = p + 1;
        end
        win = 2'b11;
    endtask

    task automatic restart();
        @(posedge clk);
        #1;
        active = 1'b0;
        @(posedge clk);
        #1;
        active     = 1'b1;
        final_gear = 1'b1;
    endtask

    int first_lock;

    initial begin
        $timeformat(-9, 1, "", 0);
        $display("test_lock: reset");
        #1;
        rst_n = 1'b0;
        #1;
        check(lock === 1'b0, "LOCK in reset");
        #5;
        rst_n = 1'b1;

        // Lock on a full window
        $display("test_lock: windows");
        restart();
        window(16, 1'b0, -1, first_lock);
        check(first_lock == 32, $sformatf("lock after %0d periods of a good window", first_lock));

        // Hold lock through a later bad window
        window(2, 1'b0, 5, first_lock);
        check(lock === 1'b1, "LOCK lost on a bad window without a loss event");

        // EARLY high in 8, 7, 24 and 25 of 32, spread and in one run
        restart();
        window(8, 1'b0, -1, first_lock);
        check(first_lock == 32, "no lock with EARLY high in 8 of 32");
        restart();
        window(7, 1'b0, -1, first_lock);
        check(first_lock < 0, "lock with EARLY high in 7 of 32");
        restart();
        window(24, 1'b1, -1, first_lock);
        check(first_lock == 32, "no lock with EARLY high in a run of 24 of 32");
        restart();
        window(25, 1'b1, -1, first_lock);
        check(first_lock < 0, "lock with EARLY high in 25 of 32");
        restart();
        window(0, 1'b0, -1, first_lock);
        check(first_lock < 0, "lock with EARLY never high");
        restart();
        window(32, 1'b0, -1, first_lock);
        check(first_lock < 0, "lock with EARLY always high");

        // WIN outside once, at the start and at the end
        restart();
        window(16, 1'b0, 17, first_lock);
        check(first_lock < 0, "lock with WIN outside the window in one period");
        restart();
        window(16, 1'b0, 0, first_lock);
        check(first_lock < 0, "lock with WIN outside the window in the first period");
        restart();
        window(16, 1'b0, 31, first_lock);
        check(first_lock < 0, "lock with WIN outside the window in the last period");
        window(16, 1'b0, -1, first_lock);
        check(first_lock == 32, "no lock in the window after a failed one");

        // Clear on a loss and out of tracking
        @(posedge clk);
        #1;
        lose = 1'b1;
        @(posedge clk);
        #1;
        lose = 1'b0;
        check(lock === 1'b0, "LOCK kept through a loss");
        window(16, 1'b0, -1, first_lock);
        check(first_lock == 32, "no lock after a loss");
        @(posedge clk);
        #1;
        active = 1'b0;
        @(posedge clk);
        #1;
        check(lock === 1'b0, "LOCK kept out of tracking");

        // Keep LOCK through a realignment, and restart the window
        restart();
        window(16, 1'b0, -1, first_lock);
        active = 1'b0;
        keep   = 1'b1;
        repeat (3) @(posedge clk);
        #1;
        check(lock === 1'b1, "LOCK lost in a realignment that keeps it");
        active = 1'b1;
        keep   = 1'b0;
        window(16, 1'b0, -1, first_lock);
        check(lock === 1'b1, "LOCK lost after a realignment that keeps it");
        active = 1'b0;
        keep   = 1'b1;
        @(posedge clk);
        #1;
        lose = 1'b1;
        @(posedge clk);
        #1;
        lose = 1'b0;
        keep = 1'b0;
        check(lock === 1'b0, "LOCK kept through a loss during a realignment");

        // A coarser gear restarts the window and keeps LOCK
        restart();
        window(16, 1'b0, -1, first_lock);
        final_gear = 1'b0;
        repeat (10) @(posedge clk);
        #1;
        check(lock === 1'b1, "LOCK lost in a coarser gear");
        final_gear = 1'b1;
        restart();
        final_gear = 1'b0;
        window(16, 1'b0, -1, first_lock);
        check(first_lock < 0, "lock outside the final gear");
        final_gear = 1'b1;
        repeat (16) begin
            @(posedge clk);
            #1;
            early = 1'b1;
        end
        final_gear = 1'b0;
        @(posedge clk);
        #1;
        final_gear = 1'b1;
        window(16, 1'b0, -1, first_lock);
        check(first_lock == 32, "window not restarted after leaving the final gear");

        // Asynchronous clear
        #3;
        rst_n = 1'b0;
        #0.1;
        check(lock === 1'b0, "LOCK not cleared asynchronously");
        rst_n = 1'b1;

        $display("test_lock: %0d passed, %0d failed", passed, failed);
        if (failed == 0)
            $display("PASS");
        else
            $display("FAIL");
        $finish;
    end

endmodule
