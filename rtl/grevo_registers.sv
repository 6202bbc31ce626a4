// Register block

module grevo_registers (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [3:0]  addr,
    input  logic [15:0] wdata,
    input  logic        we,
    output logic [15:0] rdata,

    output logic [1:0]  ratio_setting,
    output logic        use_stored,
    output logic        use_preset,
    output logic        restart,
    output logic [4:0]  run_length,
    output logic [9:0]  preset_code,
    output logic [2:0]  preset_band,
    output logic [5:0]  preset_fraction,
    output logic [2:0]  preset_gear,

    input  logic        lock,
    input  logic        ref_lost,
    input  logic        lol_set,
    input  logic        fail_set,
    input  logic [3:0]  state,
    input  logic [9:0]  code,
    input  logic [2:0]  band,
    input  logic [5:0]  fraction,
    input  logic [2:0]  gear,
    output logic        lol,
    output logic        fail,

    input  logic        stored_write,
    input  logic [1:0]  stored_ratio,
    input  logic [9:0]  stored_code_in,
    input  logic [2:0]  stored_band_in,
    output logic        stored_valid,
    output logic [9:0]  stored_code,
    output logic [2:0]  stored_band
);

    localparam logic [3:0] CONTROL         = 4'h0;
    localparam logic [3:0] RUN_LENGTH      = 4'h1;
    localparam logic [3:0] PRESET_CODE     = 4'h2;
    localparam logic [3:0] PRESET_FRACTION = 4'h3;
    localparam logic [3:0] STATUS          = 4'h4;
    localparam logic [3:0] CODE            = 4'h5;
    localparam logic [3:0] FRACTION        = 4'h6;
    localparam logic [3:0] CALIBRATION     = 4'h8;

    logic [9:0] calibration_code[3];
    logic [2:0] calibration_band[3];
    logic [2:0] calibration_valid;

    logic       calibration_addressed;
    logic [1:0] slot;

    assign calibration_addressed = addr >= CALIBRATION && addr <= CALIBRATION + 4'd2;
    assign slot                  = addr[1:0];

    // Control and presets
    // A ratio of 11 is written as 10, because the divider has no fourth ratio.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ratio_setting   <= 2'b10;
            use_stored      <= 1'b0;
            use_preset      <= 1'b0;
            restart         <= 1'b0;
            run_length      <= 5'd16;
            preset_code     <= 10'd512;
            preset_band     <= 3'd4;
            preset_fraction <= 6'd0;
            preset_gear     <= 3'd0;
        end else begin
            restart <= we && addr == CONTROL && wdata[4];
            if (we) begin
                case (addr)
                    CONTROL: begin
                        ratio_setting <= (wdata[1:0] == 2'b11) ? 2'b10 : wdata[1:0];
                        use_stored    <= wdata[2];
                        use_preset    <= wdata[3];
                    end
                    RUN_LENGTH: run_length <= wdata[4:0];
                    PRESET_CODE: begin
                        preset_code <= wdata[9:0];
                        preset_band <= wdata[12:10];
                    end
                    PRESET_FRACTION: begin
                        preset_fraction <= wdata[5:0];
                        preset_gear     <= wdata[10:8];
                    end
                    default: ;
                endcase
            end
        end
    end

    // Sticky status, cleared by writing ones
    // A set on the same edge wins over the clear.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            lol  <= 1'b0;
            fail <= 1'b0;
        end else begin
            lol  <= lol_set || (lol && !(we && addr == STATUS && wdata[1]));
            fail <= fail_set || (fail && !(we && addr == STATUS && wdata[3]));
        end
    end

    // Calibration results per ratio
    // The sequencer's write wins over a bus write to the same slot on the same edge.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            calibration_valid <= 3'b000;
            for (int i = 0; i < 3; i++) begin
                calibration_code[i] <= 10'd0;
                calibration_band[i] <= 3'd0;
            end
        end else begin
            for (int i = 0; i < 3; i++) begin
                if (stored_write && stored_ratio == 2'(i)) begin
                    calibration_code[i]  <= stored_code_in;
                    calibration_band[i]  <= stored_band_in;
                    calibration_valid[i] <= 1'b1;
                end else if (we && calibration_addressed && slot == 2'(i)) begin
                    calibration_code[i]  <= wdata[9:0];
                    calibration_band[i]  <= wdata[12:10];
                    calibration_valid[i] <= wdata[15];
                end
            end
        end
    end

    // Select the result for the ratio set
    assign stored_valid = calibration_valid[ratio_setting];
    assign stored_code  = calibration_code[ratio_setting];
    assign stored_band  = calibration_band[ratio_setting];

    // Read
    always_comb begin
        rdata = 16'h0000;
        case (addr)
            CONTROL:         rdata = {12'h000, use_preset, use_stored, ratio_setting};
            RUN_LENGTH:      rdata = {11'h000, run_length};
            PRESET_CODE:     rdata = {3'b000, preset_band, preset_code};
            PRESET_FRACTION: rdata = {5'h00, preset_gear, 2'b00, preset_fraction};
            STATUS:          rdata = {5'h00, gear, state, fail, ref_lost, lol, lock};
            CODE:            rdata = {3'b000, band, code};
            FRACTION:        rdata = {10'h000, fraction};
            default: begin
                if (calibration_addressed)
                    rdata = {calibration_valid[slot], 2'b00, calibration_band[slot],
                             calibration_code[slot]};
            end
        endcase
    end

endmodule
