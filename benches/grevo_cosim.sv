// Controller ports for ngspice d_cosim
`timescale 1ps / 1ps

// The ivlng shim maps the first node of a d_cosim port list to the left index of the vector, so
// ascending ranges keep the bits in the order of the SPICE netlist.
module grevo_cosim (
    input  logic [0:27] din,
    output logic [0:27] dout
);

    logic [0:27] inputs;
    logic [9:0] preset_code;
    logic [2:0] preset_band;
    logic [5:0] preset_fraction;
    logic [2:0] preset_gear;
    logic [5:0] fraction;
    logic [9:0] code;
    logic [2:0] band;
    logic [1:0] ratio;
    logic [2:0] gear;
    logic       hold;
    logic       inj_en;
    logic       div_rst;
    logic       tracking;
    logic       lock;

    // Read an unknown input as low
    // An adc_bridge drives X while its input is between in_low and in_high, and 0 to X to 1
    // would clock the controller twice.
    for (genvar i = 0; i < 28; i++) begin : g_input
        assign inputs[i] = (din[i] === 1'b1);
    end

    grevo_controller controller (
        .clk             (inputs[0]),
        .rst_n           (inputs[1]),
        .en              (inputs[2]),
        .early           (inputs[3]),
        .win             ({inputs[5], inputs[4]}),
        .preset_code     (preset_code),
        .preset_band     (preset_band),
        .preset_fraction (preset_fraction),
        .preset_gear     (preset_gear),
        .code            (code),
        .fraction        (fraction),
        .band            (band),
        .ratio           (ratio),
        .hold            (hold),
        .inj_en          (inj_en),
        .div_rst         (div_rst),
        .gear            (gear),
        .tracking        (tracking),
        .lock            (lock)
    );

    // Map the buses in netlist order
    for (genvar i = 0; i < 10; i++) begin : g_code
        assign preset_code[i] = inputs[6 + i];
        assign dout[i]        = code[i];
    end

    for (genvar i = 0; i < 3; i++) begin : g_band
        assign preset_band[i] = inputs[16 + i];
        assign dout[10 + i]   = band[i];
        assign dout[18 + i]   = gear[i];
    end

    for (genvar i = 0; i < 6; i++) begin : g_fraction
        assign preset_fraction[i] = inputs[19 + i];
        assign dout[21 + i]       = fraction[i];
    end

    for (genvar i = 0; i < 3; i++) begin : g_gear
        assign preset_gear[i] = inputs[25 + i];
    end

    assign dout[13] = ratio[0];
    assign dout[14] = ratio[1];
    assign dout[15] = hold;
    assign dout[16] = inj_en;
    assign dout[17] = div_rst;
    assign dout[27] = lock;

endmodule
