// Start-up sequencer

module grevo_sequencer #(
    parameter int BIAS_PERIODS = 100
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       restart,
    input  logic       ref_down,
    input  logic       skipped,
    input  logic       locked,

    input  logic [1:0] ratio_setting,
    input  logic       use_preset,
    input  logic       use_stored,
    input  logic       stored_valid,
    input  logic [9:0] stored_code,
    input  logic [2:0] stored_band,
    input  logic [9:0] preset_code,
    input  logic [2:0] preset_band,
    input  logic [5:0] preset_fraction,
    input  logic [2:0] preset_gear,

    input  logic [1:0] win,
    input  logic [9:0] code,
    input  logic [5:0] fraction,

    input  logic       search_done,
    input  logic       search_failed,
    input  logic [9:0] search_code,
    input  logic [2:0] search_band,
    output logic       search_start,
    output logic       search_abort,
    output logic       searching,

    output logic [3:0] state_code,
    output logic [1:0] ratio,
    output logic [2:0] band,
    output logic       hold,
    output logic       div_rst,
    output logic       inj_en,
    output logic       tracking,
    output logic       load,
    output logic [9:0] load_code,
    output logic [5:0] load_fraction,
    output logic [2:0] load_gear,
    output logic       lose,
    output logic       slipping,
    output logic       lol_set,
    output logic       fail_set,
    output logic       found
);

    localparam int         BIAS_WIDTH  = $clog2(BIAS_PERIODS + 1);
    localparam logic [2:0] GEAR_COARSE = 3'd0;
    localparam logic [9:0] CODE_TOP    = 10'd1023;

    typedef enum logic [3:0] {
        IDLE   = 4'd0,
        BIAS   = 4'd1,
        SEARCH = 4'd2,
        ALIGN  = 4'd3,
        SETTLE = 4'd4,
        TRACK  = 4'd5,
        LOST   = 4'd6,
        FAIL   = 4'd7
    } state_t;

    state_t                state;
    state_t                next;
    logic [BIAS_WIDTH-1:0] bias_count;
    logic                  settle_count;
    logic                  resume;
    logic                  regear;
    logic                  slip;

    logic                  begin_run;
    logic                  align;
    logic [2:0]            next_band;
    logic                  rail;
    logic                  window_left;
    logic                  aligned_steps;

    assign rail          = code == 10'd0 || code == CODE_TOP;
    assign window_left   = win != 2'b11;
    assign aligned_steps = state == ALIGN || state == SETTLE || state == TRACK;

    assign state_code = state;
    assign searching  = state == SEARCH;
    assign tracking   = state == TRACK;
    assign lol_set    = lose || (ref_down && state != IDLE);

    // Choose the next step
    always_comb begin
        next          = state;
        next_band     = band;
        begin_run     = 1'b0;
        align         = 1'b0;
        search_start  = 1'b0;
        search_abort  = 1'b0;
        load          = 1'b0;
        load_code     = code;
        load_fraction = fraction;
        load_gear     = GEAR_COARSE;
        lose          = 1'b0;
        slip          = 1'b0;
        fail_set      = 1'b0;
        found         = 1'b0;

        if (!en) begin
            next          = IDLE;
            next_band     = preset_band;
            search_abort  = 1'b1;
            load          = 1'b1;
            load_code     = preset_code;
            load_fraction = preset_fraction;
            load_gear     = preset_gear;

        // Stop every step while REF is missing
        end else if (ref_down && (state == SEARCH || aligned_steps || state == LOST)) begin
            next         = LOST;
            search_abort = 1'b1;

        end else if (restart && state != IDLE && state != BIAS) begin
            begin_run    = 1'b1;
            search_abort = 1'b1;

        end else begin
            case (state)
                IDLE: next = BIAS;

                // Wait for the bias to settle
                BIAS: begin_run = bias_count == BIAS_WIDTH'(BIAS_PERIODS - 1);

                SEARCH: begin
                    if (search_done || search_failed) begin
                        load          = 1'b1;
                        load_code     = search_code;
                        load_fraction = 6'd0;
                        next_band     = search_band;
                    end
                    if (search_done) begin
                        align = 1'b1;
                        found = 1'b1;
                    end else if (search_failed) begin
                        next     = FAIL;
                        fail_set = 1'b1;
                    end
                end

                // Return to the coarse gear from the code reached
                ALIGN: begin
                    next = SETTLE;
                    load = regear;
                end

                // Skip the detector results of the two edges around the release
                SETTLE: if (settle_count) next = TRACK;

                // Search again at a rail, realign when WIN leaves the window
                // Each missing REF edge stalls the ring for the one-shot's 1 ns. After a gap
                // that the monitor does not count as a lost reference, the realignment keeps
                // LOCK and the gear.
                TRACK: begin
                    if (rail) begin
                        lose         = 1'b1;
                        next         = SEARCH;
                        search_start = 1'b1;
                    end else if (window_left && skipped && locked) begin
                        slip  = 1'b1;
                        align = 1'b1;
                    end else if (window_left) begin
                        lose  = 1'b1;
                        align = 1'b1;
                    end
                end

                // Resume tracking from the held code, or start the run again
                LOST: begin
                    if (resume) begin
                        align = 1'b1;
                    end else begin
                        begin_run = 1'b1;
                    end
                end

                FAIL: ;

                default: next = IDLE;
            endcase
        end

        // Start from the preset, a stored result or a search
        if (begin_run) begin
            if (use_preset) begin
                align         = 1'b1;
                load          = 1'b1;
                load_code     = preset_code;
                load_fraction = preset_fraction;
                load_gear     = preset_gear;
                next_band     = preset_band;
            end else if (use_stored && stored_valid) begin
                align         = 1'b1;
                load          = 1'b1;
                load_code     = stored_code;
                load_fraction = 6'd0;
                next_band     = stored_band;
            end else begin
                next         = SEARCH;
                search_start = 1'b1;
            end
        end

        if (align)
            next = ALIGN;
    end

    // Register the state and the analog controls
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= IDLE;
            bias_count   <= '0;
            settle_count <= 1'b0;
            resume       <= 1'b0;
            regear       <= 1'b0;
            slipping     <= 1'b0;
            ratio        <= 2'b10;
            band         <= 3'd4;
            hold         <= 1'b0;
            div_rst      <= 1'b0;
            inj_en       <= 1'b0;
        end else begin
            state        <= next;
            band         <= next_band;
            bias_count   <= (state == BIAS) ? bias_count + 1'b1 : '0;
            settle_count <= state == SETTLE;
            regear       <= align && !load && !slip;
            slipping     <= (slip || slipping) && (next == ALIGN || next == SETTLE);
            hold         <= align;
            div_rst      <= align;
            inj_en       <= next == SETTLE || next == TRACK;
            if (next == LOST && state != LOST)
                resume <= aligned_steps;
            if (state == IDLE || begin_run)
                ratio <= ratio_setting;
        end
    end

endmodule
