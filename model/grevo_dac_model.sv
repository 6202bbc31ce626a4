// Tail DAC model
`timescale 1ns / 1fs

module grevo_dac_model #(
    parameter int CORNER = 0
) (
    input  logic       ref_clk,
    input  logic [9:0] code,
    input  logic [2:0] band,
    output logic [9:0] held_code,
    output logic [2:0] held_band,
    output real        current_ma
);

    import grevo_model_parameters::*;

    // I = I_mid (DAC_OFFSET + code) / (DAC_OFFSET + MID_CODE)
    function automatic real tail_current(input logic [9:0] value);
        return tail_ma(CORNER) * (DAC_OFFSET + value) / (DAC_OFFSET + MID_CODE);
    endfunction

    // Loop delay of the logic bench's cases, in REF periods from the edge whose decision moved
    // the code to the step of the current. Zero keeps the cell's latch on REF.
    real delay_periods = 0.0;
    real ref_period_ns = 10.0;
    // CODE reaches the model one REF period and the logic's delay after the deciding edge
    real logic_ns = 0.1;

    logic [9:0] delayed_code;
    logic [2:0] delayed_band;

    // Pass CODE and BAND while REF is low
    always @(ref_clk or code or band) begin
        if (delay_periods == 0.0 && ref_clk === 1'b0)
            take(code, band);
    end

    // Or pass them after the loop delay
    always @(code or band) begin
        real wait_ns;
        wait_ns = (delay_periods - 1.0) * ref_period_ns - logic_ns;
        if (wait_ns < 0.0)
            wait_ns = 0.0;
        if (delay_periods > 0.0) begin
            delayed_code <= #(wait_ns) code;
            delayed_band <= #(wait_ns) band;
        end
    end

    always @(delayed_code or delayed_band) begin
        if (delay_periods > 0.0)
            take(delayed_code, delayed_band);
    end

    task automatic take(input logic [9:0] value, input logic [2:0] which);
        if ($realtime > 0.0 && (^{value, which}) === 1'bx)
            $error("grevo_dac_model: unknown CODE %b or BAND %b latched", value, which);
        held_code  = value;
        held_band  = which;
        current_ma = tail_current(value);
    endtask

    // Check the current against the code range
    always @(current_ma) begin
        if (current_ma < tail_current(10'd0) * 0.999999 || current_ma > tail_current(10'd1023) * 1.000001)
            $error("grevo_dac_model: current %.4f mA outside the code range", current_ma);
    end

endmodule
