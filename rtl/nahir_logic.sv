// NAHIR logic top

module nahir_logic (
    input  logic        fdiv,
    input  logic        ref_clk,
    input  logic        por_n,
    input  logic        rst_n,

    input  logic        sclk,
    input  logic        csb,
    input  logic        mosi,
    output logic        miso,

    input  logic        late,
    input  logic        amp_hi,
    input  logic [10:0] fcnt_count,
    input  logic        vtune_low,
    input  logic        vtune_high,

    output logic [4:0]  modulus,
    output logic [4:0]  band,
    output logic [4:0]  amp,
    output logic [2:0]  trim,
    output logic        hold,
    output logic        bias_en,
    output logic        cp_en,
    output logic        late_clear,
    output logic        fcnt_gate,
    output logic        fcnt_clear,

    output logic        lock,
    output logic        search_fail,
    output logic        amp_fail,
    output logic        codes_stale,
    output logic        fdiv_lost,
    output logic [2:0]  reruns
);

    localparam logic [22:0] MASH_SEED = 23'h2a5f3c;

    // Tail code while fdiv is stopped
    // A middle code, because code 31 at 2.625 V drives the oscillator's Vcb to 3.0 V.
    localparam logic [4:0] STARVED_AMP = 5'd16;

    logic        loop_rst_n;
    logic        fdiv_rst_n;
    logic        ref_rst_n;
    logic        mash_rst_n;

    logic [1:0]  mode;
    logic        dither_enable;
    logic [4:0]  nint;
    logic [19:0] frac;
    logic [2:0]  trim_base;
    logic [4:0]  band_stored;
    logic [4:0]  amp_stored;
    logic        start_toggle;
    logic        start_sync;
    logic        start_last;
    logic        start;

    logic        tick_toggle;
    logic        tick_sync;
    logic        tick_last;
    logic        tick;

    logic        window_req;
    logic        window_long;
    logic        window_done;

    logic [1:0]  activity_count;
    logic        activity_toggle;
    logic        starved;
    logic        starved_sync;
    logic        starved_ack;

    logic        integer_mode;
    logic        dither_latched;
    logic [4:0]  nint_latched;
    logic [19:0] frac_latched;
    logic [13:0] target_coarse;
    logic [13:0] target_fine;

    logic        amp_load;
    logic [4:0]  amp_load_code;
    logic        amp_search;
    logic        amp_trim;
    logic        amp_abort;
    logic        amp_clear_floor;
    logic        amp_done;
    logic        amp_cal_fail;
    logic [4:0]  amp_code;

    logic        band_load;
    logic [4:0]  band_load_code;
    logic        band_search_start;
    logic        band_abort;
    logic        band_done;
    logic        band_outside;

    logic        released;
    logic        lock_enable;
    logic        lock_detected;
    logic        loss;
    logic [1:0]  vtune_sync;
    logic        window_flag;
    logic [3:0]  state_code;

    // Reset each clock domain
    // The registers take por_n alone, and the rest of the logic takes rst_n as well.
    assign loop_rst_n = rst_n & por_n;

    reset_sync fdiv_reset (.clk(fdiv), .arst_n(loop_rst_n), .rst_n(fdiv_rst_n));
    reset_sync ref_reset (.clk(ref_clk), .arst_n(loop_rst_n), .rst_n(ref_rst_n));

    // Registers
    spi_registers registers (
        .por_n, .sclk, .csb, .mosi, .miso,
        .mode, .dither_enable, .nint, .frac, .trim_base, .band_stored, .amp_stored,
        .start_toggle,
        .lock, .search_fail, .amp_fail, .codes_stale, .fdiv_lost, .reruns,
        .band, .amp, .state (state_code)
    );

    // Bring the start command into fdiv
    sync2 start_synchroniser (.clk(fdiv), .rst_n(fdiv_rst_n), .d(start_toggle), .q(start_sync));

    // Ignore the toggle's first value after reset
    // start_toggle keeps its level through rst_n, so the synchroniser's first edges after
    // reset would look like a command.
    logic [1:0] start_arm;

    always_ff @(posedge fdiv or negedge fdiv_rst_n) begin
        if (!fdiv_rst_n) begin
            start_last <= 1'b0;
            start_arm <= '0;
        end else begin
            start_last <= start_sync;
            if (start_arm != 2'd3)
                start_arm <= start_arm + 2'd1;
        end
    end

    assign start = start_arm == 2'd3 && start_sync != start_last;

    // Reference ticks and counter windows
    ref_window windows (
        .ref_clk, .rst_n (ref_rst_n),
        .tick_toggle,
        .window_req, .window_long, .window_done,
        .fcnt_gate, .fcnt_clear
    );

    sync2 tick_synchroniser (.clk(fdiv), .rst_n(fdiv_rst_n), .d(tick_toggle), .q(tick_sync));

    always_ff @(posedge fdiv or negedge fdiv_rst_n) begin
        if (!fdiv_rst_n)
            tick_last <= 1'b0;
        else
            tick_last <= tick_sync;
    end

    assign tick = tick_sync != tick_last;

    // Show fdiv activity to the watchdog
    always_ff @(posedge fdiv or negedge fdiv_rst_n) begin
        if (!fdiv_rst_n)
            activity_count <= '0;
        else
            activity_count <= activity_count + 2'd1;
    end

    assign activity_toggle = activity_count[1];

    watchdog fdiv_watchdog (
        .ref_clk, .rst_n (ref_rst_n),
        .activity_toggle, .start_toggle,
        .starved, .starved_ack, .fdiv_lost
    );

    sync2 starved_synchroniser (.clk(fdiv), .rst_n(fdiv_rst_n), .d(starved), .q(starved_sync));

    // Sequencer and searches
    sequencer control (
        .fdiv, .rst_n (fdiv_rst_n), .tick, .start,
        .starved (starved_sync), .starved_ack,
        .mode, .dither_enable, .nint, .frac, .trim_base, .band_stored, .amp_stored,
        .integer_mode, .dither_latched, .nint_latched, .frac_latched,
        .target_coarse, .target_fine, .trim,
        .amp_load, .amp_load_code, .amp_search, .amp_trim, .amp_abort, .amp_clear_floor,
        .amp_done, .amp_cal_fail,
        .band_load, .band_load_code, .band_search (band_search_start), .band_abort,
        .band_done, .band_outside,
        .released, .hold, .bias_en, .cp_en, .lock_enable, .lock (lock_detected), .loss,
        .search_fail, .amp_fail, .codes_stale, .reruns, .state_code
    );

    amp_cal amplitude (
        .fdiv, .rst_n (fdiv_rst_n), .tick, .amp_hi,
        .load (amp_load), .load_code (amp_load_code), .search (amp_search), .trim (amp_trim),
        .abort (amp_abort), .clear_floor (amp_clear_floor),
        .code (amp_code), .done (amp_done), .fail (amp_cal_fail)
    );

    band_search bands (
        .fdiv, .rst_n (fdiv_rst_n),
        .load (band_load), .load_band (band_load_code), .search (band_search_start),
        .abort (band_abort),
        .target_coarse, .target_fine,
        .window_req, .window_long, .window_done, .fcnt_count,
        .band, .done (band_done), .outside (band_outside)
    );

    // Middle tail current while fdiv is stopped
    // The watchdog's flag drives the pins directly, because the fdiv domain cannot act
    // until the oscillator runs again.
    assign amp = starved ? STARVED_AMP : amp_code;

    // Bring the vtune window flags into fdiv
    sync2 #(.WIDTH(2)) vtune_synchroniser (
        .clk (fdiv), .rst_n (fdiv_rst_n), .d ({vtune_high, vtune_low}), .q (vtune_sync)
    );

    assign window_flag = |vtune_sync;

    // Lock
    lock_detect lock_detector (
        .fdiv, .rst_n (fdiv_rst_n), .enable (lock_enable), .tick, .late, .window_flag,
        .late_clear, .lock (lock_detected), .loss
    );

    // Gate lock with the watchdog
    // The fdiv domain holds its lock while fdiv is stopped, and clears it two fdiv cycles after
    // the restart, while starved_ack is still high.
    assign lock = lock_detected & ~starved & ~starved_ack;

    // MASH, held at modulus 16 until release
    assign mash_rst_n = fdiv_rst_n & released;

    mash modulator (
        .fdiv,
        .rst_n (mash_rst_n),
        .integer_mode,
        .dither_enable (dither_latched),
        .nint (nint_latched),
        .frac (frac_latched),
        .seed (MASH_SEED),
        .modulus
    );

endmodule
