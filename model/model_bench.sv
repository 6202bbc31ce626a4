// Model bench: cold start, settled loop and supply ripple
`timescale 1ns / 1fs

module model_bench #(
    parameter int CORNER = 0
) ();

    import grevo_model_parameters::*;

    localparam real REF_HALF_NS = 5.0;
    localparam real RESET_END_NS = 20.0;
    localparam real ENABLE_NS = 50.0;
    localparam real SUPPLY_STEP_NS = 0.01;

    logic        ref_clk = 1'b0;
    logic        rst_n = 1'b0;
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

    real ripple_v = 0.0;
    real ripple_mhz = 10.0;
    real window_start_us = 15.0;
    real window_us = 2.0;
    int  seed = 1;

    grevo_logic controller (.addr(4'h4), .wdata(16'h0000), .we(1'b0), .*);

    grevo_analog_model #(.CORNER(CORNER)) analog (.*);

    // Reference and analog rail
    always #(REF_HALF_NS) ref_clk = ~ref_clk;

    always #(SUPPLY_STEP_NS) supply_delta_v = ripple_v * $sin(2.0 * 3.14159265358979 * ripple_mhz * 1e-3 * $realtime);

    // Record the measured window
    logic measuring = 1'b0;

    always @(posedge ring) if (measuring) $display("edge %.6f shift %.5f", $realtime, analog.supply_shift_ps);

    always @(posedge ref_clk) begin
        if (measuring) begin
            real edge_ns;
            edge_ns = $realtime;
            #2;
            $display("period %.6f error %.4f early %0d win %b code %0d fraction %0d gear %0d lock %0d", edge_ns,
                     analog.detector.error_ps, early, win, code, controller.fraction, controller.gear, lock);
        end
    end

    initial begin
        real enabled_ns;
        if ($value$plusargs("ripple_mv=%f", ripple_v))
            ripple_v = ripple_v * 1e-3;
        void'($value$plusargs("ripple_mhz=%f", ripple_mhz));
        void'($value$plusargs("window_start_us=%f", window_start_us));
        void'($value$plusargs("window_us=%f", window_us));
        $display("model_bench: corner %0d, ripple %.1f mV at %.1f MHz", CORNER, ripple_v * 1e3, ripple_mhz);
        $display("parameter alpha = %.6f", alpha(CORNER));
        $display("parameter tau_step_ns = %.6f", tau_step_ns(CORNER));
        $display("parameter kvdd_per_v = %.6f", kvdd_per_v(CORNER));
        $display("parameter offset_ps = %.6f", offset_ps(CORNER));
        $display("parameter dac_offset = %.1f", DAC_OFFSET);
        $display("parameter ref_period_ns = %.4f", 2.0 * REF_HALF_NS);

        // Cold start: reset, then EN with the bias wait, search, alignment and tracking
        #(RESET_END_NS);
        rst_n = 1'b1;
        #(ENABLE_NS - RESET_END_NS);
        en = 1'b1;
        enabled_ns = $realtime;
        fork
            begin
                @(posedge lock);
                $display("lock_time_us = %.4f", ($realtime - enabled_ns) * 1e-3);
                $display("model_bench: locked in band %0d at code %0d", band, code);
            end
        join_none

        // Settled loop in the final gear, with or without LOCK
        #(window_start_us * 1e3 - $realtime);
        if (lock !== 1'b1)
            $display("model_bench: no LOCK within %.1f us of EN, state %0d, gear %0d, band %0d, code %0d",
                     ($realtime - enabled_ns) * 1e-3, controller.state, controller.gear, band, code);
        if (controller.state != 4'd5 || controller.gear != 3'd6) begin
            $display("model_bench: not tracking in the final gear at the window, state %0d, gear %0d; %s %.4f to %.4f GHz",
                     controller.state, controller.gear, "the ring spans", analog.oscillator.slowest_ghz,
                     analog.oscillator.fastest_ghz);
            $finish;
        end
        measuring = 1'b1;
        #(window_us * 1e3);
        measuring = 1'b0;
        $display("model_bench: done, LOCK %0d, LOL %0d, %0d metastable decisions", lock, lol,
                 analog.detector.metastable_count);
        $finish;
    end

endmodule
