// Ring oscillator model
`timescale 1ns / 1fs

module grevo_ring_model #(
    parameter int CORNER = 0
) (
    input  logic       ref_clk,
    input  logic       sel,
    input  logic [2:0] band,
    input  real        current_ma,
    input  real        supply_delta_v,
    output logic       ring,
    output logic       data,
    output real        frequency_ghz,
    output real        supply_shift_ps
);

    import grevo_model_parameters::*;

    // Below this share of the mid-code current the ring is taken as stopped
    localparam real START_SHARE = 0.1;
    // Longest half period scheduled while the bias is still rising
    localparam real IDLE_HALF_NS = 1.0;

    real target_ma = 0.0;
    real replica_ma = 0.0;
    real updated_ns = 0.0;

    // f = F_band (I_replica / I_mid)^alpha (1 + Kvdd dV)
    function automatic real ring_ghz(input logic [2:0] b, input real milliamp, input real delta_v);
        return band_ghz(CORNER, b) * (milliamp / tail_ma(CORNER)) ** alpha(CORNER)
               * (1.0 + kvdd_per_v(CORNER) * delta_v);
    endfunction

    function automatic real current_at(input logic [9:0] value);
        return tail_ma(CORNER) * (DAC_OFFSET + value) / (DAC_OFFSET + MID_CODE);
    endfunction

    // Advance the replica's first-order pole to now
    task automatic advance_replica();
        real now;
        now = $realtime;
        replica_ma = replica_ma + (target_ma - replica_ma) * (1.0 - $exp(-(now - updated_ns) / tau_step_ns(CORNER)));
        updated_ns = now;
    endtask

    always @(current_ma) begin
        advance_replica();
        target_ma = current_ma;
    end

    // Shift of the next ring edge by the supply, against the same ring on a still rail
    // An injected edge comes from REF and carries no shift.
    real shift_ns = 0.0;

    // Delay line of four stages, half a period from stage 1 to the crossed stage 4 tap
    // The nonblocking delay is a transport delay, so an injected edge can follow a ring edge
    // closely without either being lost.
    always @(ring) begin
        real half_ns;
        advance_replica();
        if (sel === 1'b1)
            shift_ns = 0.0;
        supply_shift_ps = shift_ns * 1e3;
        half_ns = IDLE_HALF_NS;
        if (replica_ma >= START_SHARE * tail_ma(CORNER)) begin
            frequency_ghz = ring_ghz(band, replica_ma, supply_delta_v);
            half_ns = 0.5 / frequency_ghz;
            shift_ns = shift_ns + half_ns - 0.5 / ring_ghz(band, replica_ma, 0.0);
        end
        data <= #(half_ns) ~ring;
    end

    // Stage 1 follows REF while SEL is high
    always @(sel or ref_clk or data) begin
        if (sel === 1'b1)
            ring = ref_clk;
        else
            ring = data;
    end

    // Start with the ring input high so that the first stage edge sets it going
    initial begin
        ring = 1'b0;
        data = 1'b1;
        frequency_ghz = 0.0;
        supply_shift_ps = 0.0;
    end

    // Check the frequency against the fitted range once the replica has settled
    real fastest_ghz;
    real slowest_ghz;
    real margin;

    initial begin
        fastest_ghz = ring_ghz(3'd0, current_at(10'd1023), 0.0);
        slowest_ghz = ring_ghz(3'd7, current_at(10'd0), 0.0);
        // Allow the ripple of a 50 mV rail through Kvdd
        margin = 0.05 * kvdd_per_v(CORNER) + 1e-6;
    end

    always @(posedge ring) begin
        if ($realtime > 0.0 && (^{ring, data}) === 1'bx)
            $error("grevo_ring_model: unknown ring output");
        if (replica_ma > 0.999 * target_ma && replica_ma < 1.001 * target_ma
            && (frequency_ghz > fastest_ghz * (1.0 + margin) || frequency_ghz < slowest_ghz * (1.0 - margin)))
            $error("grevo_ring_model: %.4f GHz outside the fitted range %.4f to %.4f GHz", frequency_ghz,
                   slowest_ghz, fastest_ghz);
    end

endmodule
