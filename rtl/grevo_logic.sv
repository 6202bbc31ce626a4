// Grevo controller

module grevo_logic #(
    parameter int BIAS_PERIODS = 100
) (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        en,
    input  logic        tc,
    input  logic        early,
    input  logic [1:0]  win,

    input  logic [3:0]  addr,
    input  logic [15:0] wdata,
    input  logic        we,
    output logic [15:0] rdata,

    output logic [9:0]  code,
    output logic [2:0]  band,
    output logic [1:0]  ratio,
    output logic        hold,
    output logic        inj_en,
    output logic        div_rst,

    output logic        lock,
    output logic        lol,
    output logic        ref_lost
);

    localparam logic [2:0] GEAR_FINAL = 3'd6;

    logic       ref_rst_n;
    logic       en_synced;
    logic       ref_present;
    logic       ref_down;
    logic       skipped;

    logic [1:0] ratio_setting;
    logic       use_stored;
    logic       use_preset;
    logic       restart;
    logic [4:0] run_length;
    logic [9:0] preset_code;
    logic [2:0] preset_band;
    logic [5:0] preset_fraction;
    logic [2:0] preset_gear;
    logic       stored_valid;
    logic [9:0] stored_code;
    logic [2:0] stored_band;
    logic       lol_held;
    logic       fail_held;

    logic       search_start;
    logic       search_abort;
    logic       search_done;
    logic       search_failed;
    logic [2:0] search_band;
    logic [9:0] search_code;
    logic       search_hold;
    logic       search_div_rst;

    logic [3:0] state;
    logic       searching;
    logic [2:0] sequencer_band;
    logic       sequencer_hold;
    logic       sequencer_div_rst;
    logic       sequencer_inj_en;
    logic       tracking;
    logic       load;
    logic [9:0] load_code;
    logic [5:0] load_fraction;
    logic [2:0] load_gear;
    logic       lose;
    logic       slipping;
    logic       lol_set;
    logic       fail_set;
    logic       found;

    logic [9:0] track_code;
    logic [5:0] fraction;
    logic [2:0] gear;
    logic       lock_seen;
    logic       stored_write;
    logic [9:0] stored_code_in;
    logic [2:0] stored_band_in;

    // Synchronise reset and enable to REF
    grevo_reset_sync ref_reset (
        .clk    (ref_clk),
        .arst_n (rst_n),
        .rst_n  (ref_rst_n)
    );

    grevo_sync enable (
        .clk    (ref_clk),
        .rst_n  (ref_rst_n),
        .data   (en),
        .synced (en_synced)
    );

    // Watch REF on TC
    grevo_monitor monitor (
        .ref_clk (ref_clk),
        .tc      (tc),
        .rst_n   (rst_n),
        .lost    (ref_lost),
        .skipped (skipped)
    );

    // Bring the lost reference to REF, set at once and cleared on the second REF edge
    grevo_reset_sync presence (
        .clk    (ref_clk),
        .arst_n (ref_rst_n && !ref_lost),
        .rst_n  (ref_present)
    );

    assign ref_down = !ref_present;

    grevo_registers registers (
        .clk             (ref_clk),
        .rst_n           (ref_rst_n),
        .addr            (addr),
        .wdata           (wdata),
        .we              (we),
        .rdata           (rdata),
        .ratio_setting   (ratio_setting),
        .use_stored      (use_stored),
        .use_preset      (use_preset),
        .restart         (restart),
        .run_length      (run_length),
        .preset_code     (preset_code),
        .preset_band     (preset_band),
        .preset_fraction (preset_fraction),
        .preset_gear     (preset_gear),
        .lock            (lock),
        .ref_lost        (ref_down),
        .lol_set         (lol_set),
        .fail_set        (fail_set),
        .state           (state),
        .code            (code),
        .band            (band),
        .fraction        (fraction),
        .gear            (gear),
        .lol             (lol_held),
        .fail            (fail_held),
        .stored_write    (stored_write),
        .stored_ratio    (ratio),
        .stored_code_in  (stored_code_in),
        .stored_band_in  (stored_band_in),
        .stored_valid    (stored_valid),
        .stored_code     (stored_code),
        .stored_band     (stored_band)
    );

    grevo_sequencer #(
        .BIAS_PERIODS (BIAS_PERIODS)
    ) sequencer (
        .clk             (ref_clk),
        .rst_n           (ref_rst_n),
        .en              (en_synced),
        .restart         (restart),
        .ref_down        (ref_down),
        .skipped         (skipped),
        .locked          (lock),
        .ratio_setting   (ratio_setting),
        .use_preset      (use_preset),
        .use_stored      (use_stored),
        .stored_valid    (stored_valid),
        .stored_code     (stored_code),
        .stored_band     (stored_band),
        .preset_code     (preset_code),
        .preset_band     (preset_band),
        .preset_fraction (preset_fraction),
        .preset_gear     (preset_gear),
        .win             (win),
        .code            (track_code),
        .fraction        (fraction),
        .search_done     (search_done),
        .search_failed   (search_failed),
        .search_code     (search_code),
        .search_band     (search_band),
        .search_start    (search_start),
        .search_abort    (search_abort),
        .searching       (searching),
        .state_code      (state),
        .ratio           (ratio),
        .band            (sequencer_band),
        .hold            (sequencer_hold),
        .div_rst         (sequencer_div_rst),
        .inj_en          (sequencer_inj_en),
        .tracking        (tracking),
        .load            (load),
        .load_code       (load_code),
        .load_fraction   (load_fraction),
        .load_gear       (load_gear),
        .lose            (lose),
        .slipping        (slipping),
        .lol_set         (lol_set),
        .fail_set        (fail_set),
        .found           (found)
    );

    grevo_search search (
        .clk     (ref_clk),
        .rst_n   (ref_rst_n),
        .start   (search_start),
        .abort   (search_abort),
        .early   (early),
        .win     (win),
        .busy    (),
        .done    (search_done),
        .failed  (search_failed),
        .band    (search_band),
        .code    (search_code),
        .hold    (search_hold),
        .div_rst (search_div_rst)
    );

    grevo_track track (
        .clk           (ref_clk),
        .rst_n         (ref_rst_n),
        .en            (tracking),
        .load          (load),
        .load_code     (load_code),
        .load_fraction (load_fraction),
        .load_gear     (load_gear),
        .early         (early),
        .win           (win),
        .run_length    (run_length),
        .code          (track_code),
        .fraction      (fraction),
        .gear          (gear)
    );

    // Lock, cleared asynchronously with the reference
    grevo_lock lock_detector (
        .clk        (ref_clk),
        .rst_n      (ref_present),
        .active     (tracking),
        .keep       (slipping),
        .final_gear (gear == GEAR_FINAL),
        .lose       (lose),
        .early      (early),
        .win        (win),
        .lock       (lock)
    );

    // Keep the search result and the code at lock for the ratio in use
    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n)
            lock_seen <= 1'b0;
        else
            lock_seen <= lock;
    end

    assign stored_write   = found || (lock && !lock_seen);
    assign stored_code_in = found ? search_code : track_code;
    assign stored_band_in = found ? search_band : sequencer_band;

    // Drive the analog blocks
    // INJ_EN falls as soon as the monitor sees REF missing, before the next REF edge.
    assign code    = searching ? search_code : track_code;
    assign band    = searching ? search_band : sequencer_band;
    assign hold    = sequencer_hold || search_hold;
    assign div_rst = sequencer_div_rst || search_div_rst;
    assign inj_en  = sequencer_inj_en && ref_present;
    assign lol     = lol_held || (ref_down && state != 4'd0);

endmodule
