// Logic bench around the loop model
#include "loop.hpp"
#include "params.hpp"

#include <algorithm>
#include <cmath>
#include <cstdarg>
#include <cstdio>
#include <cstring>
#include <exception>
#include <functional>
#include <string>
#include <vector>

namespace {

using namespace nahir;

constexpr double us = 1e-6;
constexpr double ns = 1e-9;
constexpr double poll = 40 * ns;
constexpr double lock_limit = 40 * us;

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
    outcome.pass = watch.bias_lead >= least_lead && watch.switches_without_bias == 0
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

Outcome search_fail(const Parameters& p)
{
    Loop loop(p);
    Watch watch;
    loop.set_frequency_offset(600e6);
    power_up(loop, watch, setting_of(Mode::fractional, 27.9));
    advance(loop, watch, 60 * us);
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

Outcome amp_fail(const Parameters& p)
{
    Parameters never_high = p;
    for (auto& entry : never_high.amp_hi)
        entry.second = 0;

    Loop loop(never_high);
    Watch watch;
    power_up(loop, watch, setting_of(Mode::fractional, 27.9));
    advance(loop, watch, 60 * us);
    Status s = loop.status();
    int state = loop.spi_read(reg::state);
    Outcome outcome;
    outcome.pass = s.amp_fail && s.amp == 31 && !s.hold && s.cp_en && watch.reruns == 0
                   && state == 7;
    outcome.detail = format("amp_hi low at every code: state %d, hold %d, cp_en %d, %d reruns, %s",
                            state, s.hold, s.cp_en, watch.reruns, describe(s).c_str());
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
    outcome.pass = amp_stopped == 31 && after.first_lock >= 0 && s.lock;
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

// Isolated late events keep lock, a burst of four loses it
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
    advance(loop, after, 1 * us);
    Outcome outcome;
    outcome.pass = after.lock_lost && after.reruns == 1;
    outcome.detail = format("4 late events 30 ns apart: lock %s, %d reruns within 1 us",
                            after.lock_lost ? "lost" : "held", after.reruns);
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
    cases.push_back({"amp_fail", [&tt] { return amp_fail(tt); }});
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
