// Tracking integrator with gears

module grevo_track (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       load,
    input  logic [9:0] load_code,
    input  logic [5:0] load_fraction,
    input  logic [2:0] load_gear,
    input  logic       early,
    input  logic [1:0] win,
    input  logic [4:0] run_length,
    output logic [9:0] code,
    output logic [5:0] fraction,
    output logic [2:0] gear
);

    localparam logic [2:0] GEAR_COARSE = 3'd0;
    localparam logic [2:0] GEAR_FINAL  = 3'd6;
    localparam logic [2:0] COARSE_MIN  = 3'd7;
    localparam logic [2:0] FINE_LAST   = 3'd3;
    localparam logic [1:0] REVERSALS   = 2'd2;

    logic [15:0] accumulator;
    logic [2:0]  periods;
    logic        last_up;
    logic        moved;
    logic [1:0]  reversals;
    logic [4:0]  run;
    logic        held;

    logic        step_up;
    logic        step_down;
    logic [15:0] step;
    logic [16:0] sum_up;
    logic        turning;
    logic [1:0]  reversals_next;
    logic [4:0]  run_next;
    logic        climb;
    logic        holding;
    logic        gear_done;

    // Decode direction
    // EARLY and WIN settle within 1 ns of the previous REF edge, so the accumulator takes them
    // directly on the next edge without a synchroniser, which keeps the loop latency at one period.
    always_comb begin
        step_up   = 1'b0;
        step_down = 1'b0;
        case (win)
            2'b11: begin
                step_up   = !early;
                step_down = early;
            end
            2'b01:   step_up   = 1'b1;
            2'b10:   step_down = 1'b1;
            default: ;
        endcase
    end

    assign step    = 16'd64 >> gear;
    assign sum_up  = {1'b0, accumulator} + {1'b0, step};
    assign turning = moved && ((step_up && !last_up) || (step_down && last_up));

    // Count reversals and the run of equal decisions
    // A period without a step (WIN 00) neither extends nor breaks the run.
    assign reversals_next = (turning && reversals != REVERSALS) ? reversals + 2'd1 : reversals;

    always_comb begin
        if (turning)
            run_next = 5'd1;
        else if ((step_up || step_down) && run != 5'd31)
            run_next = run + 5'd1;
        else
            run_next = run;
    end

    // Climb one gear after a run
    // A run_length of zero turns climbing off.
    assign climb = (step_up || step_down) && gear != GEAR_COARSE && run_length != 5'd0
                 && run_next >= run_length;

    // Hold a climbed gear until the decisions reverse
    assign holding = held && !turning;

    // Leave the coarse gear only after 8 periods and two reversals
    assign gear_done = (gear == GEAR_COARSE)
                     ? (periods == COARSE_MIN) && (reversals_next == REVERSALS)
                     : (periods == FINE_LAST);

    // Integrate and shift gears
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            accumulator <= {10'd512, 6'd0};
            gear        <= GEAR_COARSE;
            periods     <= 3'd0;
            last_up     <= 1'b0;
            moved       <= 1'b0;
            reversals   <= 2'd0;
            run         <= 5'd0;
            held        <= 1'b0;
        end else if (load) begin
            accumulator <= {load_code, load_fraction};
            gear        <= (load_gear > GEAR_FINAL) ? GEAR_FINAL : load_gear;
            periods     <= 3'd0;
            last_up     <= 1'b0;
            moved       <= 1'b0;
            reversals   <= 2'd0;
            run         <= 5'd0;
            held        <= 1'b0;
        end else if (en) begin
            if (step_up)
                accumulator <= sum_up[16] ? 16'hffff : sum_up[15:0];
            else if (step_down)
                accumulator <= (accumulator < step) ? 16'd0 : accumulator - step;

            if (step_up || step_down) begin
                last_up <= step_up;
                moved   <= 1'b1;
            end
            reversals <= reversals_next;

            if (climb) begin
                gear    <= gear - 3'd1;
                periods <= 3'd0;
                run     <= 5'd0;
                held    <= 1'b1;
            end else begin
                run  <= run_next;
                held <= holding;
                if (gear == GEAR_FINAL || holding) begin
                    periods <= 3'd0;
                end else if (gear_done) begin
                    gear    <= gear + 3'd1;
                    periods <= 3'd0;
                end else if (!(gear == GEAR_COARSE && periods == COARSE_MIN)) begin
                    periods <= periods + 3'd1;
                end
            end
        end
    end

    assign code     = accumulator[15:6];
    assign fraction = accumulator[5:0];

endmodule
