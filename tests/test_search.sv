// Band and code search testbench
`timescale 1ns / 1ps

module test_search;

    localparam real PERIOD = 10.0;
    localparam int  N = 32;
    localparam int  MARGIN = 32;
    localparam int  TARGETS = 320;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       start = 1'b0;
    logic       abort = 1'b0;
    logic       early = 1'b0;
    logic [1:0] win = 2'b01;

    logic       busy;
    logic       done;
    logic       failed;
    logic [2:0] band;
    logic [9:0] code;
    logic       hold;
    logic       div_rst;

    int passed = 0;
    int failed_checks = 0;

    grevo_search dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .start   (start),
        .abort   (abort),
        .early   (early),
        .win     (win),
        .busy    (busy),
        .done    (done),
        .failed  (failed),
        .band    (band),
        .code    (code),
        .hold    (hold),
        .div_rst (div_rst)
    );

    always #(PERIOD / 2) clk = ~clk;

    task automatic check(input logic condition, input string what);
        if (condition === 1'b1) begin
            passed++;
        end else begin
            failed_checks++;
            if (failed_checks <= 20)
                $display("FAIL at %0t ns: %s", $time, what);
        end
    endtask

    // Behavioural ring
    real band_top[8];
    real target;

    function automatic real ring_ghz(input int b, input int c);
        return band_top[b] * (4092.0 + c) / 5115.0;
    endfunction

    // Give the code where band b crosses the target, unbounded
    function automatic real crossing(input int b);
        return 5115.0 * target / band_top[b] - 4092.0;
    endfunction

    function automatic logic reachable();
        for (int b = 0; b < 8; b++)
            if (crossing(b) >= 0.0 && crossing(b) <= 1023.0)
                return 1'b1;
        return 1'b0;
    endfunction

    function automatic logic inside_margins(input int b);
        return b >= 0 && b < 8 && crossing(b) >= MARGIN && crossing(b) <= 1023 - MARGIN;
    endfunction

    // Test-edge comparison
    // The ring released on one REF edge is compared with the next. CODE and BAND are latched on
    // REF falling, and the result is presented 1 ns after the edge.
    logic [9:0] dac_code;
    logic [2:0] dac_band;
    logic       hold_low_phase = 1'b0;
    logic       released = 1'b0;
    logic       false_fast = 1'b0;

    always @(negedge clk) begin
        dac_code       = code;
        dac_band       = band;
        hold_low_phase = hold;
    end

    always @(posedge clk) begin
        real  error;
        real  half_ring;
        logic e;
        logic [1:0] w;
        error     = N / ring_ghz(dac_band, dac_code) - N / target;
        half_ring = 0.5 / ring_ghz(dac_band, dac_code);
        if (!released)
            w = 2'b01;
        else if (error < -half_ring)
            w = 2'b10;
        else if (error > half_ring)
            w = 2'b01;
        else
            w = 2'b11;
        e = released ? error < 0.0 : $urandom_range(1);
        if (released && false_fast) begin
            w          = 2'b10;
            false_fast = 1'b0;
        end
        released = hold_low_phase;
        early <= #1 e;
        win   <= #1 w;
    end

    // Run one search and judge its result
    int comparisons;
    int searches;
    int retries;
    int failures;

    task automatic search_once(input string name);
        int   periods;
        logic ok;
        real  error;
        @(posedge clk);
        #1;
        start = 1'b1;
        @(posedge clk);
        #1;
        start       = 1'b0;
        periods     = 0;
        comparisons = 1;
        while (!done && !failed && periods < 100) begin
            @(posedge clk);
            #0.5;
            periods++;
            if (hold && !div_rst)
                check(1'b0, "HOLD without DIV_RST");
            if (hold && busy)
                comparisons++;
        end
        searches++;
        if (dut.retried)
            retries++;

        if (reachable()) begin
            error = code - crossing(band);
            ok    = done && error <= 0.0 && error > -1.0;
            check(ok, $sformatf("%s: target %.4f GHz gave band %0d code %0d, crossing %.2f",
                  name, target, band, code, crossing(band)));
            if (code < MARGIN)
                check(!inside_margins(band + 1),
                      $sformatf("%s: target %.4f GHz left near the bottom rail in band %0d", name,
                      target, band));
            if (code > 1023 - MARGIN)
                check(!inside_margins(band - 1),
                      $sformatf("%s: target %.4f GHz left near the top rail in band %0d", name,
                      target, band));
        end else begin
            failures++;
            check(failed && (code == 10'd0 || code == 10'd1023),
                  $sformatf("%s: unreachable target %.4f GHz gave band %0d code %0d, failed %b",
                  name, target, band, code, failed));
        end
        check(comparisons <= 23 && periods <= 3 * 23 + 1,
              $sformatf("%s: %0d comparisons in %0d periods", name, comparisons, periods));
        check(!busy && !hold && !div_rst, "search still active after its result");
    endtask

    // Sweep targets over the whole range of a name
    task automatic sweep(input string name, input real low, input real high);
        int start_retries;
        int start_failures;
        start_retries  = retries;
        start_failures = failures;
        for (int i = 0; i < TARGETS; i++) begin
            target = low + (high - low) * (i + 0.37) / TARGETS;
            search_once(name);
        end
        $display("test_search: %s, %0d targets from %.2f to %.2f GHz, %0d retries, %0d unreachable",
                 name, TARGETS, low, high, retries - start_retries, failures - start_failures);
    endtask

    initial begin
        $timeformat(-9, 1, "", 0);
        $display("test_search: reset");
        #1;
        rst_n = 1'b0;
        #1;
        check(!busy && !hold && !div_rst && !done && !failed, "outputs active in reset");
        #5;
        rst_n = 1'b1;

        // Bank ratio 1.9 in equal capacitor steps
        for (int b = 0; b < 8; b++)
            band_top[b] = 4.4 / (1.0 + 0.9 * b / 7.0);
        sweep("even bank", 1.6, 4.6);

        // Small overlaps, one of 3 percent
        band_top = '{4.4, 3.95, 3.544, 2.929, 2.7, 2.5, 2.3, 2.15};
        sweep("small overlaps", 1.6, 4.6);
        target = 2.8;
        search_once("band boundary");
        check(dut.retried && band == 3'd3, $sformatf("band boundary: retry %b, band %0d",
              dut.retried, band));

        // A gap between bands 3 and 4
        band_top = '{4.4, 3.95, 3.544, 3.1, 2.35, 2.2, 2.05, 1.9};
        sweep("gap", 1.6, 4.6);
        target = 2.45;
        search_once("gap");
        check(failed && dut.retried, "gap: no failure after the retry");

        // Two bands at the same frequency
        band_top = '{4.4, 3.95, 3.544, 3.2, 3.19, 2.85, 2.6, 2.4};
        sweep("equal bands", 1.6, 4.6);

        // A false fast result on the first band comparison
        // Band 4 is chosen, the code search ends at the top rail, and band 3 is retried.
        for (int b = 0; b < 8; b++)
            band_top[b] = 4.4 / (1.0 + 0.9 * b / 7.0);
        target = 3.0;
        false_fast = 1'b1;
        search_once("false band decision");
        check(dut.retried && dut.first_band == 3'd4 && dut.first_code == 10'd1023 && band == 3'd3,
              $sformatf("false band decision: retry %b from band %0d code %0d, band %0d",
              dut.retried, dut.first_band, dut.first_code, band));

        // Abort in mid-search
        $display("test_search: abort and restart");
        band_top = '{4.4, 3.95, 3.544, 3.2, 2.85, 2.6, 2.4, 2.2};
        target = 3.0;
        @(posedge clk);
        #1;
        start = 1'b1;
        @(posedge clk);
        #1;
        start = 1'b0;
        repeat (10) @(posedge clk);
        #1;
        abort = 1'b1;
        @(posedge clk);
        #1;
        abort = 1'b0;
        check(!busy && !hold && !div_rst, "search active after abort");
        repeat (5) @(posedge clk);
        check(!done && !failed, "result after abort");
        search_once("after abort");

        check(retries > 0 && failures > 0, "sweeps gave no retry or no unreachable target");
        $display("test_search: %0d searches, %0d retries, %0d unreachable", searches, retries,
                 failures);
        $display("test_search: %0d passed, %0d failed", passed, failed_checks);
        if (failed_checks == 0)
            $display("PASS");
        else
            $display("FAIL");
        $finish;
    end

endmodule
