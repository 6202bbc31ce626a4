// Divider and retimer model
`timescale 1ns / 1fs

module grevo_divider_model #(
    // HOLD keeps SEL high with REF low for at most this long
    parameter real HOLD_LIMIT_NS = 20.0,
    // The one-shot ends a SEL pulse that is still high this long after it opened
    parameter real ONE_SHOT_NS = 1.0,
    parameter real DECISION_NS = 1.0
) (
    input  logic       ref_clk,
    input  logic       ring,
    input  logic [1:0] ratio,
    input  logic       hold,
    input  logic       inj_en,
    input  logic       div_rst,
    output logic       tc,
    output logic       sel,
    output logic [1:0] win,
    output logic       window
);

    // TC is high for one divide-by-4 period and falls one ring cycle before cycle N
    localparam int TC_CYCLES = 4;

    int   count = 0;
    real  rise_ns = 0.0;
    logic hold_sel = 1'b0;
    int   hold_token = 0;
    // The retimer drops the dividers' clear once the hold time limit has fired, until REF
    // rises or HOLD falls, so that TC runs on a ring freed from a hold without REF.
    logic limit_fired = 1'b0;
    logic clear;

    assign clear = div_rst === 1'b1 && !limit_fired;

    function automatic int ratio_n();
        case (ratio)
            2'b00:   return 24;
            2'b01:   return 28;
            default: return 32;
        endcase
    endfunction

    // Count ring cycles from the release, cycle N being the replaced one
    always @(posedge ring) begin
        if (clear !== 1'b0) begin
            count = 0;
        end else begin
            count = (count >= ratio_n() - 1) ? 0 : count + 1;
        end
        rise_ns = $realtime;
        tc = clear === 1'b0 && count >= ratio_n() - 1 - TC_CYCLES && count < ratio_n() - 1;
    end

    always @(posedge clear) begin
        count = 0;
        tc = 1'b0;
    end

    // Open SEL for half a ring period centred on the edge of cycle N
    always @(negedge ring) begin
        real half_ns;
        half_ns = $realtime - rise_ns;
        if (clear === 1'b0 && count == ratio_n() - 1)
            fork
                open_window(half_ns);
            join_none
    end

    // Close it after the replaced edge, or by the one-shot
    // A missing REF edge leaves stage 1 on a low REF, so the ring stands until a late REF edge
    // comes or the one-shot ends SEL.
    task automatic open_window(input real half_ns);
        real opened_ns;
        #(half_ns / 2.0);
        window = 1'b1;
        opened_ns = $realtime;
        #(half_ns);
        if (sel === 1'b1 && ref_clk === 1'b0 && ring === 1'b0) begin
            while (ref_clk !== 1'b1 && $realtime < opened_ns + ONE_SHOT_NS)
                #0.005;
            if (ref_clk === 1'b1)
                #(half_ns / 2.0);
        end
        window = 1'b0;
    endtask

    // HOLD forces SEL with REF low until the next REF edge or the one-shot's limit
    int expired_token = 0;

    always @(negedge ref_clk) begin
        if (hold === 1'b1) begin
            hold_sel = 1'b1;
            hold_token++;
            expired_token <= #(HOLD_LIMIT_NS) hold_token;
        end
    end

    always @(expired_token) begin
        if (expired_token == hold_token && hold_sel) begin
            hold_sel = 1'b0;
            limit_fired = 1'b1;
        end
    end

    always @(posedge ref_clk) begin
        hold_sel = 1'b0;
        limit_fired = 1'b0;
        hold_token++;
    end

    always @(negedge hold) limit_fired = 1'b0;

    assign sel = hold_sel || (window === 1'b1 && inj_en === 1'b1);

    // Window flags, set as the window opens and closes, and cleared by TC or HOLD
    logic opened = 1'b0;
    logic over = 1'b0;

    always @(posedge window) opened = 1'b1;
    always @(negedge window) over = 1'b1;

    always @(tc or hold or clear) begin
        if (tc === 1'b1 || hold === 1'b1 || clear === 1'b1) begin
            opened = 1'b0;
            over = 1'b0;
        end
    end

    // Sample the flags on each REF edge: 01 before the window, 11 inside it, 10 after it
    int windows_in_period = 0;
    logic [1:0] win_before = 2'b00;
    logic injecting_before = 1'b0;
    real ref_rise_ns = -1.0;
    real ref_period_ns = 0.0;

    always @(posedge window) if (inj_en === 1'b1) windows_in_period++;

    always @(posedge ref_clk) begin
        logic [1:0] sampled;
        logic whole;
        sampled = {opened, !over};

        // One SEL pulse a period while injecting in the window
        // A period that lacks a REF edge holds two windows, as the retimer gives them.
        whole = ref_period_ns == 0.0 || $realtime - ref_rise_ns < 1.5 * ref_period_ns;
        if (ref_rise_ns >= 0.0 && whole)
            ref_period_ns = $realtime - ref_rise_ns;
        ref_rise_ns = $realtime;
        if (whole && injecting_before && inj_en === 1'b1 && win_before == 2'b11 && sampled == 2'b11
            && windows_in_period != 1)
            $error("grevo_divider_model: %0d SEL pulses in a reference period", windows_in_period);
        windows_in_period = 0;
        win_before = sampled;
        injecting_before = inj_en === 1'b1 && hold !== 1'b1;

        win <= #(DECISION_NS) sampled;
        if ((^{tc, sel, sampled}) === 1'bx)
            $error("grevo_divider_model: unknown TC, SEL or WIN");
    end

    initial begin
        tc = 1'b0;
        window = 1'b0;
        win = 2'b01;
    end

endmodule
