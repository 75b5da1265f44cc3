// Logic bench around the loop model
#include "analysis.hpp"
#include "blocks.hpp"
#include "loop.hpp"
#include "params.hpp"

#include <algorithm>
#include <cmath>
#include <cstdarg>
#include <cstdio>
#include <cstring>
#include <exception>
#include <functional>
#include <memory>
#include <string>
#include <vector>

namespace {

using namespace nahir;

constexpr double us = 1e-6;
constexpr double ns = 1e-9;
constexpr double poll = 40 * ns;
constexpr double lock_limit = 40 * us;

// Detector and sequencer times, in reference cycles of rtl/lock_detect.sv and rtl/sequencer.sv
constexpr double flag_loss_cycles = 150 * 4;
constexpr int late_loss_blocks = 8;
constexpr double bias_wait_cycles = 113 * 4;
constexpr double timeout_cycles = 600 * 4;

// Tail code that the watchdog forces
constexpr int starved_amp = 16;

struct Corners {
    Parameters tt;
    Parameters ss;
    Parameters ff;
};

// What the sequence did while the bench watched it
struct Watch {
    double reset = 0;
    double release = -1;
    double first_lock = -1;
    int releases = 0;
    int reruns = 0;
    bool released = false;
    bool lock_lost = false;
    double bias_rise = -1;
    double bias_lead = -1;
    int bias_falls = 0;
    int switches_without_bias = 0;
    int lock_with_fail = 0;
};

struct Outcome {
    bool pass = false;
    std::string detail;
};

std::string format(const char* pattern, ...) __attribute__((format(printf, 1, 2)));

std::string format(const char* pattern, ...)
{
    char text[512];
    va_list args;
    va_start(args, pattern);
    std::vsnprintf(text, sizeof text, pattern, args);
    va_end(args);
    return text;
}

double micro(double seconds)
{
    return seconds / us;
}

// Reference cycles in seconds at the corner's reference
double cycles_of(const Parameters& p, double cycles)
{
    return cycles / p.ref_hz;
}

// Advances the loop in small steps and records releases, reruns and lock
void advance(Loop& loop, Watch& watch, double duration,
             const std::function<void(Loop&, const Status&)>& hook = {})
{
    double stop = loop.status().time + duration;
    while (loop.status().time < stop) {
        loop.run_for(poll);
        Status s = loop.status();
        if (s.bias_en && watch.bias_rise < 0)
            watch.bias_rise = s.time;
        if (!s.bias_en && watch.bias_rise >= 0) {
            watch.bias_rise = -1;
            watch.bias_falls++;
        }
        if (s.cp_en && !s.bias_en)
            watch.switches_without_bias++;
        if (!s.hold && s.cp_en && !watch.released) {
            watch.released = true;
            watch.releases++;
            if (watch.release < 0) {
                watch.release = s.time;
                if (watch.bias_rise >= 0)
                    watch.bias_lead = s.time - watch.bias_rise;
            }
        } else if (s.hold && watch.released) {
            watch.released = false;
            watch.reruns++;
        }
        if (s.lock && (s.search_fail || s.amp_fail))
            watch.lock_with_fail++;
        if (s.lock && watch.first_lock < 0)
            watch.first_lock = s.time;
        if (!s.lock && watch.first_lock >= 0)
            watch.lock_lost = true;
        if (hook)
            hook(loop, s);
    }
}

Setting setting_of(Mode mode, double ndiv, int band_stored = 16, int amp_stored = 16)
{
    Setting setting;
    setting.mode = mode;
    setting.ndiv = ndiv;
    setting.band_stored = band_stored;
    setting.amp_stored = amp_stored;
    return setting;
}

// Powers up, writes the setting and releases rst_n
// The resets are raised and dropped first, because the Verilated flops see an asynchronous
// reset only on its falling edge and both resets start low.
void power_up(Loop& loop, Watch& watch, const Setting& setting)
{
    loop.set_por_n(true);
    loop.set_rst_n(true);
    loop.run_for(1 * ns);
    loop.set_por_n(false);
    loop.set_rst_n(false);
    loop.run_for(100 * ns);
    loop.set_por_n(true);
    loop.configure(setting);
    loop.run_for(100 * ns);
    loop.set_rst_n(true);
    watch = Watch{};
    watch.reset = loop.status().time;
}

double since_reset(const Watch& watch, double time)
{
    return micro(time - watch.reset);
}

std::string describe(const Status& s)
{
    return format("band %d, amp %d, trim %d, vtune %.3f V, fvco %.4f GHz, search_fail %d, "
                  "amp_fail %d, codes_stale %d",
                  s.band, s.amp, s.trim, s.vtune, s.fvco / 1e9, s.search_fail, s.amp_fail,
                  s.codes_stale);
}

// Lock from reset within 40 us with no rerun, then held for 10 us
Outcome check_lock(Loop& loop, Watch& watch, double limit = lock_limit)
{
    advance(loop, watch, limit);
    Outcome outcome;
    if (watch.first_lock < 0) {
        outcome.detail = format("no lock within %.0f us of reset, %d reruns, %s", micro(limit),
                                watch.reruns, describe(loop.status()).c_str());
        return outcome;
    }
    advance(loop, watch, 10 * us);
    Status s = loop.status();
    double lock_time = since_reset(watch, watch.first_lock);
    outcome.pass = watch.reruns == 0 && !watch.lock_lost && s.lock;
    outcome.detail = format("lock %.2f us after reset, release %.2f us, %d reruns, lock %s 10 us "
                            "later, %s",
                            lock_time, since_reset(watch, watch.release), watch.reruns,
                            watch.lock_lost ? "lost" : "held", describe(s).c_str());
    return outcome;
}

Outcome lock_from_reset(const Parameters& p, Mode mode, double ndiv, int band_stored = 16,
                        int amp_stored = 16)
{
    Loop loop(p);
    Watch watch;
    power_up(loop, watch, setting_of(mode, ndiv, band_stored, amp_stored));
    return check_lock(loop, watch);
}

// Codes that a locked fractional loop has found
struct Codes {
    bool found = false;
    int band = 0;
    int amp = 0;
    std::string detail;
};

Codes find_codes(const Parameters& p, double ndiv, double temperature_offset = 0)
{
    Loop loop(p);
    Watch watch;
    if (temperature_offset != 0)
        loop.set_temperature_offset(temperature_offset);
    power_up(loop, watch, setting_of(Mode::fractional, ndiv));
    advance(loop, watch, lock_limit);
    Status s = loop.status();
    Codes codes;
    codes.found = s.lock;
    codes.band = s.band;
    codes.amp = s.amp;
    codes.detail = format("codes from a fractional run: band %d, amp %d, lock %d", s.band, s.amp,
                          s.lock);
    return codes;
}

// The pump's bias enabled ahead of its switches: by the band search's 16 us from reset, and by
// the 3 us bias wait in band-hold, which skips the searches
Outcome pump_enables(const Parameters& p, Mode mode, double least_lead)
{
    Codes codes;
    if (mode == Mode::band_hold) {
        codes = find_codes(p, 27.9);
        if (!codes.found)
            return {false, codes.detail + ", so band-hold has no codes"};
    }
    Loop loop(p);
    Watch watch;
    power_up(loop, watch, mode == Mode::band_hold ? setting_of(mode, 27.9, codes.band, codes.amp)
                                                  : setting_of(mode, 27.9));
    advance(loop, watch, lock_limit);
    Status s = loop.status();
    Outcome outcome;
    // The lead is a whole number of polls, each time read as a sum in floating point, so it is
    // compared with a tolerance far under one poll
    outcome.pass = watch.bias_lead >= least_lead - 1e-3 * poll && watch.switches_without_bias == 0
                   && watch.bias_falls == 0 && s.bias_en && s.lock;
    outcome.detail = format("bias_en %.2f us ahead of the release (at least %.2f), cp_en without "
                            "bias_en at %d polls, bias_en fell %d times, lock %d",
                            micro(watch.bias_lead), micro(least_lead), watch.switches_without_bias,
                            watch.bias_falls, s.lock);
    return outcome;
}

Outcome band_hold_lock(const Parameters& p, double ndiv)
{
    Codes codes = find_codes(p, ndiv);
    if (!codes.found)
        return {false, codes.detail + ", so band-hold has no codes"};
    Loop loop(p);
    Watch watch;
    power_up(loop, watch, setting_of(Mode::band_hold, ndiv, codes.band, codes.amp));
    Outcome outcome = check_lock(loop, watch);
    Status s = loop.status();
    double release = since_reset(watch, watch.release);
    if (s.codes_stale || watch.release < 0 || release > 3.5)
        outcome.pass = false;
    outcome.detail += format(" (stored band %d, amp %d)", codes.band, codes.amp);
    return outcome;
}

// Codes found at one temperature end, reused in band-hold at the other
Outcome temperature_reuse(const Parameters& p, double found_at, double used_at, double ndiv)
{
    Codes codes = find_codes(p, ndiv, found_at - p.temp_c);
    if (!codes.found)
        return {false, format("no lock at %.0f C to take codes from (%s)", found_at,
                              codes.detail.c_str())};

    Loop loop(p);
    Watch watch;
    loop.set_temperature_offset(used_at - p.temp_c);
    power_up(loop, watch, setting_of(Mode::band_hold, ndiv, codes.band, codes.amp));
    Outcome outcome = check_lock(loop, watch);
    Status s = loop.status();
    if (s.codes_stale)
        outcome.pass = false;
    outcome.detail = format("band %d and amp %d found at %.0f C, used at %.0f C: ", codes.band,
                            codes.amp, found_at, used_at) + outcome.detail;
    return outcome;
}

Outcome stale_codes(const Parameters& p)
{
    Codes codes = find_codes(p, 27.4);
    if (!codes.found)
        return {false, codes.detail + ", so there are no 4.1 GHz codes"};

    Loop loop(p);
    Watch watch;
    power_up(loop, watch, setting_of(Mode::band_hold, 28.6, codes.band, codes.amp));
    advance(loop, watch, 80 * us);
    Status s = loop.status();
    Outcome outcome;
    outcome.pass = s.codes_stale && s.lock && watch.reruns >= 1 && s.band != codes.band;
    outcome.detail = format("codes for 4.1 GHz (band %d), N for 4.3 GHz: %d reruns, lock %d at "
                            "80 us, first lock %.2f us, %s",
                            codes.band, watch.reruns, s.lock,
                            watch.first_lock < 0 ? -1.0 : since_reset(watch, watch.first_lock),
                            describe(s).c_str());
    return outcome;
}

// Power up with the oscillator 600 MHz off, so that no band reaches the target, and run past
// the lock time-out
void run_past_reach(Loop& loop, Watch& watch)
{
    loop.set_frequency_offset(600e6);
    power_up(loop, watch, setting_of(Mode::fractional, 27.9));
    advance(loop, watch, 60 * us);
}

Outcome search_fail(const Parameters& p)
{
    Loop loop(p);
    Watch watch;
    run_past_reach(loop, watch);
    Status s = loop.status();
    int state = loop.spi_read(reg::state);
    Outcome outcome;
    outcome.pass = s.search_fail && (s.band == 31 || s.band == 0) && !s.hold && s.cp_en
                   && watch.first_lock < 0 && watch.reruns == 0 && state == 7;
    outcome.detail = format("oscillator 600 MHz high: state %d, hold %d, cp_en %d, %d reruns, "
                            "lock seen %d, %s",
                            state, s.hold, s.cp_en, watch.reruns, watch.first_lock >= 0,
                            describe(s).c_str());
    return outcome;
}

// Parameters whose detector never reads the swing as high
Parameters amp_hi_never(const Parameters& p)
{
    Parameters never_high = p;
    for (auto& entry : never_high.amp_hi)
        entry.second = 0;
    return never_high;
}

// Holds the oscillator offset from the target whenever the loop is released
std::function<void(Loop&, const Status&)> hold_off_when_released(double pinned)
{
    auto held = std::make_shared<bool>(false);
    return [pinned, held](Loop& l, const Status& s) {
        if (!s.hold && s.cp_en && !*held) {
            l.hold_oscillator_frequency(pinned);
            *held = true;
        } else if (s.hold && *held) {
            l.release_oscillator();
            *held = false;
        }
    };
}

// Calibrations that fail at a loop that can't lock: amp_fail at the time-out, then the stop
void run_amp_fail(Loop& loop, Watch& watch, double& fail_time, int& fail_rises)
{
    const Parameters& p = loop.parameters();
    auto hold_off = hold_off_when_released(27.9 * p.ref_hz + 10e6);
    bool was_failed = false;
    power_up(loop, watch, setting_of(Mode::fractional, 27.9));
    advance(loop, watch, 60 * us, [&](Loop& l, const Status& s) {
        hold_off(l, s);
        if (s.amp_fail && !was_failed) {
            fail_rises++;
            fail_time = s.time;
        }
        was_failed = s.amp_fail;
    });
}

Outcome amp_fail(const Parameters& p)
{
    Loop loop(amp_hi_never(p));
    Watch watch;
    double fail_time = -1;
    int fail_rises = 0;
    run_amp_fail(loop, watch, fail_time, fail_rises);
    Status s = loop.status();
    int state = loop.spi_read(reg::state);
    double after_release = fail_time < 0 || watch.release < 0 ? -1 : fail_time - watch.release;
    double timeout = cycles_of(p, timeout_cycles);
    Outcome outcome;
    outcome.pass = s.amp_fail && fail_rises == 1 && after_release >= timeout - 0.1 * us
                   && after_release <= timeout + 0.2 * us && s.amp == 31 && !s.search_fail
                   && !s.hold && s.cp_en && watch.first_lock < 0 && watch.reruns == 0
                   && state == 7;
    outcome.detail = format("amp_hi low at every code, oscillator 10 MHz off when released: "
                            "amp_fail %.2f us after the release (time-out %.2f us), rose %d "
                            "times, state %d, hold %d, cp_en %d, lock seen %d, %d reruns, %s",
                            micro(after_release), micro(timeout), fail_rises, state, s.hold,
                            s.cp_en, watch.first_lock >= 0, watch.reruns, describe(s).c_str());
    return outcome;
}

// Calibrations that fail at a loop that locks all the same: no amp_fail
Outcome amp_fail_lock(const Parameters& p)
{
    Loop loop(amp_hi_never(p));
    Watch watch;
    int fail_polls = 0;
    power_up(loop, watch, setting_of(Mode::fractional, 27.9));
    advance(loop, watch, 60 * us, [&](Loop&, const Status& s) { fail_polls += s.amp_fail; });
    Status s = loop.status();
    int state = loop.spi_read(reg::state);
    double lock_time = watch.first_lock < 0 ? -1 : since_reset(watch, watch.first_lock);
    Outcome outcome;
    outcome.pass = watch.first_lock >= 0 && lock_time <= micro(lock_limit) && s.lock
                   && !watch.lock_lost && fail_polls == 0 && s.amp == 31 && watch.reruns == 0
                   && state == 6;
    outcome.detail = format("amp_hi low at every code: lock %.2f us after reset, release %.2f "
                            "us, amp_fail high at %d polls in 60 us, state %d, %d reruns, %s",
                            lock_time, watch.release < 0 ? -1.0 : since_reset(watch, watch.release),
                            fail_polls, state, watch.reruns, describe(s).c_str());
    return outcome;
}

Outcome watchdog(const Parameters& p)
{
    Loop loop(p);
    Watch watch;
    power_up(loop, watch, setting_of(Mode::fractional, 27.9));
    advance(loop, watch, lock_limit);
    if (!loop.status().lock)
        return {false, "no lock before fdiv was stopped, " + describe(loop.status())};

    loop.stop_fdiv(true);
    advance(loop, watch, 1.5 * us);
    int amp_stopped = loop.status().amp;
    loop.stop_fdiv(false);

    Watch after;
    after.reset = loop.status().time;
    advance(loop, after, 45 * us);
    Status s = loop.status();
    Outcome outcome;
    outcome.pass = amp_stopped == starved_amp && after.first_lock >= 0 && s.lock;
    outcome.detail = format("fdiv stopped 1.5 us in lock: amp %d while stopped, lock again %.2f us "
                            "after fdiv returned, %s",
                            amp_stopped,
                            after.first_lock < 0 ? -1.0 : since_reset(after, after.first_lock),
                            describe(s).c_str());
    return outcome;
}

Outcome start_command(const Parameters& p)
{
    Loop loop(p);
    Watch watch;
    power_up(loop, watch, setting_of(Mode::fractional, 27.4));
    advance(loop, watch, lock_limit);
    Status low = loop.status();
    if (!low.lock)
        return {false, "no lock at 4.11 GHz before the start command, " + describe(low)};

    loop.configure(setting_of(Mode::fractional, 28.6));
    loop.start();
    Watch after;
    after.reset = loop.status().time;
    Outcome outcome = check_lock(loop, after);
    Status s = loop.status();
    double target = 28.6 * p.ref_hz;
    if (std::fabs(s.fvco - target) > 1e6 || s.band == low.band)
        outcome.pass = false;
    outcome.detail = format("from %.4f GHz (band %d) to %.4f GHz: ", low.fvco / 1e9, low.band,
                            target / 1e9) + outcome.detail;
    return outcome;
}

// Moves the reference by a share of a cycle at the loop's release
Outcome release_phase(const Parameters& p, double cycles)
{
    Loop loop(p);
    Watch watch;
    power_up(loop, watch, setting_of(Mode::fractional, 27.9));
    bool stepped = false;
    advance(loop, watch, lock_limit, [&](Loop& l, const Status& s) {
        if (!stepped && !s.hold && s.cp_en) {
            l.step_reference_phase(cycles);
            stepped = true;
        }
    });
    Outcome outcome;
    if (!stepped)
        return {false, "the loop was never released, " + describe(loop.status())};
    if (watch.first_lock < 0)
        return {false, format("no lock within 40 us of reset, %d reruns, %s", watch.reruns,
                              describe(loop.status()).c_str())};
    double lock_time = since_reset(watch, watch.first_lock);
    outcome.pass = watch.reruns == 0 && lock_time <= micro(lock_limit);
    outcome.detail = format("reference moved %.2f cycles at release: lock %.2f us after reset, "
                            "%d reruns, %s",
                            cycles, lock_time, watch.reruns, describe(loop.status()).c_str());
    return outcome;
}

// Oscillator pinned off the target whenever the loop is released
Outcome rail(const Parameters& p, double offset)
{
    Loop loop(p);
    Watch watch;
    power_up(loop, watch, setting_of(Mode::fractional, 27.9));
    double pinned = 27.9 * p.ref_hz + offset;
    bool held = false;
    advance(loop, watch, 80 * us, [&](Loop& l, const Status& s) {
        if (!s.hold && !held) {
            l.hold_oscillator_frequency(pinned);
            held = true;
        } else if (s.hold && held) {
            l.release_oscillator();
            held = false;
        }
    });
    Outcome outcome;
    outcome.pass = watch.first_lock < 0 && watch.releases > 0;
    outcome.detail = format("oscillator held at %.4f GHz while released: lock seen %d, %d "
                            "releases, %d reruns in 80 us",
                            pinned / 1e9, watch.first_lock >= 0, watch.releases, watch.reruns);
    return outcome;
}

// Locks a fractional loop from reset; false when it does not lock within 40 us
bool lock_first(Loop& loop, Watch& watch, double ndiv)
{
    power_up(loop, watch, setting_of(Mode::fractional, ndiv));
    advance(loop, watch, lock_limit);
    return loop.status().lock;
}

// Isolated late events and a short burst keep lock, late that persists loses it
Outcome late_events(const Parameters& p, bool burst)
{
    Loop loop(p);
    Watch watch;
    power_up(loop, watch, setting_of(Mode::fractional, 27.9));
    advance(loop, watch, lock_limit);
    if (!loop.status().lock)
        return {false, "no lock before the late events, " + describe(loop.status())};

    Watch after;
    after.first_lock = loop.status().time;
    after.released = true;
    if (!burst) {
        for (int i = 0; i < 3; ++i) {
            loop.inject_late();
            advance(loop, after, 2 * us);
        }
        advance(loop, after, 5 * us);
        Status s = loop.status();
        Outcome outcome;
        outcome.pass = s.lock && !after.lock_lost && after.reruns == 0;
        outcome.detail = format("3 late events 2 us apart: lock %s, %d reruns",
                                after.lock_lost ? "lost" : "held", after.reruns);
        return outcome;
    }
    for (int i = 0; i < 4; ++i) {
        loop.inject_late();
        loop.run_for(30 * ns);
    }
    advance(loop, after, 5 * us);
    Outcome outcome;
    outcome.pass = !after.lock_lost && after.reruns == 0 && loop.status().lock;
    outcome.detail = format("4 late events 30 ns apart: lock %s, %d reruns within 5 us",
                            after.lock_lost ? "lost" : "held", after.reruns);
    return outcome;
}

// late read in every block of 64 fdiv cycles loses lock within the detector's blocks and one more
Outcome late_persistent(const Parameters& p)
{
    Loop loop(p);
    Watch watch;
    if (!lock_first(loop, watch, 27.9))
        return {false, "no lock before the late events, " + describe(loop.status())};

    Watch after;
    after.first_lock = loop.status().time;
    after.released = true;
    double start = loop.status().time;
    double drop = -1;
    for (int i = 0; i < 60 && !after.lock_lost; ++i) {
        loop.inject_late();
        advance(loop, after, 0.2 * us);
        if (after.lock_lost)
            drop = loop.status().time - start;
    }
    advance(loop, after, 1 * us);
    double limit = cycles_of(p, (late_loss_blocks + 1) * 64) + 0.2 * us;
    Outcome outcome;
    outcome.pass = after.lock_lost && drop <= limit && after.reruns == 1;
    outcome.detail = format("late every 0.2 us in lock: lock lost %.2f us after the first (at "
                            "most %.2f), %d reruns",
                            micro(drop), micro(limit), after.reruns);
    return outcome;
}

// Every target from 4.1 to 4.3 GHz in 2 MHz steps locks from reset
Outcome landing_sweep(const Parameters& p)
{
    int misses = 0;
    int runs = 0;
    double slowest = 0;
    double vtune_low = 1e9;
    double vtune_high = -1e9;
    std::string first_miss;
    for (int step = 0; step <= 100; ++step) {
        double ndiv = (4.1e9 + step * 2e6) / p.ref_hz;
        Loop loop(p);
        Watch watch;
        power_up(loop, watch, setting_of(Mode::fractional, ndiv));
        advance(loop, watch, lock_limit);
        Status s = loop.status();
        runs++;
        if (watch.first_lock < 0 || watch.reruns != 0 || !s.lock) {
            if (misses++ == 0)
                first_miss = format("first miss at %.3f GHz: %s", ndiv * p.ref_hz / 1e9,
                                    describe(s).c_str());
            continue;
        }
        slowest = std::max(slowest, since_reset(watch, watch.first_lock));
        vtune_low = std::min(vtune_low, s.vtune);
        vtune_high = std::max(vtune_high, s.vtune);
    }
    Outcome outcome;
    outcome.pass = misses == 0;
    outcome.detail = format("%d of %d targets locked within 40 us with no rerun, slowest %.2f us, "
                            "vtune %.3f to %.3f V at lock",
                            runs - misses, runs, slowest, vtune_low, vtune_high);
    if (misses)
        outcome.detail += ", " + first_miss;
    return outcome;
}

// What a reference phase step did to a loop locked near one end of its landing range
struct StepRun {
    bool ran = false;
    bool pass = false;
    double vtune = 0;
    double flag_longest = 0;
    double late_span = 0;
    std::string detail;
};

// Moves the lock point to the end of the landing range on one side, by a slow frequency offset
// as the temperature gives it, then steps the reference phase
StepRun step_run(const Parameters& p, double ndiv, int side, double cycles)
{
    StepRun run;
    Loop loop(p);
    Watch watch;
    if (!lock_first(loop, watch, ndiv)) {
        run.detail = "no lock before the step, " + describe(loop.status());
        return run;
    }

    // Find the lock point
    Oscillator oscillator(p);
    Status locked = loop.status();
    int band = locked.band;
    double centre = oscillator.frequency(band, p.hold_v);
    double point_hz = centre + side * landing_range(p, band);
    double point_v = oscillator.vtune_for(band, point_hz);
    if (!std::isfinite(point_v)) {
        run.detail = format("band %d can't reach the landing end %.1f MHz from its centre", band,
                            side * landing_range(p, band) / 1e6);
        return run;
    }
    double offset = ndiv * p.ref_hz - oscillator.frequency(band, point_v);

    // Ramp the offset over 10 us, then settle for 10 us
    double ramp_start = loop.status().time;
    advance(loop, watch, 10 * us, [&](Loop& l, const Status& s) {
        l.set_frequency_offset(offset * std::min((s.time - ramp_start) / (10 * us), 1.0));
    });
    loop.set_frequency_offset(offset);
    advance(loop, watch, 10 * us);
    Status before = loop.status();
    run.vtune = before.vtune;
    if (!before.lock || watch.lock_lost || watch.reruns != 0) {
        run.detail = format("lock lost while the lock point moved to %.3f V, %s", point_v,
                            describe(before).c_str());
        return run;
    }

    // Step and watch the flag and the late reads
    run.ran = true;
    Watch after;
    after.first_lock = before.time;
    after.released = true;
    loop.step_reference_phase(cycles);
    double step_time = before.time;
    double flag_since = -1;
    double first_late = -1;
    double last_late = -1;
    std::int64_t late_reads = before.late_reads;
    double lowest = before.monitored;
    double highest = before.monitored;
    advance(loop, after, 60 * us, [&](Loop&, const Status& s) {
        bool flag = s.vtune_low || s.vtune_high;
        if (flag && flag_since < 0)
            flag_since = s.time;
        if (flag_since >= 0)
            run.flag_longest = std::max(run.flag_longest, s.time - flag_since);
        if (!flag)
            flag_since = -1;
        if (s.late_reads != late_reads) {
            if (first_late < 0)
                first_late = s.time;
            last_late = s.time;
            late_reads = s.late_reads;
        }
        lowest = std::min(lowest, s.monitored);
        highest = std::max(highest, s.monitored);
    });
    Status s = loop.status();
    run.late_span = first_late < 0 ? 0 : last_late - first_late;
    run.pass = !after.lock_lost && s.lock && after.reruns == 0 && s.band == band
               && !s.vtune_low && !s.vtune_high;
    run.detail = format("band %d, lock point %.3f V (landing end %+.1f MHz), monitored vtune %.3f to "
                        "%.3f V, flag set %.2f us at most, late reads over %.2f us from %.2f us "
                        "after the step, lock %s, %d reruns, band %d after",
                        band, before.vtune, side * landing_range(p, band) / 1e6, lowest, highest,
                        micro(run.flag_longest), micro(run.late_span),
                        first_late < 0 ? 0.0 : micro(first_late - step_time),
                        after.lock_lost ? "lost" : "held", after.reruns, s.band);
    return run;
}

Outcome reference_step(const Parameters& p, double ndiv, int side)
{
    StepRun run = step_run(p, ndiv, side, 0.2);
    return {run.pass, run.detail};
}

// The step's longest flag and late stretches against the detector's times
Outcome step_flag_time(const std::vector<const Parameters*>& corners)
{
    double flag_worst = 0;
    double late_worst = 0;
    int lost = 0;
    std::string flag_at;
    std::string late_at;
    std::string first_loss;
    for (const Parameters* p : corners) {
        for (double ndiv : {27.34, 27.9, 28.01, 28.66}) {
            for (int side : {-1, 1}) {
                StepRun run = step_run(*p, ndiv, side, 0.2);
                std::string where = format("%s, N = %.2f, %s end", p->corner.c_str(), ndiv,
                                           side < 0 ? "low" : "high");
                if (!run.pass && lost++ == 0)
                    first_loss = where + ": " + run.detail;
                if (run.flag_longest > flag_worst) {
                    flag_worst = run.flag_longest;
                    flag_at = where;
                }
                if (run.late_span > late_worst) {
                    late_worst = run.late_span;
                    late_at = where;
                }
            }
        }
    }
    const Parameters& p = *corners.front();
    double flag_time = cycles_of(p, flag_loss_cycles);
    double late_time = cycles_of(p, late_loss_blocks * 64);
    Outcome outcome;
    outcome.pass = lost == 0 && flag_worst < flag_time && late_worst < late_time;
    outcome.detail = format("flag set %.2f us at most (%s) against %.2f us, late reads over %.2f "
                            "us at most (%s) against %.2f us, %d of 24 lost lock",
                            micro(flag_worst), flag_at.c_str(), micro(flag_time),
                            micro(late_worst), late_at.c_str(), micro(late_time), lost);
    if (!first_loss.empty())
        outcome.detail += ", first " + first_loss;
    return outcome;
}

// Largest step of 0.05-cycle resolution that keeps lock at every corner, N and landing end
Outcome largest_step(const std::vector<const Parameters*>& corners)
{
    double kept = 0;
    std::string first_loss;
    for (int k = 1; k <= 19 && first_loss.empty(); ++k) {
        double cycles = 0.05 * k;
        for (const Parameters* p : corners) {
            for (double ndiv : {27.34, 27.9, 28.01, 28.66}) {
                for (int side : {-1, 1}) {
                    if (!first_loss.empty())
                        continue;
                    StepRun run = step_run(*p, ndiv, side, cycles);
                    if (!run.pass && first_loss.empty())
                        first_loss = format("%.2f cycles lose lock at %s, N = %.2f, %s end: %s",
                                            cycles, p->corner.c_str(), ndiv,
                                            side < 0 ? "low" : "high", run.detail.c_str());
                }
            }
        }
        if (first_loss.empty())
            kept = cycles;
    }
    Outcome outcome;
    outcome.pass = kept >= 0.2;
    outcome.detail = format("largest step kept at every corner, N and landing end %.2f cycles", kept);
    if (!first_loss.empty())
        outcome.detail += ", " + first_loss;
    return outcome;
}

// Oscillator held off the target from lock on, and again at every later release
Outcome held_off(const Parameters& p, double offset)
{
    Loop loop(p);
    Watch watch;
    double ndiv = 27.9;
    if (!lock_first(loop, watch, ndiv))
        return {false, "no lock before the hold, " + describe(loop.status())};

    double pinned = ndiv * p.ref_hz + offset;
    double allowance = cycles_of(p, flag_loss_cycles) + 0.15 * us;
    double hold_time = loop.status().time;
    double drop = -1;
    double flag_since = -1;
    double lock_time = 0;
    double lock_since = -1;
    double longest_lock = 0;
    double longest_flag_in_lock = 0;
    bool held = true;
    loop.hold_oscillator_frequency(pinned);
    Watch after;
    after.first_lock = hold_time;
    after.released = true;
    advance(loop, after, 100 * us, [&](Loop& l, const Status& s) {
        if (!s.hold && !held) {
            l.hold_oscillator_frequency(pinned);
            held = true;
        } else if (s.hold && held) {
            l.release_oscillator();
            held = false;
        }
        bool flag = s.vtune_low || s.vtune_high;
        if (flag && flag_since < 0)
            flag_since = s.time;
        if (!flag)
            flag_since = -1;
        if (s.lock && lock_since < 0)
            lock_since = s.time;
        if (!s.lock)
            lock_since = -1;
        if (s.lock) {
            lock_time += poll;
            longest_lock = std::max(longest_lock, s.time - lock_since);
            if (flag_since >= 0)
                longest_flag_in_lock = std::max(longest_flag_in_lock, s.time - flag_since);
        } else if (drop < 0) {
            drop = s.time - hold_time;
        }
    });
    Outcome outcome;
    outcome.pass = drop >= 0 && longest_flag_in_lock <= allowance;
    outcome.detail = format("oscillator held %+.0f MHz off: lock fell %.2f us after the hold, lock "
                            "high %.2f us of 100 us and %.2f us at most in one stretch, flag set "
                            "in lock for %.2f us at most (allowed %.2f), %d reruns",
                            offset / 1e6, drop < 0 ? -1.0 : micro(drop), micro(lock_time),
                            micro(longest_lock), micro(longest_flag_in_lock), micro(allowance),
                            after.reruns);
    return outcome;
}

// Polls of a stopped fdiv, once the watchdog has had its time, that show lock, an amp code
// other than the watchdog's, or fdiv_lost low
struct StoppedFdiv {
    double start = 0;
    double gate = 0;
    int lock_late = 0;
    int amp_wrong = 0;
    int lost_missing = 0;

    StoppedFdiv(const Parameters& p, Loop& loop)
        : start(loop.status().time), gate(cycles_of(p, 64 + 8) + 0.1 * us)
    {
        loop.stop_fdiv(true);
    }

    void operator()(Loop&, const Status& s)
    {
        if (s.time - start < gate)
            return;
        lock_late += s.lock;
        amp_wrong += s.amp != starved_amp;
        lost_missing += !s.fdiv_lost;
    }

    bool clean() const { return lock_late == 0 && amp_wrong == 0 && lost_missing == 0; }
};

// fdiv stopped in lock for a while; the restart loads band 16 before the amplitude calibration
Outcome fdiv_stop(const Parameters& p, double stop)
{
    Loop loop(p);
    Watch watch;
    if (!lock_first(loop, watch, 27.9))
        return {false, "no lock before fdiv stopped, " + describe(loop.status())};

    // Stop fdiv and watch lock, amp and fdiv_lost
    StoppedFdiv stopped(p, loop);
    auto stopped_watch = [&stopped](Loop& l, const Status& s) { stopped(l, s); };
    advance(loop, watch, std::min(stop, 1 * us), stopped_watch);
    int status_read = loop.spi_read(reg::status);
    if (stop > loop.status().time - stopped.start)
        advance(loop, watch, stop - (loop.status().time - stopped.start), stopped_watch);
    loop.stop_fdiv(false);

    // Follow the restart
    int band_at_calibration = -1;
    int state = -1;
    for (int i = 0; i < 8 && band_at_calibration < 0; ++i) {
        state = loop.spi_read(reg::state);
        if (state == 2)
            band_at_calibration = loop.status().band;
    }
    Watch restart;
    restart.reset = loop.status().time;
    advance(loop, restart, 45 * us);
    Status s = loop.status();
    bool flags_kept = s.fdiv_lost && !s.search_fail && !s.amp_fail;

    // A start command clears fdiv_lost
    loop.start();
    advance(loop, restart, 1 * us);
    bool cleared = !loop.status().fdiv_lost;

    Outcome outcome;
    outcome.pass = stopped.clean() && (status_read & 0x11) == 0x10 && band_at_calibration == 16
                   && restart.first_lock >= 0 && s.lock && flags_kept && cleared;
    outcome.detail = format("fdiv stopped %.1f us in lock: after %.2f us, lock high at %d polls, "
                            "amp off %d at %d, fdiv_lost low at %d; status 0x%02x while stopped; "
                            "band %d in the amplitude calibration; lock again %.2f us after fdiv "
                            "returned; fdiv_lost %d, search_fail %d, amp_fail %d; fdiv_lost after "
                            "start %d",
                            micro(stop), micro(stopped.gate), stopped.lock_late, starved_amp,
                            stopped.amp_wrong, stopped.lost_missing, status_read, band_at_calibration,
                            restart.first_lock < 0 ? -1.0 : since_reset(restart, restart.first_lock),
                            s.fdiv_lost, s.search_fail, s.amp_fail, !cleared);
    return outcome;
}

// fdiv stopped for good in lock: lock gated, fdiv_lost, the middle amp code held
Outcome fdiv_dead(const Parameters& p)
{
    Loop loop(p);
    Watch watch;
    if (!lock_first(loop, watch, 27.9))
        return {false, "no lock before fdiv stopped, " + describe(loop.status())};
    StoppedFdiv stopped(p, loop);
    advance(loop, watch, 50 * us, [&stopped](Loop& l, const Status& s) { stopped(l, s); });
    int status_read = loop.spi_read(reg::status);

    // The start command can't clear the record while fdiv stays stopped
    loop.start();
    advance(loop, watch, 5 * us);
    Status s = loop.status();
    Outcome outcome;
    outcome.pass = stopped.clean() && (status_read & 0x11) == 0x10 && s.fdiv_lost && !s.lock
                   && s.amp == starved_amp;
    outcome.detail = format("fdiv stopped for 50 us: from %.2f us on, lock high at %d polls, amp "
                            "off %d at %d, fdiv_lost low at %d; status 0x%02x; after a start "
                            "command fdiv_lost %d, amp %d",
                            micro(stopped.gate), stopped.lock_late, starved_amp, stopped.amp_wrong,
                            stopped.lost_missing, status_read, s.fdiv_lost, s.amp);
    return outcome;
}

// Stop fdiv for 3 us and run on for 60 us: the polls with the fail flag low, and whether the
// watchdog's restart loaded band 16
template <typename Flag, typename Hook>
std::pair<int, bool> restart_with_fdiv_stopped(Loop& loop, Watch& watch, Flag flag, Hook hook)
{
    int dropped = 0;
    bool band_16 = false;
    loop.stop_fdiv(true);
    auto keep = [&](Loop& l, const Status& s) {
        hook(l, s);
        dropped += !flag(s);
        band_16 = band_16 || (s.hold && s.band == 16);
    };
    advance(loop, watch, 3 * us, keep);
    loop.stop_fdiv(false);
    advance(loop, watch, 60 * us, keep);
    return {dropped, band_16};
}

// fdiv stopped in the stop after search_fail: the flags stay, and the restart stops again
Outcome fdiv_stop_after_fail(const Parameters& p)
{
    Loop loop(p);
    Watch watch;
    run_past_reach(loop, watch);
    Status failed = loop.status();
    if (!failed.search_fail)
        return {false, "no search_fail before fdiv stopped, " + describe(failed)};

    auto [fail_dropped, band_16] = restart_with_fdiv_stopped(
        loop, watch, [](const Status& s) { return s.search_fail; }, [](Loop&, const Status&) {});
    Status s = loop.status();
    int state = loop.spi_read(reg::state);
    Outcome outcome;
    outcome.pass = fail_dropped == 0 && band_16 && s.fdiv_lost && state == 7 && !s.hold
                   && s.cp_en && (s.band == 31 || s.band == 0) && watch.first_lock < 0
                   && watch.lock_with_fail == 0;
    outcome.detail = format("search_fail low at %d polls, band 16 through the restart %d, "
                            "fdiv_lost %d, state %d, hold %d, cp_en %d, lock seen %d, %s",
                            fail_dropped, band_16, s.fdiv_lost, state, s.hold, s.cp_en,
                            watch.first_lock >= 0, describe(s).c_str());
    return outcome;
}

// fdiv stopped in the stop after amp_fail: the flag stays, and the restart stops again
Outcome fdiv_stop_after_amp_fail(const Parameters& p)
{
    Loop loop(amp_hi_never(p));
    Watch watch;
    double fail_time = -1;
    int fail_rises = 0;
    run_amp_fail(loop, watch, fail_time, fail_rises);
    Status failed = loop.status();
    if (!failed.amp_fail)
        return {false, "no amp_fail before fdiv stopped, " + describe(failed)};

    auto hold_off = hold_off_when_released(27.9 * p.ref_hz + 10e6);
    auto [fail_dropped, band_16] = restart_with_fdiv_stopped(
        loop, watch, [](const Status& s) { return s.amp_fail; }, hold_off);
    Status s = loop.status();
    int state = loop.spi_read(reg::state);
    Outcome outcome;
    outcome.pass = fail_dropped == 0 && band_16 && s.fdiv_lost && state == 7 && !s.hold
                   && s.cp_en && s.amp == 31 && watch.first_lock < 0 && watch.lock_with_fail == 0;
    outcome.detail = format("amp_fail low at %d polls, band 16 through the restart %d, "
                            "fdiv_lost %d, state %d, hold %d, cp_en %d, lock seen %d, %s",
                            fail_dropped, band_16, s.fdiv_lost, state, s.hold, s.cp_en,
                            watch.first_lock >= 0, describe(s).c_str());
    return outcome;
}

// Target past an end band's centre by offset: lands at that band and locks
Outcome past_centre(const Parameters& p, int band, double offset)
{
    Oscillator oscillator(p);
    int side = band == 0 ? 1 : -1;
    double target = oscillator.frequency(band, p.hold_v) + side * offset;
    Loop loop(p);
    Watch watch;
    power_up(loop, watch, setting_of(Mode::fractional, target / p.ref_hz));
    Outcome outcome = check_lock(loop, watch);
    Status s = loop.status();
    if (s.band != band || s.search_fail || watch.lock_with_fail != 0)
        outcome.pass = false;
    double reach = oscillator.frequency(band, side > 0 ? 0.85 : 0.35)
                   - oscillator.frequency(band, p.hold_v);
    outcome.detail = format("target %.4f GHz, %.0f MHz past band %d's centre (reach %+.1f MHz): ",
                            target / 1e9, offset / 1e6, band, reach / 1e6) + outcome.detail;
    return outcome;
}

// Target 1 MHz past an end band's reach: search_fail at the time-out, then the stop
Outcome past_reach(const Parameters& p, int band)
{
    Oscillator oscillator(p);
    double target = band == 0 ? oscillator.frequency(band, 0.85) + 1e6
                              : oscillator.frequency(band, 0.35) - 1e6;
    Loop loop(p);
    Watch watch;
    double fail_time = -1;
    power_up(loop, watch, setting_of(Mode::fractional, target / p.ref_hz));
    advance(loop, watch, 80 * us, [&](Loop&, const Status& s) {
        if (s.search_fail && fail_time < 0)
            fail_time = s.time;
    });
    Status s = loop.status();
    int state = loop.spi_read(reg::state);
    double after_release = fail_time < 0 || watch.release < 0 ? -1 : fail_time - watch.release;
    Outcome outcome;
    outcome.pass = s.search_fail && s.band == band && state == 7 && !s.hold && s.cp_en
                   && watch.first_lock < 0 && watch.reruns == 0 && s.reruns == 0
                   && after_release >= cycles_of(p, timeout_cycles) - 0.1 * us;
    outcome.detail = format("target %.4f GHz, 1 MHz past band %d's reach: search_fail %.2f us "
                            "after the release, state %d, hold %d, cp_en %d, lock seen %d, "
                            "%d reruns, %s",
                            target / 1e9, band, micro(after_release), state, s.hold, s.cp_en,
                            watch.first_lock >= 0, watch.reruns, describe(s).c_str());
    return outcome;
}

// A rerun holds vtune for the bias time before the band search counts
Outcome rerun_wait(const Parameters& p, bool after_loss)
{
    Loop loop(p);
    Watch watch;
    double ndiv = 27.9;
    double pinned = ndiv * p.ref_hz + 5e6;
    if (after_loss) {
        if (!lock_first(loop, watch, ndiv))
            return {false, "no lock before the loss, " + describe(loop.status())};
        loop.hold_oscillator_frequency(pinned);
    } else {
        power_up(loop, watch, setting_of(Mode::fractional, ndiv));
    }

    // Hold the oscillator off while released, and time the first count after the rerun
    bool held = after_loss;
    double hold_rise = -1;
    double first_gate = -1;
    advance(loop, watch, 80 * us, [&](Loop& l, const Status& s) {
        if (!s.hold && s.cp_en && !held && hold_rise < 0) {
            l.hold_oscillator_frequency(pinned);
            held = true;
        } else if (s.hold && held) {
            l.release_oscillator();
            held = false;
            if (hold_rise < 0)
                hold_rise = s.time;
        }
        if (hold_rise >= 0 && first_gate < 0 && s.fcnt_gate)
            first_gate = s.time;
    });
    Status s = loop.status();
    int status_read = loop.spi_read(reg::status);
    double wait = first_gate < 0 || hold_rise < 0 ? -1 : first_gate - hold_rise;
    Outcome outcome;
    outcome.pass = wait >= cycles_of(p, bias_wait_cycles) && s.reruns == 1
                   && (status_read >> 5) == 1 && s.lock;
    outcome.detail = format("rerun after a %s: first count %.2f us after hold rose (bias time "
                            "%.2f us), reruns %d, status 0x%02x, lock %d at the end",
                            after_loss ? "loss" : "time-out", micro(wait),
                            micro(cycles_of(p, bias_wait_cycles)), s.reruns, status_read, s.lock);
    return outcome;
}

// The rerun count saturates at 7
Outcome rerun_count(const Parameters& p)
{
    Loop loop(p);
    Watch watch;
    double pinned = 27.9 * p.ref_hz + 10e6;
    bool held = false;
    int highest = 0;
    int wrapped = 0;
    power_up(loop, watch, setting_of(Mode::fractional, 27.9));
    advance(loop, watch, 320 * us, [&](Loop& l, const Status& s) {
        if (!s.hold && !held) {
            l.hold_oscillator_frequency(pinned);
            held = true;
        } else if (s.hold && held) {
            l.release_oscillator();
            held = false;
        }
        wrapped += s.reruns < highest;
        highest = std::max(highest, s.reruns);
    });
    int status_read = loop.spi_read(reg::status);
    Outcome outcome;
    outcome.pass = watch.reruns >= 8 && highest == 7 && wrapped == 0 && (status_read >> 5) == 7;
    outcome.detail = format("oscillator held 10 MHz off at every release: %d reruns in 320 us, "
                            "count %d at most, fell %d times, status 0x%02x",
                            watch.reruns, highest, wrapped, status_read);
    return outcome;
}

struct Case {
    std::string name;
    std::function<Outcome()> run;
};

}  // namespace

int main(int argc, char** argv)
{
    std::string tt_path, ss_path, ff_path, only;
    for (int i = 1; i < argc; ++i) {
        std::string arg = argv[i];
        if (i + 1 < argc && arg == "--tt")
            tt_path = argv[++i];
        else if (i + 1 < argc && arg == "--ss")
            ss_path = argv[++i];
        else if (i + 1 < argc && arg == "--ff")
            ff_path = argv[++i];
        else if (i + 1 < argc && arg == "--case")
            only = argv[++i];
        else {
            std::fprintf(stderr, "usage: logic_bench --tt FILE --ss FILE --ff FILE [--case NAME]\n");
            return 2;
        }
    }
    if (tt_path.empty() || ss_path.empty() || ff_path.empty()) {
        std::fprintf(stderr, "logic_bench: --tt, --ss and --ff are all required\n");
        return 2;
    }

    // Read the parameters
    Corners corners;
    try {
        corners.tt = read_parameters(tt_path);
        corners.ss = read_parameters(ss_path);
        corners.ff = read_parameters(ff_path);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "logic_bench: %s\n", error.what());
        std::printf("FAIL parameters: %s\n", error.what());
        std::printf("0 passed, 1 failed\n");
        return 1;
    }
    const Parameters& tt = corners.tt;

    // List the cases
    std::vector<Case> cases;
    for (double ndiv : {27.4, 27.9, 28.6}) {
        cases.push_back({format("lock_fractional_%.1f", ndiv),
                         [&tt, ndiv] { return lock_from_reset(tt, Mode::fractional, ndiv); }});
        cases.push_back({format("lock_band_hold_%.1f", ndiv),
                         [&tt, ndiv] { return band_hold_lock(tt, ndiv); }});
    }
    // Integer mode ignores FRAC, so it reaches only N = 26 and 28
    for (double ndiv : {26.0, 28.0})
        cases.push_back({format("lock_integer_%.1f", ndiv),
                         [&tt, ndiv] { return lock_from_reset(tt, Mode::integer, ndiv); }});
    cases.push_back({"search_fail", [&tt] { return search_fail(tt); }});
    cases.push_back({"watchdog", [&tt] { return watchdog(tt); }});
    cases.push_back({"start_4.1_to_4.3", [&tt] { return start_command(tt); }});
    for (auto* corner : {&corners.ss, &corners.ff}) {
        const Parameters& p = *corner;
        cases.push_back({"cold_codes_hot_" + p.corner,
                         [&p] { return temperature_reuse(p, -40, 125, 27.9); }});
        cases.push_back({"hot_codes_cold_" + p.corner,
                         [&p] { return temperature_reuse(p, 125, -40, 27.9); }});
    }
    cases.push_back({"stale_codes", [&tt] { return stale_codes(tt); }});
    for (double cycles : {0.25, 0.5, 0.75, 0.95})
        cases.push_back({format("release_phase_%.2f", cycles),
                         [&tt, cycles] { return release_phase(tt, cycles); }});
    cases.push_back({"landing_sweep", [&tt] { return landing_sweep(tt); }});
    cases.push_back({"rail_10mhz_high", [&tt] { return rail(tt, 10e6); }});
    cases.push_back({"rail_10mhz_low", [&tt] { return rail(tt, -10e6); }});
    cases.push_back({"late_isolated", [&tt] { return late_events(tt, false); }});
    cases.push_back({"late_burst", [&tt] { return late_events(tt, true); }});
    cases.push_back({"late_persistent", [&tt] { return late_persistent(tt); }});

    // Lock detection and failures at the corners
    std::vector<const Parameters*> all = {&corners.tt, &corners.ss, &corners.ff};
    for (const Parameters* corner : all) {
        const Parameters& p = *corner;
        for (double ndiv : {27.34, 27.9, 28.01, 28.66})
            for (int side : {-1, 1})
                cases.push_back({format("step_0.2_%s_%.2f_%s", p.corner.c_str(), ndiv,
                                        side < 0 ? "low" : "high"),
                                 [&p, ndiv, side] { return reference_step(p, ndiv, side); }});
    }
    cases.push_back({"step_flag_time", [all] { return step_flag_time(all); }});
    cases.push_back({"step_largest", [all] { return largest_step(all); }});
    cases.push_back({"held_off_+1mhz_tt", [&tt] { return held_off(tt, 1e6); }});
    cases.push_back({"held_off_-1mhz_tt", [&tt] { return held_off(tt, -1e6); }});
    for (auto* corner : {&corners.ss, &corners.ff}) {
        const Parameters& p = *corner;
        for (double mhz : {1.0, 2.0, 3.0, 5.0})
            for (double sign : {1.0, -1.0})
                cases.push_back({format("held_off_%+.0fmhz_%s", sign * mhz, p.corner.c_str()),
                                 [&p, mhz, sign] { return held_off(p, sign * mhz * 1e6); }});
        cases.push_back({"fdiv_stop_3us_" + p.corner, [&p] { return fdiv_stop(p, 3 * us); }});
        cases.push_back({"fdiv_dead_" + p.corner, [&p] { return fdiv_dead(p); }});
        cases.push_back({"fdiv_stop_after_search_fail_" + p.corner,
                         [&p] { return fdiv_stop_after_fail(p); }});
        cases.push_back({"fdiv_stop_after_amp_fail_" + p.corner,
                         [&p] { return fdiv_stop_after_amp_fail(p); }});
    }
    for (const Parameters* corner : all) {
        const Parameters& p = *corner;
        cases.push_back({"amp_fail_" + p.corner, [&p] { return amp_fail(p); }});
        cases.push_back({"amp_fail_lock_" + p.corner, [&p] { return amp_fail_lock(p); }});
    }
    for (const Parameters* corner : all) {
        const Parameters& p = *corner;
        for (int band : {0, 31}) {
            for (double mhz : {1.0, 5.0, 26.0})
                cases.push_back({format("past_centre_%.0fmhz_band%d_%s", mhz, band, p.corner.c_str()),
                                 [&p, band, mhz] { return past_centre(p, band, mhz * 1e6); }});
            cases.push_back({format("past_reach_band%d_%s", band, p.corner.c_str()),
                             [&p, band] { return past_reach(p, band); }});
        }
    }
    cases.push_back({"rerun_wait_after_loss", [&tt] { return rerun_wait(tt, true); }});
    cases.push_back({"rerun_wait_after_timeout", [&tt] { return rerun_wait(tt, false); }});
    cases.push_back({"rerun_count", [&tt] { return rerun_count(tt); }});
    cases.push_back({"pump_enables_fractional",
                     [&tt] { return pump_enables(tt, Mode::fractional, 16 * us); }});
    cases.push_back({"pump_enables_band_hold",
                     [&tt] { return pump_enables(tt, Mode::band_hold, 3 * us); }});

    // Run them
    int passed = 0;
    int failed = 0;
    for (const Case& c : cases) {
        if (!only.empty() && c.name != only)
            continue;
        std::fprintf(stderr, "case %s\n", c.name.c_str());
        Outcome outcome;
        try {
            outcome = c.run();
        } catch (const std::exception& error) {
            outcome = {false, std::string("could not run: ") + error.what()};
        }
        std::printf("%s %s: %s\n", outcome.pass ? "PASS" : "FAIL", c.name.c_str(),
                    outcome.detail.c_str());
        std::fflush(stdout);
        (outcome.pass ? passed : failed)++;
    }
    if (passed + failed == 0) {
        std::printf("FAIL case: no case named %s\n", only.c_str());
        failed = 1;
    }
    std::printf("%d passed, %d failed\n", passed, failed);
    return 0;
}
