// Logic sequence testbench

`timescale 1ns/1ps

module logic_sequence_tb;

    localparam real REF_PERIOD = 1000.0 / 150.0;
    localparam real SCLK_HALF = 50.0;
    localparam real BAND0_GHZ = 4.55;
    localparam real BAND_STEP_GHZ = 0.022;
    localparam real KVCO_GHZ = 0.11;
    localparam real VTUNE_LOW = 0.35;
    localparam real VTUNE_HIGH = 0.85;
    localparam real LATE_NS = 2.3;
    localparam real SETTLE_NS = 1000.0;
    localparam real STATIC_ERROR_NS = 0.02;
    localparam real BIAS_WAIT_NS = 113 * 4 * REF_PERIOD;

    logic        fdiv = 1'b0;
    logic        ref_clk = 1'b1;
    logic        por_n;
    logic        rst_n;
    logic        sclk = 1'b0;
    logic        csb = 1'b1;
    logic        mosi = 1'b0;
    logic        miso;
    logic        late = 1'b0;
    logic        amp_hi;
    logic [10:0] fcnt_count = '0;
    logic        vtune_low = 1'b0;
    logic        vtune_high = 1'b0;
    logic [4:0]  modulus;
    logic [4:0]  band;
    logic [4:0]  amp;
    logic [2:0]  trim;
    logic        hold;
    logic        bias_en;
    logic        cp_en;
    logic        late_clear;
    logic        fcnt_gate;
    logic        fcnt_clear;
    logic        lock;
    logic        search_fail;
    logic        amp_fail;
    logic        codes_stale;
    logic        fdiv_lost;
    logic [2:0]  reruns;

    int passed = 0;
    int failed = 0;

    nahir_logic dut (.*);

    // Reference edges at absolute times, so the stand-in's loop can follow them exactly
    longint ref_edges = 0;

    initial begin
        forever begin
            ref_edges++;
            #(ref_edges * REF_PERIOD / 2.0 - $realtime);
            ref_clk = ~ref_clk;
        end
    end

    // Oscillator stand-in
    // The frequency falls by one step a band and rises with vtune; it stops below osc_start.
    real offset_ghz = 0.0;
    int  osc_start = 4;
    int  amp_threshold = 12;
    logic fdiv_stopped = 1'b0;
    real ndiv_loop = 27.9;
    real ndiv_pending = 27.9;
    real release_phase_ns = 0.0;
    real held_ghz = 0.0;

    function automatic real osc_ghz(input int band_code, input real vtune);
        return BAND0_GHZ - BAND_STEP_GHZ * band_code + KVCO_GHZ * (vtune - 0.6) + offset_ghz;
    endfunction

    assign amp_hi = amp >= amp_threshold && amp >= osc_start;

    // Count fvco/8 over the gate
    real gate_start;

    always @(posedge fcnt_clear) fcnt_count = '0;
    always @(posedge fcnt_gate) gate_start = $realtime;
    always @(negedge fcnt_gate)
        fcnt_count = 11'($rtoi(osc_ghz(band, 0.6) * ($realtime - gate_start) / 8.0));

    // Divided clock
    // While hold is high fdiv runs free at the modulus. Once released, a band that reaches
    // the target follows the reference with a phase error that decays from the release phase;
    // otherwise vtune sits at the nearer rail and fdiv slips.
    real fdiv_last = 0.0;
    real release_time = 0.0;
    logic released_q = 1'b0;

    always @(posedge cp_en) begin
        release_time = $realtime;
        released_q = 1'b1;
    end
    always @(negedge cp_en) released_q = 1'b0;

    function automatic real next_fdiv_edge();
        real target_ghz, low_ghz, high_ghz, rail_ghz, error_ns, next_ref;
        if (!released_q)
            return fdiv_last + 2.0 * modulus / osc_ghz(band, 0.6);
        if (held_ghz > 0.0)
            return fdiv_last + ndiv_loop / held_ghz;
        target_ghz = ndiv_loop * 0.15;
        low_ghz = osc_ghz(band, VTUNE_LOW);
        high_ghz = osc_ghz(band, VTUNE_HIGH);
        if (target_ghz >= low_ghz && target_ghz <= high_ghz) begin
            next_ref = REF_PERIOD * ($floor(fdiv_last / REF_PERIOD) + 1.0);
            error_ns = STATIC_ERROR_NS
                     + release_phase_ns * $exp(-(next_ref - release_time) / SETTLE_NS);
            if (next_ref + error_ns <= fdiv_last + 1.0)
                next_ref = next_ref + REF_PERIOD;
            return next_ref + error_ns;
        end
        rail_ghz = target_ghz < low_ghz ? low_ghz : high_ghz;
        return fdiv_last + ndiv_loop / rail_ghz;
    endfunction

    initial begin
        real next_edge;
        #20;
        forever begin
            if (fdiv_stopped || amp < osc_start) begin
                #1;
                fdiv_last = $realtime;
            end else begin
                next_edge = next_fdiv_edge();
                if (next_edge < $realtime + 1.0)
                    next_edge = $realtime + 1.0;
                #(next_edge - $realtime);
                fdiv = 1'b1;
                fdiv_last = $realtime;
                #1.5;
                fdiv = 1'b0;
            end
        end
    end

    // vtune stand-in for the window flags
    // A band that reaches the target holds vtune where it gives the target; otherwise, and
    // with the oscillator held, vtune sits past the nearer window end.
    function automatic real vtune_now();
        real target_ghz;
        if (!released_q)
            return 0.6;
        target_ghz = ndiv_loop * 0.15;
        if (held_ghz > 0.0)
            return held_ghz > target_ghz ? 0.2 : 1.0;
        if (target_ghz < osc_ghz(band, VTUNE_LOW))
            return 0.2;
        if (target_ghz > osc_ghz(band, VTUNE_HIGH))
            return 1.0;
        return 0.6 + (target_ghz - osc_ghz(band, 0.6)) / KVCO_GHZ;
    endfunction

    always @(posedge ref_clk) begin
        vtune_low <= vtune_now() < VTUNE_LOW;
        vtune_high <= vtune_now() > VTUNE_HIGH;
    end

    // PFD stand-in: the late flag sets on a pulse past the threshold
    real up_start = -1.0;
    real dn_start = -1.0;
    logic late_forced = 1'b0;

    always @(posedge ref_clk) begin
        if (dn_start >= 0.0) begin
            if ($realtime - dn_start > LATE_NS) late = 1'b1;
            dn_start = -1.0;
        end else if (up_start < 0.0) begin
            up_start = $realtime;
        end
    end

    always @(posedge fdiv) begin
        if (up_start >= 0.0) begin
            if ($realtime - up_start > LATE_NS) late = 1'b1;
            up_start = -1.0;
        end else if (dn_start < 0.0) begin
            dn_start = $realtime;
        end
    end

    always @(posedge late_clear) late = 1'b0;
    always @(posedge late_forced) late = 1'b1;

    // Watch the sequence
    int   reruns_seen = 0;
    logic seen_lock = 1'b0;
    real  lock_time = 0.0;
    real  start_time = 0.0;
    logic was_released = 1'b0;
    int   amp_forced_checks = 0;
    int   amp_forced_misses = 0;

    int   rerun_total = 0;
    real  rerun_hold_rise = -1.0;
    real  shortest_rerun_wait = 1.0e9;
    int   lock_with_fail = 0;
    int   band_before_calibration_misses = 0;
    int   restarts_checked = 0;
    logic restarting = 1'b0;

    always @(posedge fdiv) begin
        if (was_released && hold) begin
            reruns_seen++;
            rerun_total++;
            rerun_hold_rise = $realtime;
        end
        was_released = !hold;
    end

    // Time each rerun's first count from the rise of hold
    always @(posedge fcnt_gate) begin
        if (rerun_hold_rise >= 0.0) begin
            if ($realtime - rerun_hold_rise < shortest_rerun_wait)
                shortest_rerun_wait = $realtime - rerun_hold_rise;
            rerun_hold_rise = -1.0;
        end
    end

    // Time the fail flags from the last release
    real  fail_after_release = -1.0;
    real  amp_fail_after_release = -1.0;
    int   amp_fail_rises = 0;

    always @(posedge search_fail) fail_after_release = $realtime - release_time;

    always @(posedge amp_fail) begin
        amp_fail_after_release = $realtime - release_time;
        amp_fail_rises++;
    end

    // Status never shows lock with a fail flag
    always @(posedge ref_clk)
        if (lock === 1'b1 && (search_fail === 1'b1 || amp_fail === 1'b1))
            lock_with_fail++;

    // Count reference edges without amp_fail while it must stay
    logic amp_fail_kept = 1'b0;
    int   amp_fail_dropped = 0;

    always @(posedge ref_clk)
        if (amp_fail_kept && amp_fail !== 1'b1)
            amp_fail_dropped++;

    // Note each failed calibration
    int   amp_cal_failures = 0;

    always @(posedge dut.control.amp_cal_failed) amp_cal_failures++;

    // A restart loads band 16 before the amplitude calibration
    always @(posedge dut.starved) restarting = 1'b1;
    always @(dut.control.state) begin
        if (restarting && dut.control.state == 4'd2) begin
            restarts_checked++;
            if (band !== 5'd16)
                band_before_calibration_misses++;
            restarting = 1'b0;
        end
    end

    always @(posedge lock) begin
        if (!seen_lock)
            lock_time = $realtime - start_time;
        seen_lock = 1'b1;
    end

    // Watch the pump's enables
    // Every cp_en rise needs bias_en high for at least the band search's time, or for the bias
    // wait in band-hold, which has no search. bias_en falls only with a reset.
    real  bias_rise = -1.0;
    real  search_entry = -1.0;
    real  search_ns = 0.0;
    logic searched = 1'b0;
    int   switch_rises = 0;
    int   switches_without_bias = 0;
    int   short_leads = 0;
    int   bias_falls = 0;
    real  shortest_search_lead = 1.0e9;
    real  shortest_hold_lead = 1.0e9;
    string lead_detail = "";

    always @(posedge bias_en) begin
        bias_rise = $realtime;
        searched = 1'b0;
    end

    always @(negedge bias_en) begin
        if (rst_n === 1'b1 && por_n === 1'b1)
            bias_falls++;
        bias_rise = -1.0;
    end

    always @(dut.control.state) begin
        if (dut.control.state == 4'd3) begin
            search_entry = $realtime;
            if (bias_rise >= 0.0)
                searched = 1'b1;
        end else if (search_entry >= 0.0) begin
            search_ns = $realtime - search_entry;
            search_entry = -1.0;
        end
    end

    // A search that ends with the release may not have been seen to end yet
    always @(posedge cp_en) begin
        real lead;
        real search_time;
        switch_rises++;
        search_time = search_entry >= 0.0 ? $realtime - search_entry : search_ns;
        if (bias_en !== 1'b1 || bias_rise < 0.0) begin
            switches_without_bias++;
        end else begin
            lead = $realtime - bias_rise;
            if (searched) begin
                if (lead < shortest_search_lead)
                    shortest_search_lead = lead;
                if (lead < search_time) begin
                    short_leads++;
                    lead_detail = $sformatf("bias_en %0.2f us before cp_en, search %0.2f us",
                                            lead / 1000.0, search_time / 1000.0);
                end
            end else begin
                if (lead < shortest_hold_lead)
                    shortest_hold_lead = lead;
                if (lead < BIAS_WAIT_NS) begin
                    short_leads++;
                    lead_detail = $sformatf("bias_en %0.2f us before cp_en without a search",
                                            lead / 1000.0);
                end
            end
        end
    end

    always @(posedge ref_clk) begin
        if (fdiv_stopped && dut.starved) begin
            amp_forced_checks++;
            if (amp !== 5'd16)
                amp_forced_misses++;
        end
    end

    `include "spi_frame.svh"

    task automatic spi_read(input logic [6:0] address, output logic [7:0] value);
        spi_frame(1'b0, address, 8'd0, value);
    endtask

    task automatic record(input string name, input logic ok, input string detail);
        if (ok) begin
            passed++;
            $display("PASS %s (%s)", name, detail);
        end else begin
            failed++;
            $display("FAIL %s: %s", name, detail);
        end
    endtask

    // Program a setting
    task automatic configure(input int mode_value, input real ndiv,
                             input int band_code, input int amp_code);
        real ratio;
        int nint_value;
        int frac_value;
        ratio = ndiv / 2.0;
        nint_value = $rtoi($floor(ratio));
        frac_value = $rtoi((ratio - nint_value) * 1048576.0 + 0.5);
        if (mode_value == 1)
            frac_value = 0;
        ndiv_pending = 2.0 * (nint_value + frac_value / 1048576.0);
        spi_write(7'h01, 8'(4 | mode_value));
        spi_write(7'h02, 8'(nint_value));
        spi_write(7'h03, 8'(frac_value >> 16));
        spi_write(7'h04, 8'((frac_value >> 8) & 255));
        spi_write(7'h05, 8'(frac_value & 255));
        spi_write(7'h07, 8'(band_code));
        spi_write(7'h08, 8'(amp_code));
    endtask

    task automatic clear_watch();
        ndiv_loop = ndiv_pending;
        reruns_seen = 0;
        seen_lock = 1'b0;
        lock_time = 0.0;
        start_time = $realtime;
    endtask

    // Raise late for 1 ns, count times, each after gap ns
    task automatic pulse_late(input int count, input int gap);
        repeat (count) begin
            #(gap);
            late_forced = 1'b1;
            #1;
            late_forced = 1'b0;
        end
    endtask

    task automatic pulse_reset();
        rst_n = 1'b0;
        #100;
        rst_n = 1'b1;
        clear_watch();
    endtask

    task automatic start_command();
        spi_write(7'h00, 8'h01);
        clear_watch();
    endtask

    // Band whose centre is nearest the target
    function automatic int nearest_band(input real ndiv);
        real best;
        int code;
        code = 0;
        best = 1.0e9;
        for (int b = 0; b < 32; b++)
            if ((osc_ghz(b, 0.6) - ndiv * 0.15) ** 2 < best) begin
                best = (osc_ghz(b, 0.6) - ndiv * 0.15) ** 2;
                code = b;
            end
        return code;
    endfunction

    // Distance of a band's centre from the target, within a fine count of the nearest
    function automatic real band_error_mhz(input int band_code);
        real error;
        error = 1000.0 * (osc_ghz(band_code, 0.6) - ndiv_loop * 0.15);
        return error < 0.0 ? -error : error;
    endfunction

    // Lock from reset in one mode
    task automatic lock_case(input string name, input int mode_value, input real ndiv);
        int expected_band;
        $display("case %s: mode %0d, N = %0.2f, lock from reset", name, mode_value, ndiv);
        configure(mode_value, ndiv, 16, 16);
        release_phase_ns = 0.0;
        pulse_reset();
        #40000;
        expected_band = nearest_band(ndiv_loop);
        record({name, " lock"}, seen_lock && lock_time < 40000.0 && lock,
               $sformatf("lock %b after %0.2f us, %0d reruns", seen_lock, lock_time / 1000.0, reruns_seen));
        record({name, " band"}, band_error_mhz(band) <= band_error_mhz(expected_band) + 2.5,
               $sformatf("band %0d %0.1f MHz off, nearest %0d", band, band_error_mhz(band),
                         expected_band));
        record({name, " amp"}, amp == amp_threshold,
               $sformatf("amp %0d, threshold %0d", amp, amp_threshold));
        if (mode_value == 1)
            record({name, " modulus"}, modulus == 5'($rtoi(ndiv / 2.0)),
                   $sformatf("modulus %0d", modulus));
    endtask

    logic [7:0] value;
    int band_low;

    initial begin
        $display("logic sequence test");
        #1;
        por_n = 1'b0;
        rst_n = 1'b0;
        #100;
        por_n = 1'b1;
        #100;

        lock_case("fractional 27.9", 0, 27.9);
        lock_case("fractional 27.4", 0, 27.4);
        lock_case("fractional 28.6", 0, 28.6);
        lock_case("integer 28", 1, 28.0);

        // Status over SPI
        $display("case status: read back over SPI");
        spi_read(7'h10, value);
        record("status read", value == 8'h01, $sformatf("status 0x%02h", value));
        spi_read(7'h11, value);
        record("band read", value == {3'd0, band}, $sformatf("band 0x%02h, pin %0d", value, band));
        spi_read(7'h12, value);
        record("amp read", value == {3'd0, amp}, $sformatf("amp 0x%02h, pin %0d", value, amp));
        spi_read(7'h13, value);
        record("state read", value == 8'd6, $sformatf("state %0d", value));

        // Start command from 4.1 to 4.3 GHz
        $display("case start: 4.1 to 4.3 GHz without reset");
        configure(0, 27.4, 16, 16);
        start_command();
        #40000;
        band_low = band;
        configure(0, 28.6, 16, 16);
        start_command();
        #40000;
        record("start moves band", seen_lock && lock_time < 40000.0 && band == nearest_band(28.6)
               && band_low == nearest_band(27.4),
               $sformatf("band %0d then %0d, lock after %0.2f us", band_low, band,
                         lock_time / 1000.0));

        // Worst release phase
        $display("case release phase: 6.5 ns at release");
        configure(0, 27.9, 16, 16);
        release_phase_ns = 6.5;
        pulse_reset();
        #40000;
        record("worst phase", seen_lock && lock_time < 40000.0 && reruns_seen == 0,
               $sformatf("lock after %0.2f us, %0d reruns", lock_time / 1000.0, reruns_seen));
        release_phase_ns = 0.0;

        // Isolated late events, a burst, then late that persists
        $display("case late: isolated events, a burst, then late in every block");
        pulse_late(3, 700);
        #2000;
        record("isolated late", lock && reruns_seen == 0, $sformatf("lock %b, %0d reruns", lock, reruns_seen));
        pulse_late(4, 40);
        #2000;
        record("late burst", lock && reruns_seen == 0, $sformatf("lock %b, %0d reruns", lock, reruns_seen));
        pulse_late(20, 200);
        #200;
        record("late persisting", !lock && reruns_seen == 1 && reruns == 3'd1,
               $sformatf("lock %b, %0d reruns, count %0d", lock, reruns_seen, reruns));
        #30000;
        record("relock after late", lock, $sformatf("lock %b", lock));

        // Band-hold with good and with stale codes
        $display("case band-hold: stored codes");
        configure(2, 27.9, nearest_band(27.9), 12);
        pulse_reset();
        #8000;
        record("band-hold lock", seen_lock && lock_time < 8000.0 && !codes_stale,
               $sformatf("lock after %0.2f us, codes_stale %b", lock_time / 1000.0, codes_stale));
        $display("case band-hold: codes for 4.1 GHz, N for 4.3 GHz");
        configure(2, 28.6, nearest_band(27.4), 12);
        pulse_reset();
        #60000;
        record("band-hold stale", codes_stale && lock && band == nearest_band(28.6),
               $sformatf("codes_stale %b, lock %b, band %0d", codes_stale, lock, band));

        // Targets past an end band's centre, inside and outside its reach
        // Band 31's centre in the stand-in is at 3.868 GHz and its reach 27.5 MHz.
        $display("case end band: 10 MHz past band 31's centre");
        configure(0, (BAND0_GHZ - 31 * BAND_STEP_GHZ - 0.010) / 0.15, 16, 16);
        pulse_reset();
        #45000;
        record("past centre lands", seen_lock && lock && band == 31 && !search_fail
               && reruns_seen == 0,
               $sformatf("lock %b band %0d search_fail %b reruns %0d", lock, band, search_fail,
                         reruns_seen));
        $display("case end band: 30 MHz past band 31's centre");
        configure(0, (BAND0_GHZ - 31 * BAND_STEP_GHZ - 0.030) / 0.15, 16, 16);
        pulse_reset();
        fail_after_release = -1.0;
        #60000;
        record("past reach waits the time-out", fail_after_release >= 600 * 4 * REF_PERIOD - 50.0,
               $sformatf("search_fail %0.2f us after the release", fail_after_release / 1000.0));
        record("past reach stops", search_fail && band == 31 && !hold && cp_en && !lock
               && dut.control.state == 4'd7 && reruns_seen == 0 && !seen_lock,
               $sformatf("search_fail %b band %0d hold %b cp_en %b state %0d reruns %0d",
                         search_fail, band, hold, cp_en, dut.control.state, reruns_seen));

        // Band search that cannot bracket
        $display("case search_fail: oscillator 0.6 GHz high");
        offset_ghz = 0.6;
        configure(0, 27.9, 16, 16);
        pulse_reset();
        #60000;
        record("search_fail", search_fail && band == 31 && !hold && cp_en && !lock
               && dut.control.state == 4'd7 && reruns_seen == 0,
               $sformatf("search_fail %b band %0d hold %b cp_en %b state %0d reruns %0d",
                         search_fail, band, hold, cp_en, dut.control.state, reruns_seen));

        // fdiv stopped in the stop: the flag stays and the restart stops again
        $display("case search_fail: fdiv stopped for 2 us in the stop");
        fdiv_stopped = 1'b1;
        #2000;
        fdiv_stopped = 1'b0;
        #60000;
        record("search_fail kept through a restart", search_fail && fdiv_lost && band == 31
               && !hold && cp_en && !lock && dut.control.state == 4'd7,
               $sformatf("search_fail %b fdiv_lost %b band %0d hold %b cp_en %b state %0d",
                         search_fail, fdiv_lost, band, hold, cp_en, dut.control.state));
        offset_ghz = 0.0;
        start_command();
        #40000;
        record("retry on start", lock && !search_fail && !fdiv_lost,
               $sformatf("lock %b search_fail %b fdiv_lost %b", lock, search_fail, fdiv_lost));

        // Amplitude calibration that cannot succeed, with an oscillator that can't lock
        $display("case amp_fail: amp_hi never high, oscillator held 10 MHz off");
        amp_threshold = 40;
        configure(0, 27.9, 16, 16);
        amp_fail_after_release = -1.0;
        amp_fail_rises = 0;
        amp_cal_failures = 0;
        pulse_reset();
        held_ghz = ndiv_loop * 0.15 + 0.010;
        #60000;
        record("amp_fail waits the time-out", amp_fail_rises == 1 && amp_cal_failures == 1
               && amp_fail_after_release >= 600 * 4 * REF_PERIOD - 50.0
               && amp_fail_after_release <= 601 * 4 * REF_PERIOD + 50.0,
               $sformatf("amp_fail rose %0d times, last %0.2f us after the release, %0d failed calibrations",
                         amp_fail_rises, amp_fail_after_release / 1000.0, amp_cal_failures));
        record("amp_fail stops", amp_fail && !search_fail && amp == 31 && !hold && cp_en && !lock
               && dut.control.state == 4'd7 && reruns_seen == 0 && !seen_lock,
               $sformatf("amp_fail %b search_fail %b amp %0d hold %b cp_en %b state %0d reruns %0d lock seen %b",
                         amp_fail, search_fail, amp, hold, cp_en, dut.control.state, reruns_seen,
                         seen_lock));

        // fdiv stopped in the stop: amp_fail stays and the restart stops again
        $display("case amp_fail: fdiv stopped for 2 us in the stop");
        amp_fail_kept = 1'b1;
        amp_fail_dropped = 0;
        fdiv_stopped = 1'b1;
        #2000;
        fdiv_stopped = 1'b0;
        #60000;
        amp_fail_kept = 1'b0;
        record("amp_fail kept through a restart", amp_fail && amp_fail_dropped == 0 && fdiv_lost
               && amp == 31 && !hold && cp_en && !lock && dut.control.state == 4'd7,
               $sformatf("amp_fail %b, low on %0d reference edges, fdiv_lost %b amp %0d hold %b cp_en %b state %0d",
                         amp_fail, amp_fail_dropped, fdiv_lost, amp, hold, cp_en,
                         dut.control.state));
        held_ghz = 0.0;
        amp_threshold = 12;
        start_command();
        #40000;
        record("amp retry on start", lock && !amp_fail && !fdiv_lost && amp == 12,
               $sformatf("lock %b amp_fail %b fdiv_lost %b amp %0d", lock, amp_fail, fdiv_lost,
                         amp));

        // Calibration that cannot succeed at a loop that still locks
        $display("case amp_fail: amp_hi never high, loop locks");
        amp_threshold = 40;
        amp_fail_rises = 0;
        amp_cal_failures = 0;
        pulse_reset();
        #60000;
        record("failed calibration locks", seen_lock && lock && lock_time < 40000.0 && amp == 31
               && amp_fail_rises == 0 && amp_cal_failures == 1 && reruns_seen == 0
               && dut.control.state == 4'd6,
               $sformatf("lock %b after %0.2f us, amp %0d, amp_fail rose %0d times, %0d failed calibrations, %0d reruns, state %0d",
                         lock, lock_time / 1000.0, amp, amp_fail_rises, amp_cal_failures,
                         reruns_seen, dut.control.state));

        // A loss after such a lock calibrates again before the band search
        $display("case amp_fail: loss of lock after a failed calibration, amp_hi back");
        amp_threshold = 12;
        pulse_late(20, 200);
        #40000;
        record("rerun calibrates again", lock && amp == 12 && reruns_seen == 1
               && amp_fail_rises == 0,
               $sformatf("lock %b amp %0d, %0d reruns, amp_fail rose %0d times", lock, amp,
                         reruns_seen, amp_fail_rises));

        // The first calibration fails, and the second at the found band passes
        $display("case amp_fail: amp_hi low for the first 10 us only");
        amp_threshold = 40;
        amp_fail_rises = 0;
        amp_cal_failures = 0;
        pulse_reset();
        #10000;
        amp_threshold = 12;
        #35000;
        record("failed calibration recovers", seen_lock && lock && lock_time < 40000.0
               && amp == 12 && amp_fail_rises == 0 && amp_cal_failures == 1 && reruns_seen == 0,
               $sformatf("lock %b after %0.2f us, amp %0d, amp_fail rose %0d times, %0d failed calibrations, %0d reruns",
                         lock, lock_time / 1000.0, amp, amp_fail_rises, amp_cal_failures,
                         reruns_seen));

        // A trial code that stops the oscillator
        $display("case amp floor: threshold 8, start at 6");
        amp_threshold = 8;
        osc_start = 6;
        pulse_reset();
        #45000;
        record("amp floor", lock && amp == 8, $sformatf("lock %b amp %0d", lock, amp));
        amp_threshold = 12;
        osc_start = 4;

        // Watchdog
        $display("case watchdog: fdiv stopped for 2 us in lock");
        pulse_reset();
        #40000;
        fdiv_stopped = 1'b1;
        #2000;
        fdiv_stopped = 1'b0;
        clear_watch();
        #40000;
        record("watchdog", amp_forced_checks > 100 && amp_forced_misses == 0 && lock && fdiv_lost,
               $sformatf("amp at the middle code in %0d of %0d reference cycles, lock %b, fdiv_lost %b",
                         amp_forced_checks - amp_forced_misses, amp_forced_checks, lock,
                         fdiv_lost));
        record("band 16 before the calibration", restarts_checked > 2
               && band_before_calibration_misses == 0,
               $sformatf("%0d of %0d restarts calibrated at another band",
                         band_before_calibration_misses, restarts_checked));

        // Oscillator held 10 MHz above the target
        $display("case rail: oscillator held 10 MHz off after release");
        configure(0, 27.9, 16, 16);
        pulse_reset();
        held_ghz = ndiv_loop * 0.15 + 0.010;
        #80000;
        record("rail never locks", !seen_lock && reruns_seen > 0
               && reruns == 3'(reruns_seen > 7 ? 7 : reruns_seen),
               $sformatf("lock seen %b, %0d reruns in 80 us, count %0d", seen_lock, reruns_seen,
                         reruns));
        #240000;
        record("rerun count saturates", reruns_seen > 7 && reruns == 3'd7,
               $sformatf("%0d reruns in 320 us, count %0d", reruns_seen, reruns));
        held_ghz = 0.0;

        // Reruns and status over every case above
        $display("case reruns: bias wait and status over every case above");
        record("rerun waits the bias time", rerun_total > 5 && shortest_rerun_wait >= BIAS_WAIT_NS,
               $sformatf("%0d reruns, first count %0.2f us after hold rose at the soonest",
                         rerun_total, shortest_rerun_wait / 1000.0));
        record("never lock with a fail flag", lock_with_fail == 0,
               $sformatf("lock with search_fail or amp_fail high on %0d reference edges",
                         lock_with_fail));

        // The pump's enables over every case above
        $display("case pump enables: every release of the cases above");
        record("switches only with the bias", switch_rises > 10 && switches_without_bias == 0,
               $sformatf("cp_en rose %0d times, %0d without bias_en", switch_rises,
                         switches_without_bias));
        if (short_leads == 0)
            lead_detail = $sformatf("bias_en at least %0.2f us ahead with a search, %0.2f us in band-hold",
                                    shortest_search_lead / 1000.0, shortest_hold_lead / 1000.0);
        else
            lead_detail = $sformatf("%0d short, last %s", short_leads, lead_detail);
        record("bias ahead of the switches", short_leads == 0 && shortest_search_lead < 1.0e9
               && shortest_hold_lead < 1.0e9, lead_detail);
        record("bias kept outside reset", bias_falls == 0,
               $sformatf("bias_en fell %0d times with both resets high", bias_falls));

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
