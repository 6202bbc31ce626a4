// Bang-bang detector model
`timescale 1ns / 1fs

module grevo_detector_model #(
    parameter int CORNER = 0,
    parameter int SEED = 1,
    parameter real DECISION_NS = 1.0
) (
    input  logic ref_clk,
    input  logic data,
    output logic early,
    output real  error_ps,
    output int   metastable_count
);

    import grevo_model_parameters::*;

    // Recent transitions of the stage 4 tap, newest first
    // The decision is made DECISION_NS after the REF edge, by when a 5 GHz ring has moved on
    // by several cycles, so the history reaches back past the edge.
    localparam int HISTORY = 16;

    real rise_ns[HISTORY];
    real fall_ns[HISTORY];
    int  seed = SEED;
    // Optional random error at the detector (+detector_noise_ps), none by default
    real noise_ps = 0.0;
    int  noise_seed = SEED + 7;

    initial begin
        for (int i = 0; i < HISTORY; i++) begin
            rise_ns[i] = -1.0e9;
            fall_ns[i] = -1.0e9;
        end
        metastable_count = 0;
        void'($value$plusargs("detector_noise_ps=%f", noise_ps));
        error_ps = 0.0;
        early = 1'b0;
    end

    always @(posedge data) begin
        for (int i = HISTORY - 1; i > 0; i--) rise_ns[i] = rise_ns[i - 1];
        rise_ns[0] = $realtime;
    end

    always @(negedge data) begin
        for (int i = HISTORY - 1; i > 0; i--) fall_ns[i] = fall_ns[i - 1];
        fall_ns[0] = $realtime;
    end

    // Level of the tap at an earlier instant
    function automatic logic level_at(input real t);
        real last_rise;
        real last_fall;
        last_rise = -1.0e9;
        last_fall = -1.0e9;
        for (int i = HISTORY - 1; i >= 0; i--) begin
            if (rise_ns[i] <= t) last_rise = rise_ns[i];
            if (fall_ns[i] <= t) last_fall = fall_ns[i];
        end
        return last_rise > last_fall;
    endfunction

    // Transition time nearest an instant, less the instant
    function automatic real nearest_ns(input real t, input logic rising_only);
        real best;
        best = 1.0e9;
        for (int i = 0; i < HISTORY; i++) begin
            if ((rise_ns[i] - t) ** 2 < best ** 2) best = rise_ns[i] - t;
            if (!rising_only && (fall_ns[i] - t) ** 2 < best ** 2) best = fall_ns[i] - t;
        end
        return best;
    endfunction

    // Decide each REF edge
    // EARLY is the tap's level at the REF edge plus the offset, so a ring edge ahead of that
    // instant reads high. Inside the dead zone the latch resolves at random, from a fixed seed.
    always @(posedge ref_clk) begin
        real  edge_ns;
        real  sample_ns;
        real  nearest;
        logic decision;

        edge_ns = $realtime;
        sample_ns = edge_ns + offset_ps(CORNER) * 1e-3;
        if (noise_ps > 0.0)
            sample_ns = sample_ns + $dist_normal(noise_seed, 0, 1000) * 1e-3 * noise_ps * 1e-3;
        #(DECISION_NS);

        decision = level_at(sample_ns);
        nearest = nearest_ns(sample_ns, 1'b0);
        if (nearest * 1e3 < dead_zone_ps(CORNER) / 2.0 && nearest * 1e3 > -dead_zone_ps(CORNER) / 2.0) begin
            decision = $random(seed) & 1;
            metastable_count++;
        end

        // Error of the tap's rising edge nearest the REF edge
        error_ps = nearest_ns(edge_ns, 1'b1) * 1e3;
        early = decision;

        if ((^early) === 1'bx)
            $error("grevo_detector_model: unknown EARLY");
    end

endmodule
