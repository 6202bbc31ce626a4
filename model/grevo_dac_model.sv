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

    // Pass CODE and BAND while REF is low
    always @(ref_clk or code or band) begin
        if (ref_clk === 1'b0) begin
            if ($realtime > 0.0 && (^{code, band}) === 1'bx)
                $error("grevo_dac_model: unknown CODE %b or BAND %b latched", code, band);
            held_code  = code;
            held_band  = band;
            current_ma = tail_current(code);
        end
    end

    // Check the current against the code range
    always @(current_ma) begin
        if (current_ma < tail_current(10'd0) * 0.999999 || current_ma > tail_current(10'd1023) * 1.000001)
            $error("grevo_dac_model: current %.4f mA outside the code range", current_ma);
    end

endmodule
