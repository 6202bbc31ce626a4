// Tracking integrator with gears

module grevo_track (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       load,
    input  logic [9:0] load_code,
    input  logic       early,
    input  logic [1:0] win,
    output logic [9:0] code,
    output logic [2:0] gear
);

    localparam logic [2:0] GEAR_COARSE = 3'd0;
    localparam logic [2:0] GEAR_FINAL  = 3'd6;
    localparam logic [2:0] COARSE_MIN  = 3'd7;
    localparam logic [2:0] FINE_LAST   = 3'd3;

    logic [15:0] accumulator;
    logic [2:0]  periods;
    logic        last_up;
    logic        moved;
    logic        reversed;

    logic        step_up;
    logic        step_down;
    logic [15:0] step;
    logic [16:0] sum_up;
    logic        turning;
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

    // Leave the coarse gear only after the code has crossed the lock point
    assign gear_done = (gear == GEAR_COARSE)
                     ? (periods == COARSE_MIN) && (reversed || turning)
                     : (periods == FINE_LAST);

    // Integrate and shift gears
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            accumulator <= {10'd512, 6'd0};
            gear        <= GEAR_COARSE;
            periods     <= 3'd0;
            last_up     <= 1'b0;
            moved       <= 1'b0;
            reversed    <= 1'b0;
        end else if (load) begin
            accumulator <= {load_code, 6'd0};
            gear        <= GEAR_COARSE;
            periods     <= 3'd0;
            last_up     <= 1'b0;
            moved       <= 1'b0;
            reversed    <= 1'b0;
        end else if (en) begin
            if (step_up)
                accumulator <= sum_up[16] ? 16'hffff : sum_up[15:0];
            else if (step_down)
                accumulator <= (accumulator < step) ? 16'd0 : accumulator - step;

            if (step_up || step_down) begin
                last_up <= step_up;
                moved   <= 1'b1;
            end
            if (turning)
                reversed <= 1'b1;

            if (gear == GEAR_FINAL) begin
                periods <= 3'd0;
            end else if (gear_done) begin
                gear    <= gear + 3'd1;
                periods <= 3'd0;
            end else if (!(gear == GEAR_COARSE && periods == COARSE_MIN)) begin
                periods <= periods + 3'd1;
            end
        end
    end

    assign code = accumulator[15:6];

endmodule
