// Grevo controller, tracking run

module grevo_controller #(
    parameter logic [1:0] RATIO      = 2'b10,
    parameter logic [4:0] RUN_LENGTH = 5'd16
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       early,
    input  logic [1:0] win,
    input  logic [9:0] preset_code,
    input  logic [2:0] preset_band,
    input  logic [5:0] preset_fraction,
    input  logic [2:0] preset_gear,
    output logic [9:0] code,
    output logic [5:0] fraction,
    output logic [2:0] band,
    output logic [1:0] ratio,
    output logic       hold,
    output logic       inj_en,
    output logic       div_rst,
    output logic [2:0] gear,
    output logic       tracking,
    output logic       lock
);

    typedef enum logic [1:0] {
        IDLE,
        ALIGN,
        SETTLE,
        TRACK
    } state_t;

    state_t state;
    logic   settle_count;
    logic   start;

    assign start = (state == IDLE) && en;
    assign ratio = RATIO;

    // Sequence the alignment
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= IDLE;
            settle_count <= 1'b0;
            band         <= 3'd4;
            hold         <= 1'b0;
            div_rst      <= 1'b0;
            inj_en       <= 1'b0;
            tracking     <= 1'b0;
        end else if (!en) begin
            state        <= IDLE;
            settle_count <= 1'b0;
            band         <= preset_band;
            hold         <= 1'b0;
            div_rst      <= 1'b0;
            inj_en       <= 1'b0;
            tracking     <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    band    <= preset_band;
                    hold    <= 1'b1;
                    div_rst <= 1'b1;
                    state   <= ALIGN;
                end

                // Release the dividers with the ring still stopped
                ALIGN: begin
                    hold    <= 1'b0;
                    div_rst <= 1'b0;
                    inj_en  <= 1'b1;
                    state   <= SETTLE;
                end

                // Skip the detector results of the two edges around the restart,
                // because the ring was stopped when they were taken.
                SETTLE: begin
                    settle_count <= 1'b1;
                    if (settle_count) begin
                        tracking <= 1'b1;
                        state    <= TRACK;
                    end
                end

                TRACK: ;
            endcase
        end
    end

    // Track the reference
    grevo_track track (
        .clk           (clk),
        .rst_n         (rst_n),
        .en            (tracking && en),
        .load          (start || !en),
        .load_code     (preset_code),
        .load_fraction (preset_fraction),
        .load_gear     (preset_gear),
        .early         (early),
        .win           (win),
        .run_length    (RUN_LENGTH),
        .code          (code),
        .fraction      (fraction),
        .gear          (gear)
    );

    // Raise LOCK by the product's rule
    grevo_lock lock_detector (
        .clk        (clk),
        .rst_n      (rst_n),
        .active     (tracking && en),
        .keep       (1'b0),
        .final_gear (gear == 3'd6),
        .lose       (1'b0),
        .early      (early),
        .win        (win),
        .lock       (lock)
    );

endmodule
