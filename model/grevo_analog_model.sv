// Analog blocks of Grevo as real-number models
`timescale 1ns / 1fs

module grevo_analog_model #(
    parameter int CORNER = 0,
    parameter int SEED = 1,
    // Clock to output of the controller's cells and level shifters
    parameter real LOGIC_DELAY_NS = 0.1
) (
    input  logic       ref_clk,
    input  logic [9:0] code,
    input  logic [2:0] band,
    input  logic [1:0] ratio,
    input  logic       hold,
    input  logic       inj_en,
    input  logic       div_rst,
    input  real        supply_delta_v,
    output logic       early,
    output logic [1:0] win,
    output logic       tc,
    output logic       ring,
    output logic       sel
);

    logic [9:0] code_late;
    logic [2:0] band_late;
    logic [1:0] ratio_late;
    logic       hold_late;
    logic       inj_en_late;
    logic       div_rst_late;

    logic [9:0] held_code;
    logic [2:0] held_band;
    logic       data;
    logic       window;
    real        current_ma;
    real        frequency_ghz;
    real        supply_shift_ps;
    real        error_ps;
    int         metastable_count;

    assign #(LOGIC_DELAY_NS) code_late    = code;
    assign #(LOGIC_DELAY_NS) band_late    = band;
    assign #(LOGIC_DELAY_NS) ratio_late   = ratio;
    assign #(LOGIC_DELAY_NS) hold_late    = hold;
    assign #(LOGIC_DELAY_NS) inj_en_late  = inj_en;
    assign #(LOGIC_DELAY_NS) div_rst_late = div_rst;

    grevo_dac_model #(.CORNER(CORNER)) dac (
        .ref_clk    (ref_clk),
        .code       (code_late),
        .band       (band_late),
        .held_code  (held_code),
        .held_band  (held_band),
        .current_ma (current_ma)
    );

    grevo_ring_model #(.CORNER(CORNER)) oscillator (
        .ref_clk        (ref_clk),
        .sel            (sel),
        .band           (held_band),
        .current_ma     (current_ma),
        .supply_delta_v (supply_delta_v),
        .ring           (ring),
        .data           (data),
        .frequency_ghz  (frequency_ghz),
        .supply_shift_ps (supply_shift_ps)
    );

    grevo_divider_model divider (
        .ref_clk (ref_clk),
        .ring    (ring),
        .ratio   (ratio_late),
        .hold    (hold_late),
        .inj_en  (inj_en_late),
        .div_rst (div_rst_late),
        .tc      (tc),
        .sel     (sel),
        .win     (win),
        .window  (window)
    );

    grevo_detector_model #(.CORNER(CORNER), .SEED(SEED)) detector (
        .ref_clk          (ref_clk),
        .data             (data),
        .early            (early),
        .error_ps         (error_ps),
        .metastable_count (metastable_count)
    );

endmodule
