// Lock detector testbench
`timescale 1ns / 1ps

module test_lock;

    localparam real PERIOD = 10.0;
    localparam int  STEADY = 0;
    localparam int  WANDER = 1;
    localparam int  DRIFT  = 2;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       active = 1'b0;
    logic       final_gear = 1'b0;
    logic       lose = 1'b0;
    logic       early = 1'b0;
    logic [1:0] win = 2'b11;
    logic [9:0] code = 10'd500;
    logic       lock;

    grevo_lock dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    `include "checks.svh"

    // Give the code of a pattern in one period
    // WANDER stays within 2 LSB of its first code, DRIFT reaches 3 LSB.
    function automatic int code_at(input int pattern, input int p);
        case (pattern)
            WANDER:  return 500 + (p % 3);
            DRIFT:   return 500 + p / 10;
            default: return 500;
        endcase
    endfunction

    // Present one window of 32 periods
    // EARLY changes sign on the first `changes` periods after the first, the code follows
    // `pattern`, and WIN leaves the window in period `outside` (none when negative).
    task automatic window(input int changes, input int pattern, input int outside,
                          output int first_lock);
        first_lock = -1;
        for (int p = 0; p < 32; p++) begin
            if (p > 0 && p <= changes)
                early = ~early;
            code = 10'(code_at(pattern, p));
            win  = (p == outside) ? 2'b01 : 2'b11;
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
        window(12, STEADY, -1, first_lock);
        check(first_lock == 32, $sformatf("lock after %0d periods of a good window", first_lock));

        // Hold lock through a later bad window
        window(2, DRIFT, 5, first_lock);
        check(lock === 1'b1, "LOCK lost on a bad window without a loss event");

        // Exactly 8 and 7 sign changes
        restart();
        window(8, STEADY, -1, first_lock);
        check(first_lock == 32, "no lock with 8 sign changes");
        restart();
        window(7, STEADY, -1, first_lock);
        check(first_lock < 0, "lock with 7 sign changes");

        // WIN outside once, codes within and beyond 2 LSB
        restart();
        window(12, STEADY, 17, first_lock);
        check(first_lock < 0, "lock with WIN outside the window in one period");
        restart();
        window(12, WANDER, -1, first_lock);
        check(first_lock == 32, "no lock with the code within 2 LSB");
        restart();
        window(12, DRIFT, -1, first_lock);
        check(first_lock < 0, "lock with the code 3 LSB away");
        window(12, STEADY, -1, first_lock);
        check(first_lock == 32, "no lock in the window after a failed one");

        // Clear on a loss and out of tracking
        @(posedge clk);
        #1;
        lose = 1'b1;
        @(posedge clk);
        #1;
        lose = 1'b0;
        check(lock === 1'b0, "LOCK kept through a loss");
        window(12, STEADY, -1, first_lock);
        check(first_lock == 32, "no lock after a loss");
        @(posedge clk);
        #1;
        active = 1'b0;
        @(posedge clk);
        #1;
        check(lock === 1'b0, "LOCK kept out of tracking");

        // A coarser gear restarts the window and keeps LOCK
        restart();
        window(12, STEADY, -1, first_lock);
        final_gear = 1'b0;
        repeat (10) @(posedge clk);
        #1;
        check(lock === 1'b1, "LOCK lost in a coarser gear");
        final_gear = 1'b1;
        restart();
        final_gear = 1'b0;
        window(12, STEADY, -1, first_lock);
        check(first_lock < 0, "lock outside the final gear");
        final_gear = 1'b1;
        repeat (16) begin
            @(posedge clk);
            #1;
            early = ~early;
        end
        final_gear = 1'b0;
        @(posedge clk);
        #1;
        final_gear = 1'b1;
        window(12, STEADY, -1, first_lock);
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
