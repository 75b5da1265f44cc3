// nahir_model command line
#include "analysis.hpp"
#include "blocks.hpp"
#include "logic.hpp"
#include "loop.hpp"
#include "noise.hpp"
#include "params.hpp"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <optional>
#include <sstream>
#include <stdexcept>
#include <string>
#include <tuple>
#include <vector>

namespace {

using namespace nahir;

constexpr double pi = 3.14159265358979323846;
constexpr double lock_error = 10e-12;
constexpr double settle_hold = 10e-6;
constexpr double run_limit = 150e-6;
constexpr double transistor_cost_per_cycle = 3935.0 / (0.3e-6 * 150e6);
constexpr int spur_cycles = 8192;
constexpr double step_window = 15e-6;
constexpr double low_hz = 10e3;
constexpr double high_hz = 75e6;
constexpr int sweep_first = 2733;
constexpr int sweep_last = 2867;

struct Options {
    std::string params;
    std::string mode = "frac";
    double ndiv = 27.9;
    double ref = 0;
    double step_phase = 0.2;
    bool sweep = false;
    std::string agreement;
    std::string agreement_out;
    std::string trace;
    std::string noise;
    std::string far_end;
};

[[noreturn]] void usage(const std::string& message)
{
    std::fprintf(stderr, "nahir_model: %s\n", message.c_str());
    std::fprintf(stderr,
                 "usage: nahir_model --params FILE [--mode frac|int|hold] [--ndiv N] [--ref HZ]\n"
                 "                   [--step-phase CYCLES] [--trace FILE] [--noise FILE]\n"
                 "       nahir_model --params FILE --sweep [--far-end FILE]\n"
                 "       nahir_model --params FILE --agreement STATE_FILE --agreement-out FILE\n");
    std::exit(2);
}

double number(const std::string& option, const std::string& text)
{
    char* end = nullptr;
    double value = std::strtod(text.c_str(), &end);
    if (end == text.c_str() || *end != '\0' || !std::isfinite(value))
        usage(option + " needs a number, not '" + text + "'");
    return value;
}

Options parse(int argc, char** argv)
{
    Options o;
    for (int i = 1; i < argc; ++i) {
        std::string arg = argv[i];
        auto value = [&]() -> std::string {
            if (i + 1 >= argc)
                usage(arg + " needs a value");
            return argv[++i];
        };
        if (arg == "--params")
            o.params = value();
        else if (arg == "--mode")
            o.mode = value();
        else if (arg == "--ndiv")
            o.ndiv = number(arg, value());
        else if (arg == "--ref")
            o.ref = number(arg, value());
        else if (arg == "--step-phase")
            o.step_phase = number(arg, value());
        else if (arg == "--sweep")
            o.sweep = true;
        else if (arg == "--far-end")
            o.far_end = value();
        else if (arg == "--agreement")
            o.agreement = value();
        else if (arg == "--agreement-out")
            o.agreement_out = value();
        else if (arg == "--trace")
            o.trace = value();
        else if (arg == "--noise")
            o.noise = value();
        else
            usage("unknown option " + arg);
    }
    if (o.params.empty())
        usage("--params is required");
    if (o.mode != "frac" && o.mode != "int" && o.mode != "hold")
        usage("--mode must be frac, int or hold");
    if (!o.far_end.empty() && !o.sweep)
        usage("--far-end needs --sweep");
    if (!o.agreement.empty() && o.agreement_out.empty())
        usage("--agreement needs --agreement-out");
    if (o.ndiv < 20 || o.ndiv > 62)
        usage("--ndiv out of the divider's range");
    return o;
}

void print(const char* name, double value)
{
    std::printf("%s = %.6g\n", name, value);
}

Mode mode_of(const std::string& text)
{
    return text == "int" ? Mode::integer : text == "hold" ? Mode::band_hold : Mode::fractional;
}

// Lowest amp code at which the comparator reads high, as the calibration would end
int calibrated_amp(const Parameters& p)
{
    for (auto& [code, level] : p.amp_hi)
        if (level && code >= p.osc_start)
            return code;
    return 31;
}

// Powers up, programs the registers and releases rst_n; returns the release time
double start_from_reset(Loop& loop, const Options& o, const Parameters& p)
{
    Setting setting;
    setting.mode = mode_of(o.mode);
    setting.ndiv = o.ndiv;
    setting.band_stored = nearest_band(p, o.ndiv * p.ref_hz);
    setting.amp_stored = calibrated_amp(p);
    loop.run_for(100e-9);
    loop.set_por_n(true);
    loop.configure(setting);
    loop.run_for(100e-9);
    loop.set_rst_n(true);
    return loop.status().time;
}

// Settling of e about its final mean, as the lock rows take it
struct Settling {
    double since = -1;
    double final_mean = 0;
};

// First time of the last stretch within the lock error of e's final mean, once that stretch
// has lasted settle_hold; the final mean is taken over its last settle_hold / 2
Settling settled_since(const std::vector<TracePoint>& points, double now)
{
    Settling result;
    double sum = 0;
    int count = 0;
    for (auto point = points.rbegin(); point != points.rend() && now - point->time < settle_hold / 2; ++point) {
        if (!std::isfinite(point->phase_error))
            return result;
        sum += point->phase_error;
        ++count;
    }
    if (count == 0)
        return result;
    result.final_mean = sum / count;

    double since = -1;
    for (const auto& point : points) {
        bool inside = std::isfinite(point.phase_error)
                      && std::fabs(point.phase_error - result.final_mean) < lock_error;
        if (!inside)
            since = -1;
        else if (since < 0)
            since = point.time;
    }
    if (since >= 0 && now - since >= settle_hold)
        result.since = since;
    return result;
}

void write_trace(const std::string& path, const std::vector<TracePoint>& points, double origin)
{
    std::ofstream out(path);
    if (!out)
        throw std::runtime_error(path + ": cannot write the trace");
    out << "# model trace, one row a reference cycle\n";
    out << "time_us vtune vcp fvco_hz pfd_error_ps phase_error_ps modulus band lock\n";
    for (const auto& point : points) {
        char line[256];
        std::snprintf(line, sizeof line, "%.6f %.6f %.6f %.6f %.4f %.4f %d %d %d\n",
                      (point.time - origin) * 1e6, point.vtune, point.vcp, point.fvco,
                      point.pfd_error * 1e12, point.phase_error * 1e12, point.modulus, point.band,
                      point.lock ? 1 : 0);
        out << line;
    }
}

void write_noise(const std::string& path, const Parameters& p, const Linearised& lin, int trim)
{
    std::ofstream out(path);
    if (!out)
        throw std::runtime_error(path + ": cannot write the noise table");
    double fout = lin.fvco / 2;
    auto dbc = [&](double timing_density) {
        // Timing density to single-sideband phase noise at the output
        double omega = 2 * pi * fout;
        return 10 * std::log10(std::max(timing_density * omega * omega / 2, 1e-300));
    };
    out << "# phase noise at the output by source, dBc/Hz, estimate; the mash column holds its linear and "
           "folded parts\n";
    out << "hz oscillator reference pfd divider pump filter mash mash_linear mash_folded div2 obuf total\n";
    const MashNoise* mash = lin.fractional ? &lin.mash : nullptr;
    for (double f = low_hz; f <= high_hz * 1.0001; f *= std::pow(10.0, 0.02)) {
        OutputNoise n = output_noise(p, lin.loop, lin.fvco, trim, mash, f);
        char line[512];
        std::snprintf(line, sizeof line, "%.6g %.3f %.3f %.3f %.3f %.3f %.3f %.3f %.3f %.3f %.3f %.3f %.3f\n", f,
                      dbc(n.oscillator), dbc(n.reference), dbc(n.pfd), dbc(n.divider), dbc(n.pump), dbc(n.filter),
                      dbc(n.mash), dbc(n.mash_linear), dbc(n.mash_folded), dbc(n.div2), dbc(n.obuf), dbc(n.total));
        out << line;
    }
}

void print_jitter(const Jitter& j, bool fractional)
{
    std::printf("# jitter is an estimate, 10 kHz to 75 MHz at the output: every source from the block runs, the "
                "reference assumed (-130 dBc/Hz at 10 kHz, -155 dBc/Hz floor)\n");
    print("jitter_ps", j.total * 1e12);
    print("jitter_in_band_ps", j.in_band * 1e12);
    print("jitter_ref_ps", j.reference * 1e12);
    print("jitter_pfd_ps", j.pfd * 1e12);
    print("jitter_divider_ps", j.divider * 1e12);
    print("jitter_pump_ps", j.pump * 1e12);
    print("jitter_osc_ps", j.oscillator * 1e12);
    print("jitter_filter_ps", j.filter * 1e12);
    if (fractional) {
        print("jitter_mash_ps", j.mash * 1e12);
        print("jitter_mash_linear_ps", j.mash_linear * 1e12);
        print("jitter_mash_folded_ps", j.mash_folded * 1e12);
    }
    print("jitter_div2_ps", j.div2 * 1e12);
    print("jitter_obuf_ps", j.obuf * 1e12);
}

int run_single(const Options& o, const Parameters& p)
{
    if (!have_sequenced_logic())
        throw std::runtime_error("this build has no rtl/nahir_logic.sv, so a run from reset can't be made");
    Loop loop(p);
    loop.trace(true);

    // Run to lock from reset
    std::fprintf(stderr, "lock from reset, %s mode, N = %g\n", o.mode.c_str(), o.ndiv);
    auto started = std::chrono::steady_clock::now();
    double release = start_from_reset(loop, o, p);
    Settling settled;
    double lock_flag = -1;
    for (int microseconds = 1; loop.status().time - release < run_limit; ++microseconds) {
        loop.run_for(1e-6);
        Status s = loop.status();
        settled = settled_since(loop.trace_points(), s.time);
        if (settled.since >= 0)
            break;
        if (microseconds % 10 == 0) {
            char error[32] = "undefined";
            if (std::isfinite(s.phase_error))
                std::snprintf(error, sizeof error, "%.1f ps", s.phase_error * 1e12);
            std::fprintf(stderr, "  %5.1f us  band %2d  amp %2d  vtune %.3f V  e %s\n", (s.time - release) * 1e6,
                         s.band, s.amp, s.vtune, error);
        }
    }
    double lock_seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
    Status locked = loop.status();
    std::int64_t lock_cycles = locked.ref_cycles;

    if (settled.since < 0) {
        if (!o.trace.empty())
            write_trace(o.trace, loop.trace_points(), release);
        std::fprintf(stderr, "nahir_model: the phase error did not settle within 10 ps of its final mean within %g us of reset "
                             "(band %d, vtune %.3f V, search_fail %d, amp_fail %d)\n",
                     run_limit * 1e6, locked.band, locked.vtune, locked.search_fail, locked.amp_fail);
        print("lock_time_us", std::nan(""));
        return 1;
    }
    for (const auto& point : loop.trace_points())
        if (point.lock && point.time > release) {
            lock_flag = point.time;
            break;
        }
    double absolute = 0;
    for (const auto& point : loop.trace_points())
        if (point.time >= settled.since && std::isfinite(point.phase_error))
            absolute = std::max(absolute, std::fabs(point.phase_error));
    print("lock_time_us", (settled.since - release) * 1e6);
    print("lock_abs_error_ps", absolute * 1e12);
    print("static_error_ps", settled.final_mean * 1e12);
    if (lock_flag >= 0)
        print("lock_flag_us", (lock_flag - release) * 1e6);
    print("lock_band", locked.band);
    print("lock_vtune", locked.vtune);
    std::printf("# benchmark, not a timed test: host seconds for the run from reset to settled lock\n");
    print("lock_run_s", lock_seconds);
    double per_cycle = lock_seconds / std::max<std::int64_t>(lock_cycles, 1);
    print("speedup_vs_transistor", transistor_cost_per_cycle / per_cycle);

    // Run on, settled, for the spur
    bool fractional = o.mode != "int";
    double spur = std::nan("");
    if (fractional) {
        std::fprintf(stderr, "settled run of %d reference cycles for the fractional spur\n", spur_cycles);
        double from = loop.status().time;
        loop.run_for(spur_cycles / p.ref_hz);
        std::vector<double> phase;
        double fout = locked.fvco / 2;
        for (const auto& point : loop.trace_points())
            if (point.time > from && std::isfinite(point.error))
                phase.push_back(2 * pi * fout * point.error);
        spur = largest_line_dbc(phase, p.ref_hz, low_hz, high_hz);
    }

    // Linearise at the lock point
    Status now = loop.status();
    LockPoint point;
    point.ndiv = o.ndiv;
    point.band = now.band;
    point.vtune = now.vtune;
    point.trim = now.trim;
    point.fractional = fractional;
    point.seed = sequenced_mash_seed();
    Linearised lin = linearise(p, point);
    double bandwidth = lin.loop.bandwidth();
    double peaking = lin.loop.peaking_db();
    print("bw_mhz", bandwidth / 1e6);
    print("peaking_db", peaking);
    print("crossover_mhz", lin.loop.crossover() / 1e6);
    print("phase_margin_deg", lin.loop.phase_margin());
    print("kvco_mhz_per_v", lin.loop.kvco / 1e6);
    print("charge_gain_ua", lin.loop.charge_gain * 1e6);
    if (fractional)
        print("balance_ps", lin.mash.balance * 1e12);

    // Step the reference phase
    double amount = o.step_phase / p.ref_hz;
    std::fprintf(stderr, "reference phase step of %g cycles\n", o.step_phase);
    double step_time = loop.status().time;
    double baseline = 0;
    int baseline_count = 0;
    const auto& before = loop.trace_points();
    for (std::size_t i = before.size() > 256 ? before.size() - 256 : 0; i < before.size(); ++i)
        if (std::isfinite(before[i].error)) {
            baseline += before[i].error;
            ++baseline_count;
        }
    baseline = baseline_count ? baseline / baseline_count : 0;
    loop.step_reference_phase(o.step_phase);
    bool lost = false;
    loop.run_for(step_window, [&](const Status& s) {
        lost = lost || !s.lock || !s.bias_en || !s.cp_en || s.hold;
        return true;
    }, 1 / p.ref_hz);
    std::vector<double> times;
    std::vector<double> measured;
    // The sampled loop first sees the step at the first delayed reference edge
    double first = -1;
    for (const auto& point : loop.trace_points())
        if (std::isfinite(point.error) && point.error_time > step_time) {
            if (first < 0)
                first = point.error_time;
            times.push_back(point.error_time - first);
            measured.push_back(point.error);
        }
    double worst = std::nan("");
    if (!lost && times.size() > 100) {
        auto response = lin.loop.step_response(times);
        // Compare means over 8 cycles, as e is taken, to average out the MASH's own ripple
        worst = 0;
        for (std::size_t i = 7; i < times.size(); ++i) {
            double model = 0;
            double linear = 0;
            for (std::size_t k = i - 7; k <= i; ++k) {
                model += measured[k] / 8;
                linear += (baseline + amount * (response[k] - 1)) / 8;
            }
            worst = std::max(worst, std::fabs(model - linear));
        }
        worst = worst / std::fabs(amount) * 100;
    }
    print("step_deviation_pct", worst);
    print("step_lost_lock", lost ? 1 : 0);
    int status = 0;
    if (lost) {
        std::fprintf(stderr, "nahir_model: the logic left lock after the %g-cycle reference step, so the step "
                             "can't be compared with the linear loop\n", o.step_phase);
        status = 1;
    }

    if (!o.trace.empty())
        write_trace(o.trace, loop.trace_points(), release);

    Jitter j = jitter_estimate(p, lin.loop, lin.fvco, now.trim, fractional ? &lin.mash : nullptr, low_hz, high_hz);
    print_jitter(j, fractional);
    if (fractional)
        print("frac_spur_dbc", spur);
    if (!o.noise.empty())
        write_noise(o.noise, p, lin, now.trim);
    return status;
}

int run_sweep(const Options& o, const Parameters& p)
{
    Oscillator oscillator(p);
    bool with_logic = have_sequenced_logic();
    if (!with_logic)
        std::fprintf(stderr, "note: no rtl/nahir_logic.sv in this build, so the band is the nearest at %.2f V "
                             "and the trim is the register default\n", p.hold_v);

    // Step N in whole hundredths, so that both ends are met exactly
    std::vector<double> grid;
    for (int hundredths = sweep_first; hundredths <= sweep_last; ++hundredths)
        grid.push_back(hundredths / 100.0);

    struct Extreme {
        double value = std::nan("");
        double ndiv = 0;
        int band = 0;
        const char* where = "";
    };
    Extreme bw_min;
    Extreme bw_max;
    Extreme peaking;
    Extreme low_margin;
    Extreme high_margin;
    Extreme far_low;
    int far_points = 0;
    auto keep = [](Extreme& extreme, double value, bool larger, double n, int band, const char* where) {
        if (std::isnan(extreme.value) || (larger ? value > extreme.value : value < extreme.value))
            extreme = Extreme{value, n, band, where};
    };
    std::vector<std::string> unreachable;
    int in_hysteresis = 0;

    // Linearise the loop at one lock point of the sweep, keep its extremes and list it
    auto judge = [&](const Parameters& at, double n, int band, int trim, double vtune, const char* name) {
        LockPoint point;
        point.ndiv = n;
        point.band = band;
        point.vtune = vtune;
        point.trim = trim;
        point.fractional = true;
        point.seed = sequenced_mash_seed();
        Linearised lin = linearise(at, point, false);
        double bw = lin.loop.bandwidth();
        double pk = lin.loop.peaking_db();
        keep(bw_min, bw, false, n, band, name);
        keep(bw_max, bw, true, n, band, name);
        keep(peaking, pk, true, n, band, name);
        std::fprintf(stderr, "%7.2f %-10s %4d %4d %7.3f %9.1f %8.3f %8.3f\n", n, name, band, trim, vtune,
                     lin.loop.kvco / 1e6, bw / 1e6, pk);
    };

    // The blocks at the far end of the temperature range, where the codes found at this corner
    // carry the lower landing end
    std::optional<Parameters> far;
    if (!o.far_end.empty()) {
        far = read_parameters(o.far_end);
        if (!p.has_osc_trim_pull)
            throw std::runtime_error(p.source + ": the far end's landing needs the key 'osc_trim_pull', which the "
                                                "block runs write");
    }
    std::optional<Oscillator> far_oscillator;
    if (far)
        far_oscillator.emplace(*far);
    char far_name[32] = "";
    if (far)
        std::snprintf(far_name, sizeof far_name, "landing-@%gC", far->temp_c);
    std::fprintf(stderr, "sweep over %zu values of N, %.2f to %.2f\n", grid.size(), grid.front(), grid.back());
    std::fprintf(stderr, "%7s %-10s %4s %4s %7s %9s %8s %8s\n", "N", "point", "band", "trim", "vtune", "Kvco MHz/V",
                 "bw MHz", "peak dB");
    for (double n : grid) {
        double target = n * p.ref_hz;
        int band = nearest_band(p, target);
        int trim = 4;

        // Take the band and trim that the logic chooses
        if (with_logic) {
            Options single = o;
            single.ndiv = n;
            single.mode = "frac";
            Loop loop(p);
            start_from_reset(loop, single, p);
            loop.run_for(run_limit, [](const Status& s) { return !(s.cp_en && !s.hold); });
            Status s = loop.status();
            if (!(s.cp_en && !s.hold) || s.search_fail || s.amp_fail)
                throw std::runtime_error("the logic did not release the loop at N = " + std::to_string(n));
            band = s.band;
            trim = s.trim;
        }

        double landing = landing_range(p, band);
        double at_hold = oscillator.frequency(band, p.hold_v);
        struct Where {
            const char* name;
            double hz;
        };
        for (const Where& where : {Where{"searched", target}, Where{"landing-", at_hold - landing},
                                   Where{"landing+", at_hold + landing}}) {
            double vtune = oscillator.vtune_for(band, where.hz);
            if (std::isfinite(vtune)) {
                keep(low_margin, vtune - p.vtmon_low_clear, false, n, band, where.name);
                keep(high_margin, p.vtmon_high_clear - vtune, false, n, band, where.name);
            }

            // A lock point past a set threshold sets the window flag, so the reach ends there
            // and not at the curve's own ends, which the block runs measure past it.
            if (!std::isfinite(vtune) || vtune < p.vtmon_low_set || vtune > p.vtmon_high_set) {
                char text[160];
                std::snprintf(text, sizeof text, "N = %.2f, band %d, %s at %.1f MHz", n, band, where.name,
                              where.hz / 1e6);
                unreachable.push_back(text);
                char reach[32] = "past the curve";
                if (std::isfinite(vtune))
                    std::snprintf(reach, sizeof reach, "vtune %.3f V", vtune);
                std::fprintf(stderr, "%7.2f %-10s %4d %4d  out of vtmon's window (%.1f MHz, %s)\n", n, where.name,
                             band, trim, where.hz / 1e6, reach);
                continue;
            }

            // A point between a set and a clear threshold is out of reach too: a step or an
            // overshoot sets the flag there, and it stays set while the loop holds lock off
            if (vtune <= p.vtmon_low_clear || vtune >= p.vtmon_high_clear) {
                ++in_hysteresis;
                char text[160];
                std::snprintf(text, sizeof text, "N = %.2f, band %d, %s at vtune %.4f V, inside the hysteresis", n,
                              band, where.name, vtune);
                unreachable.push_back(text);
                std::fprintf(stderr, "%7.2f %-10s %4d %4d  inside vtmon's hysteresis (vtune %.4f V)\n", n,
                             where.name, band, trim, vtune);
            }

            judge(p, n, band, trim, vtune, where.name);
        }

        // The lower landing end at the far end of the temperature range: the search here ends
        // with the target up to half a band step and one count below the band at the hold
        // level, the band then drifts as the far end's own curve has it, and the amplitude trim
        // pulls it further. The far end's file holds the bands that the bench ran there.
        if (far && far_oscillator->measured(band)) {
            ++far_points;
            double hz = at_hold - (landing - p.osc_residue) - p.osc_trim_pull;
            double vtune = far_oscillator->vtune_for(band, hz);
            if (!std::isfinite(vtune)) {
                char text[160];
                std::snprintf(text, sizeof text, "N = %.2f, band %d, %s at %.1f MHz, past the far end's curve", n,
                              band, far_name, hz / 1e6);
                unreachable.push_back(text);
                std::fprintf(stderr, "%7.2f %-10s %4d %4d  past the curve (%.1f MHz)\n", n, far_name, band, trim,
                             hz / 1e6);
                continue;
            }
            // vtmon's window as the corner's runs measure it, since vtmon was not run at the far end
            keep(low_margin, vtune - p.vtmon_low_clear, false, n, band, far_name);
            if (vtune <= p.vtmon_low_clear) {
                char text[160];
                std::snprintf(text, sizeof text, "N = %.2f, band %d, %s at vtune %.4f V, under vtmon's low clear "
                              "threshold", n, band, far_name, vtune);
                unreachable.push_back(text);
                in_hysteresis += vtune > p.vtmon_low_set;
                std::fprintf(stderr, "%7.2f %-10s %4d %4d  under vtmon's low clear threshold (vtune %.4f V)\n", n,
                             far_name, band, trim, vtune);
            }
            keep(far_low, vtune, false, n, band, far_name);
            judge(*far, n, band, trim, vtune, far_name);
        }
    }

    // Name where each extreme falls
    if (far)
        std::fprintf(stderr, "far_end_lowest_vtune %.4g at N = %.2f, band %d, at %g C\n", far_low.value,
                     far_low.ndiv, far_low.band, far->temp_c);
    for (auto [name, extreme, scale] : {std::tuple{"bw_min", bw_min, 1e6}, std::tuple{"bw_max", bw_max, 1e6},
                                        std::tuple{"peaking", peaking, 1.0},
                                        std::tuple{"window_low_margin_mv", low_margin, 1e-3},
                                        std::tuple{"window_high_margin_mv", high_margin, 1e-3}})
        std::fprintf(stderr, "%s %.4g at N = %.2f, band %d, %s\n", name, extreme.value / scale, extreme.ndiv,
                     extreme.band, extreme.where);
    print("bw_min_mhz", bw_min.value / 1e6);
    print("bw_max_mhz", bw_max.value / 1e6);
    print("peaking_db", peaking.value);
    print("sweep_points", static_cast<double>(grid.size()));
    print("landing_out_of_reach", static_cast<double>(unreachable.size()));
    print("osc_residue_mhz", p.osc_residue / 1e6);
    print("window_low_margin_mv", low_margin.value * 1e3);
    print("window_high_margin_mv", high_margin.value * 1e3);
    print("landing_in_hysteresis", static_cast<double>(in_hysteresis));
    if (far) {
        print("far_end_temp_c", far->temp_c);
        print("far_end_points", static_cast<double>(far_points));
        print("far_end_lowest_vtune", far_low.value);
    }
    if (!unreachable.empty()) {
        std::fprintf(stderr, "nahir_model: %zu lock points fall outside vtmon's clear thresholds (%.4f to %.4f V):\n",
                     unreachable.size(), p.vtmon_low_clear, p.vtmon_high_clear);
        for (const auto& text : unreachable)
            std::fprintf(stderr, "nahir_model:   %s\n", text.c_str());
        return 1;
    }
    return 0;
}

// key value lines of the loop bench's state file
int run_agreement(const Options& o, const Parameters& p)
{
    std::ifstream in(o.agreement);
    if (!in)
        throw std::runtime_error(o.agreement + ": cannot open the state file");
    std::map<std::string, double> values;
    std::vector<double> ref_edges;
    std::uint32_t seed = 0;
    bool has_seed = false;
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        auto hash = line.find('#');
        if (hash != std::string::npos)
            line.erase(hash);
        std::istringstream words(line);
        std::string key;
        std::string text;
        if (!(words >> key))
            continue;
        std::string rest;
        if (!(words >> text) || (words >> rest))
            throw std::runtime_error(o.agreement + ":" + std::to_string(number) + ": key '" + key
                                     + "' needs exactly one value");
        if (key == "seed") {
            seed = static_cast<std::uint32_t>(std::stoul(text, nullptr, 16));
            has_seed = true;
            continue;
        }
        char* end = nullptr;
        double value = std::strtod(text.c_str(), &end);
        if (end == text.c_str() || *end != '\0' || !std::isfinite(value))
            throw std::runtime_error(o.agreement + ":" + std::to_string(number) + ": key '" + key + "': '" + text
                                     + "' is not a number");
        if (key == "ref_edge")
            ref_edges.push_back(value);
        else if (key == "t0" || key == "v_c1" || key == "v_vcp" || key == "v_vtune" || key == "band"
                 || key == "trim" || key == "nint" || key == "frac" || key == "mash_cycles" || key == "stop"
                 || key == "osc_hz" || key == "osc_vtune")
            values[key] = value;
        else
            throw std::runtime_error(o.agreement + ":" + std::to_string(number) + ": unknown key '" + key + "'");
    }
    for (const char* key : {"t0", "v_c1", "v_vcp", "v_vtune", "band", "trim", "nint", "frac", "mash_cycles", "stop",
                            "osc_hz", "osc_vtune"})
        if (!values.count(key))
            throw std::runtime_error(o.agreement + ": key '" + std::string(key) + "' missing");
    if (!has_seed)
        throw std::runtime_error(o.agreement + ": key 'seed' missing");
    if (ref_edges.empty())
        throw std::runtime_error(o.agreement + ": no ref_edge rows");

    Preset preset;
    preset.mode = Mode::fractional;
    preset.ndiv = 2 * (values["nint"] + values["frac"] / 1048576.0);
    preset.dither = true;
    preset.band = static_cast<int>(values["band"]);
    preset.amp = 31;
    preset.trim = static_cast<int>(values["trim"]);
    preset.vc1 = values["v_c1"];
    preset.vcp = values["v_vcp"];
    preset.vtune = values["v_vtune"];
    preset.seed = seed;
    preset.mash_cycles = static_cast<int>(values["mash_cycles"]);
    preset.start_time = values["t0"];

    // Offset the band's curve to the run's own frequency at its lock point, so that Kvco comes
    // from the curve and the offset from the run. The oscillator in the run sits a few MHz from
    // the block run's curve at the same vtune.
    Oscillator oscillator(p);
    if (!oscillator.measured(preset.band))
        throw std::runtime_error(o.agreement + ": band " + std::to_string(preset.band)
                                 + " has no measured tuning curve in " + o.params);
    double offset = values["osc_hz"] - oscillator.frequency(preset.band, values["osc_vtune"]);
    print("agreement_osc_offset_hz", offset);

    Loop loop(p, preset);
    loop.trace(true);
    loop.set_reference_edges(ref_edges);
    loop.set_frequency_offset(offset);

    // Sample vtune every 10 ps, so that the comparison can take its mean over the nanosecond
    // before any instant, as it does on the transistor runs
    const double spacing = 10e-12;
    std::vector<std::pair<double, double>> samples;
    for (long i = 0;; ++i) {
        double at = std::min(values["t0"] + static_cast<double>(i) * spacing, values["stop"]);
        loop.run_until(at);
        samples.emplace_back(at, loop.status().vtune);
        if (at >= values["stop"])
            break;
    }

    // Write reference edges, fdiv edges with the cycle's modulus, then vtune
    std::ofstream out(o.agreement_out);
    if (!out)
        throw std::runtime_error(o.agreement_out + ": cannot write the agreement record");
    char row[96];
    for (const auto& point : loop.trace_points()) {
        std::snprintf(row, sizeof row, "ref %.15e\n", point.time);
        out << row;
    }
    const auto& edges = loop.fdiv_edges();
    const auto& moduli = loop.fdiv_edge_moduli();
    for (std::size_t i = 0; i < edges.size(); ++i) {
        std::snprintf(row, sizeof row, "fdiv %.15e %d\n", edges[i], moduli[i]);
        out << row;
    }
    for (const auto& [at, vtune] : samples) {
        std::snprintf(row, sizeof row, "vtune %.15e %.9f\n", at, vtune);
        out << row;
    }
    print("agreement_ref_edges", static_cast<double>(loop.trace_points().size()));
    print("agreement_fdiv_edges", static_cast<double>(edges.size()));
    return 0;
}

}  // namespace

int main(int argc, char** argv)
{
    Options o = parse(argc, argv);
    try {
        Parameters p = read_parameters(o.params);
        if (o.ref > 0 && std::fabs(o.ref / p.ref_hz - 1) > 1e-9) {
            std::fprintf(stderr, "note: --ref %g Hz replaces the file's %g Hz; the pump's noise and charge tables "
                                 "stay as measured\n", o.ref, p.ref_hz);
            p.ref_hz = o.ref;
        }
        if (!o.agreement.empty())
            return run_agreement(o, p);
        if (o.sweep)
            return run_sweep(o, p);
        return run_single(o, p);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "nahir_model: %s\n", error.what());
        return 1;
    }
}
