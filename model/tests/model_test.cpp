// Model tests
#include "analysis.hpp"
#include "blocks.hpp"
#include "filter.hpp"
#include "linear.hpp"
#include "logic.hpp"
#include "loop.hpp"
#include "noise.hpp"
#include "params.hpp"

#include <sys/wait.h>

#include <algorithm>
#include <array>
#include <cmath>
#include <complex>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <map>
#include <regex>
#include <sstream>
#include <string>
#include <vector>

namespace {

using namespace nahir;

constexpr double pi = 3.14159265358979323846;

struct Context {
    std::string cases;
    std::string tool;
};

int failures = 0;

void check(bool condition, const std::string& what)
{
    std::printf("  %s: %s\n", condition ? "ok" : "FAIL", what.c_str());
    if (!condition)
        ++failures;
}

std::string text(double value)
{
    char buffer[40];
    std::snprintf(buffer, sizeof buffer, "%.6g", value);
    return buffer;
}

bool near(double value, double expected, double relative)
{
    return std::fabs(value - expected) <= relative * std::fabs(expected);
}

std::string slurp(const std::string& path)
{
    std::ifstream in(path);
    std::stringstream buffer;
    buffer << in.rdbuf();
    return buffer.str();
}

void write_text(const std::string& path, const std::string& content)
{
    std::ofstream out(path);
    out << content;
}

std::string typical_text(const Context& c)
{
    return slurp(c.cases + "/typical.params");
}

Parameters typical(const Context& c)
{
    return read_parameters(c.cases + "/typical.params");
}

// Each line of text through edit; an empty result drops the line
std::string edit_lines(const std::string& text, const std::function<std::string(const std::string&)>& edit)
{
    std::istringstream in(text);
    std::string out;
    for (std::string line; std::getline(in, line);) {
        std::string changed = edit(line);
        if (!changed.empty())
            out += changed + "\n";
    }
    return out;
}

// Message of the ParameterError that parsing text throws, or empty
std::string parse_error(const std::string& text, const std::string& name)
{
    try {
        parse_parameters(text, name);
    } catch (const ParameterError& error) {
        return error.what();
    }
    return "";
}

void expect_error(const std::string& message, const std::vector<std::string>& words)
{
    check(!message.empty(), "rejected" + (message.empty() ? std::string() : " with: " + message));
    for (const auto& word : words)
        check(message.find(word) != std::string::npos, "message names " + word);
}

// Line number of the first line of text that starts with key
int line_of(const std::string& text, const std::string& start)
{
    std::istringstream in(text);
    int number = 0;
    for (std::string line; std::getline(in, line);) {
        ++number;
        if (line.rfind(start, 0) == 0)
            return number;
    }
    return -1;
}

struct Run {
    int status = -1;
    std::string out;
    std::string err;
};

// value of a "name = number" line, NaN when it is missing
double figure(const std::string& text, const std::string& name)
{
    std::istringstream lines(text);
    std::string line;
    while (std::getline(lines, line))
        if (line.rfind(name + " = ", 0) == 0)
            return std::stod(line.substr(name.size() + 3));
    return std::nan("");
}

Run run_tool(const std::string& arguments)
{
    Run run;
    std::string command = arguments + " >tool.out 2>tool.err";
    int raw = std::system(command.c_str());
    run.status = WIFEXITED(raw) ? WEXITSTATUS(raw) : -1;
    run.out = slurp("tool.out");
    run.err = slurp("tool.err");
    return run;
}

// Filter parts without the oscillator's load on vtune
FilterParts lf_parts(double r1, double c1, double c2, double r3, double c3)
{
    return {r1, c1, c2, r3, c3, 0.0, {}};
}

// One classical Runge-Kutta step of v' = derivative(v)
template <std::size_t N, typename Derivative>
void rk4_step(std::array<double, N>& v, double h, const Derivative& derivative)
{
    auto k1 = derivative(v);
    std::array<double, N> a, b, d;
    for (std::size_t i = 0; i < N; ++i)
        a[i] = v[i] + h / 2 * k1[i];
    auto k2 = derivative(a);
    for (std::size_t i = 0; i < N; ++i)
        b[i] = v[i] + h / 2 * k2[i];
    auto k3 = derivative(b);
    for (std::size_t i = 0; i < N; ++i)
        d[i] = v[i] + h * k3[i];
    auto k4 = derivative(d);
    for (std::size_t i = 0; i < N; ++i)
        v[i] += h / 6 * (k1[i] + 2 * k2[i] + 2 * k3[i] + k4[i]);
}

// Integrate the filter's node equations in steps of 1 ps, vtune being v[2], and hand each
// step's number, time, state and vtune's integral so far to visit
template <std::size_t N, typename Derivative, typename Visit>
void integrate_filter(std::array<double, N>& v, int steps, const Derivative& derivative, const Visit& visit)
{
    const double h = 1e-12;
    double integral = 0;
    for (int step = 1; step <= steps; ++step) {
        double before = v[2];
        rk4_step(v, h, derivative);
        integral += h * (before + v[2]) / 2;
        visit(step, step * h, v, integral);
    }
}

// Second-order loop: filter R1 + C1 with the other parts made negligible
struct SecondOrder {
    LinearLoop loop;
    double omega_n = 0;
    double zeta = 0;

    SecondOrder(double r, double c, double charge_gain, double kvco, double ndiv)
    {
        loop.filter = lf_parts(r, c, c * 1e-5, 1.0, c * 1e-7);
        loop.charge_gain = charge_gain;
        loop.kvco = kvco;
        loop.ndiv = ndiv;
        loop.ref_hz = 150e6;
        omega_n = std::sqrt(charge_gain * kvco / (ndiv * c));
        zeta = r / 2 * std::sqrt(charge_gain * kvco * c / ndiv);
    }

    std::complex<double> closed_loop(double hz) const
    {
        std::complex<double> s(0, 2 * pi * hz);
        double wn2 = omega_n * omega_n;
        return (2 * zeta * omega_n * s + wn2) / (s * s + 2 * zeta * omega_n * s + wn2);
    }

    double bandwidth() const
    {
        double b = 1 + 2 * zeta * zeta;
        return omega_n * std::sqrt(b + std::sqrt(b * b + 1)) / (2 * pi);
    }

    double peaking_db() const
    {
        double a = 4 * zeta * zeta;
        double x = (-1 + std::sqrt(1 + 2 * a)) / a;
        double h2 = (1 + a * x) / ((1 - x) * (1 - x) + a * x);
        return 10 * std::log10(h2);
    }

    // x_out - x_ref after a step of x_ref by one
    double step_error(double t) const
    {
        std::complex<double> w = omega_n * std::sqrt(std::complex<double>(1 - zeta * zeta, 0));
        std::complex<double> shape = std::cos(w * t) - zeta * omega_n / w * std::sin(w * t);
        return -std::exp(-zeta * omega_n * t) * shape.real();
    }
};

// ---- Parameter file ----

void params_typical(const Context& c)
{
    Parameters p = typical(c);
    check(p.corner == "typical", "corner read");
    check(p.ref_hz == 150e6, "ref_hz read");
    check(p.osc.size() == 32, "every band read (" + std::to_string(p.osc.size()) + ")");
    check(p.osc.at(14).size() == 11, "band 14 has its whole curve");
    check(p.filter.r1 == 15e3 && p.filter.c1 == 100e-12 && p.filter.c3 == 2e-12, "filter parts read");
    check(p.mmd_latency == 1 && p.fcnt_div == 8, "divider keys read");
    check(p.pump_trim.size() == 8, "every trim code read");
    check(p.hold_v == 0.6, "hold_v read");

    // Refuse a landing range without the measured residue
    check(!p.has_osc_residue, "the typical file has no osc_residue");
    std::string refusal;
    try {
        landing_range(p, 14);
    } catch (const std::runtime_error& error) {
        refusal = error.what();
    }
    check(refusal.find("osc_residue") != std::string::npos, "the landing range fails without osc_residue");

    // Add the residue to the landing range, and refuse a negative one
    Parameters with = parse_parameters(typical_text(c) + "osc_residue 6.5e6\n", "residue.params");
    check(with.has_osc_residue && with.osc_residue == 6.5e6, "osc_residue read");
    double count = with.fcnt_div * with.ref_hz / 512;
    check(std::fabs(landing_range(with, 14) - band_step(with, 14) / 2 - count - 6.5e6) < 1,
          "the landing range holds half a step, a count and the residue");
    expect_error(parse_error(typical_text(c) + "osc_residue -1e6\n", "residue.params"),
                 {"residue.params:", "osc_residue", "negative"});

    // Read vtmon's window, and refuse a set threshold on the wrong side of its clear threshold
    check(p.vtmon_low_set == 0.345 && p.vtmon_low_clear == 0.355 && p.vtmon_high_set == 0.855
              && p.vtmon_high_clear == 0.845 && p.vtmon_response == 0.2e-6,
          "vtmon's thresholds and response read");
    auto replaced = [&](const std::string& key, const std::string& value) {
        return edit_lines(typical_text(c), [&](const std::string& line) {
            return line.rfind(key + " ", 0) == 0 ? key + " " + value : line;
        });
    };
    std::string edited = replaced("vtmon_low_set", "0.36");
    expect_error(parse_error(edited, "window.params"),
                 {"window.params:" + std::to_string(line_of(edited, "vtmon_low_set")) + ":", "vtmon_low_set",
                  "below its clear"});
    edited = replaced("vtmon_high_set", "0.84");
    expect_error(parse_error(edited, "window.params"),
                 {"window.params:" + std::to_string(line_of(edited, "vtmon_high_set")) + ":", "vtmon_high_set",
                  "above its clear"});
    expect_error(parse_error(replaced("vtmon_response", "0"), "window.params"),
                 {"window.params:", "vtmon_response", "positive"});
}

void params_missing_file(const Context& c)
{
    std::string message;
    try {
        read_parameters(c.cases + "/no_such_file.params");
    } catch (const ParameterError& error) {
        message = error.what();
    }
    expect_error(message, {"no_such_file.params", "cannot open"});
}

void params_missing_key(const Context& c)
{
    for (std::string key : {"pfd_late", "vtmon_low_set", "vtmon_low_clear", "vtmon_high_set", "vtmon_high_clear",
                            "vtmon_response", "osc_vtune_immediate"}) {
        std::string text = edit_lines(typical_text(c), [&](const std::string& line) {
            return line.rfind(key + " ", 0) == 0 ? std::string() : line;
        });
        expect_error(parse_error(text, "missing_key.params"), {"missing_key.params", key, "missing"});
    }
}

void params_garbled_line(const Context& c)
{
    std::string original = typical_text(c);
    int number = line_of(original, "pump_up 0.40");
    std::string text = edit_lines(original, [](const std::string& line) {
        return line.rfind("pump_up 0.40", 0) == 0 ? std::string("pump_up 0.40 7.5e-5x") : line;
    });
    expect_error(parse_error(text, "garbled.params"),
                 {"garbled.params:" + std::to_string(number) + ":", "pump_up", "7.5e-5x"});

    std::string short_row = edit_lines(original, [](const std::string& line) {
        return line.rfind("filter", 0) == 0 ? std::string("filter 15e3 100e-12 2.5e-12 15.5e3") : line;
    });
    expect_error(parse_error(short_row, "short.params"), {"short.params:", "filter", "expected 5"});
}

void params_unknown_key(const Context& c)
{
    std::string text = typical_text(c) + "pump_upp 0.6 75e-6\n";
    expect_error(parse_error(text, "unknown.params"), {"unknown.params:", "pump_upp", "unknown key"});
}

void params_not_finite(const Context& c)
{
    for (const char* value : {"inf", "nan", "1e999"}) {
        std::string text = edit_lines(typical_text(c), [&](const std::string& line) {
            return line.rfind("ref_hz", 0) == 0 ? "ref_hz " + std::string(value) : line;
        });
        expect_error(parse_error(text, "finite.params"), {"finite.params:", "ref_hz"});
    }
}

void params_pump_sign_swapped(const Context& c)
{
    std::string text = edit_lines(typical_text(c), [](const std::string& line) {
        if (line.rfind("pump_dn", 0) != 0)
            return line;
        std::istringstream words(line);
        std::string key, vcp, amps;
        words >> key >> vcp >> amps;
        return key + " " + vcp + " -" + amps;
    });
    expect_error(parse_error(text, "swapped.params"), {"swapped.params:", "pump_dn", "positive"});
}

void params_charge_sign_swapped(const Context& c)
{
    // UP and DN exchanged: every charge changes sign
    std::string text = edit_lines(typical_text(c), [](const std::string& line) {
        if (line.rfind("pump_q", 0) != 0)
            return line;
        std::istringstream words(line);
        std::string key;
        double dt, charge;
        words >> key >> dt >> charge;
        char buffer[80];
        std::snprintf(buffer, sizeof buffer, "pump_q %.4e %.6e", dt, -charge);
        return std::string(buffer);
    });
    expect_error(parse_error(text, "charge.params"), {"charge.params:", "pump_q", "wrong sign"});
}

void params_table_unsorted(const Context& c)
{
    // Reverse the order of every line; tables must come out the same
    std::string original = typical_text(c);
    std::vector<std::string> lines;
    std::istringstream in(original);
    for (std::string line; std::getline(in, line);)
        lines.push_back(line);
    std::reverse(lines.begin(), lines.end());
    std::string reversed;
    for (auto& line : lines)
        reversed += line + "\n";

    Parameters a = parse_parameters(original, "sorted");
    Parameters b = parse_parameters(reversed, "reversed");
    check(a.pump_q == b.pump_q, "pump_q rows sorted the same");
    check(a.osc == b.osc, "tuning curves sorted the same");
    check(a.osc_pn == b.osc_pn, "phase noise rows sorted the same");
    check(std::is_sorted(b.pump_up.begin(), b.pump_up.end()), "pump_up sorted");
}

// The typical file with its osc_vtune_immediate line replaced by lines
std::string with_tank(const Context& c, const std::string& lines)
{
    return edit_lines(typical_text(c), [&](const std::string& line) {
        return line.rfind("osc_vtune_immediate ", 0) == 0 ? lines : line;
    });
}

void params_vtune_lag(const Context& c)
{
    // Read the typical tank, which follows vtune at once
    Parameters p = typical(c);
    check(p.osc_vtune_immediate == 1 && p.osc_vtune_lag.empty(), "the typical tank follows vtune at once");

    // Read two lags in any order, sorted by tau
    Parameters lagged = parse_parameters(
        with_tank(c, "osc_vtune_lag 40e-9 0.2\nosc_vtune_immediate 0.7\nosc_vtune_lag 13e-9 0.1"), "lag.params");
    const auto& lags = lagged.osc_vtune_lag;
    check(lags.size() == 2 && lags[0].tau == 13e-9 && lags[1].tau == 40e-9, "two lags read, sorted by tau");
    check(near(lagged.osc_vtune_immediate, 0.7, 1e-12) && near(lags[0].share, 0.1, 1e-12)
              && near(lags[1].share, 0.2, 1e-12),
          "shares read (" + text(lagged.osc_vtune_immediate) + ", " + text(lags[0].share) + ", "
              + text(lags[1].share) + ")");

    // Read a part that first moves against the step
    Parameters dipping = parse_parameters(
        with_tank(c, "osc_vtune_immediate 0.74\nosc_vtune_lag 13e-9 -0.16\nosc_vtune_lag 48e-9 0.42"),
        "dipping.params");
    check(dipping.osc_vtune_lag.size() == 2 && near(dipping.osc_vtune_lag[0].share, -0.16, 1e-12),
          "a negative share reads (" + text(dipping.osc_vtune_lag[0].share) + ")");

    // Scale shares that sum to 1.003 to exactly 1
    Parameters scaled = parse_parameters(with_tank(c, "osc_vtune_immediate 0.7\nosc_vtune_lag 40e-9 0.303"),
                                         "scaled.params");
    double sum = scaled.osc_vtune_immediate + scaled.osc_vtune_lag[0].share;
    check(std::fabs(sum - 1) < 1e-15 && near(scaled.osc_vtune_immediate, 0.7 / 1.003, 1e-12),
          "shares summing to 1.003 scaled to 1 (immediate " + text(scaled.osc_vtune_immediate) + ")");
}

void params_vtune_lag_refused(const Context& c)
{
    // Refuse shares that miss 1 by more than 0.005, at the immediate share's line
    for (const char* lag : {"osc_vtune_lag 40e-9 0.2", "osc_vtune_lag 40e-9 0.31"}) {
        std::string text = with_tank(c, "osc_vtune_immediate 0.7\n" + std::string(lag));
        expect_error(parse_error(text, "sum.params"),
                     {"sum.params:" + std::to_string(line_of(text, "osc_vtune_immediate")) + ":",
                      "osc_vtune_immediate", "sum to"});
    }

    // Refuse a negative tau, a share past 1 and a short row, at the lag's line
    struct Case {
        const char* row;
        const char* reason;
    };
    for (const Case& item : {Case{"osc_vtune_lag -40e-9 0.3", "positive"}, Case{"osc_vtune_lag 40e-9 -1.3", "within -1 to 1"},
                             Case{"osc_vtune_lag 40e-9", "expected 2"}}) {
        std::string text = with_tank(c, "osc_vtune_immediate 0.7\n" + std::string(item.row));
        expect_error(parse_error(text, "lag.params"),
                     {"lag.params:" + std::to_string(line_of(text, "osc_vtune_lag")) + ":", "osc_vtune_lag",
                      item.reason});
    }

    // Refuse an immediate share outside (0, 1]
    for (const Case& item : {Case{"osc_vtune_immediate 0", "positive"}, Case{"osc_vtune_immediate 1.2", "exceed"}}) {
        std::string text = with_tank(c, item.row);
        expect_error(parse_error(text, "immediate.params"),
                     {"immediate.params:" + std::to_string(line_of(text, "osc_vtune_immediate")) + ":",
                      "osc_vtune_immediate", item.reason});
    }
}

void params_vtune_load(const Context& c)
{
    // The typical file has no load on vtune beside the filter's parts
    Parameters p = typical(c);
    check(p.filter.load == 0 && p.filter.branches.empty(), "the typical filter carries no oscillator load");

    // Read a load at once and two branches
    Parameters loaded = parse_parameters(
        with_tank(c, "osc_vtune_immediate 1\nosc_vtune_load 0.58e-12\nosc_vtune_load_branch 7.9e-9 0.29e-12\n"
                     "osc_vtune_load_branch 120e-9 0.05e-12"),
        "load.params");
    const auto& branches = loaded.filter.branches;
    check(loaded.filter.load == 0.58e-12 && branches.size() == 2 && branches[0].tau == 7.9e-9
              && branches[0].cap == 0.29e-12 && branches[1].cap == 0.05e-12 && loaded.filter.c3 == 2e-12,
          "load and branches read beside the filter's parts");

    // Refuse a load that is not positive, and a branch whose tau or capacitance is not
    struct Case {
        const char* row;
        const char* key;
    };
    for (const Case& item : {Case{"osc_vtune_load 0", "osc_vtune_load"},
                             Case{"osc_vtune_load -1e-12", "osc_vtune_load"},
                             Case{"osc_vtune_load_branch 0 0.3e-12", "osc_vtune_load_branch"},
                             Case{"osc_vtune_load_branch 8e-9 -0.3e-12", "osc_vtune_load_branch"}}) {
        std::string text = with_tank(c, "osc_vtune_immediate 1\n" + std::string(item.row));
        expect_error(parse_error(text, "load.params"),
                     {"load.params:" + std::to_string(line_of(text, item.key)) + ":", item.key, "positive"});
    }
}

// ---- Filter ----

void filter_charge_conserved(const Context&)
{
    LoopFilter filter(lf_parts(15e3, 100e-12, 2.5e-12, 15.5e3, 2e-12));
    FilterState start{0.5, 0.7, 0.6};
    double before = 100e-12 * start.vc1 + 2.5e-12 * start.vcp + 2e-12 * start.vtune;
    double current = 75e-6;
    for (double duration : {1e-12, 1e-9, 100e-9, 10e-6}) {
        FilterState end = filter.advance(start, current, duration);
        double after = 100e-12 * end.vc1 + 2.5e-12 * end.vcp + 2e-12 * end.vtune;
        check(near(after - before, current * duration, 1e-9),
              "charge added over " + text(duration) + " s: " + text(after - before) + " C");
    }

    FilterState settled = filter.advance(start, 0, 1e-3);
    double mean = before / filter.total_capacitance();
    check(std::fabs(settled.vc1 - mean) < 1e-12 && std::fabs(settled.vtune - mean) < 1e-12,
          "nodes share their charge when left alone (" + text(settled.vtune) + " V)");
}

void filter_against_integration(const Context&)
{
    FilterParts part = lf_parts(15e3, 100e-12, 2.5e-12, 15.5e3, 2e-12);
    LoopFilter filter(part);
    FilterState start{0.5, 0.7, 0.6};
    double current = -40e-6;

    // Fine RK4 of the node equations
    auto derivative = [&](const std::array<double, 3>& v) {
        double i1 = (v[1] - v[0]) / part.r1;
        double i3 = (v[1] - v[2]) / part.r3;
        return std::array<double, 3>{i1 / part.c1, (current - i1 - i3) / part.c2, i3 / part.c3};
    };
    std::array<double, 3> v{start.vc1, start.vcp, start.vtune};
    double worst = 0;
    double worst_integral = 0;
    integrate_filter(v, 50000, derivative, [&](int step, double t, const auto& x, double integral) {
        if (step % 5000 != 0)
            return;
        FilterState exact = filter.advance(start, current, t);
        worst = std::max({worst, std::fabs(exact.vc1 - x[0]), std::fabs(exact.vcp - x[1]),
                          std::fabs(exact.vtune - x[2])});
        worst_integral = std::max(worst_integral,
                                  std::fabs(filter.vtune_integral(start, current, t) - integral) / t);
    });
    check(worst < 1e-9, "nodes match the integration within 1 nV (" + text(worst) + " V)");
    check(worst_integral < 1e-9, "vtune's integral matches (" + text(worst_integral) + " V mean)");
}

void filter_lag_against_integration(const Context&)
{
    // Lags at 40 ns, 13 ns and at the filter's fastest mode, where l + 1 / tau = 0
    FilterParts part = lf_parts(15e3, 100e-12, 2.5e-12, 15.5e3, 2e-12);
    auto rates = LoopFilter(part).rates();
    double coincident = -1 / *std::min_element(rates.begin(), rates.end());
    std::vector<VtuneLag> lags = {{40e-9, 0.2}, {13e-9, 0.05}, {coincident, 0.05}};
    const double immediate = 0.7;
    LoopFilter filter(part, immediate, lags);
    std::printf("  lags at 40 ns, 13 ns and %.4g ns\n", coincident * 1e9);
    double current = -40e-6;

    // Fine RK4 of the node and lag equations
    using Vector = std::array<double, 6>;
    auto derivative = [&](const Vector& v) {
        double i1 = (v[1] - v[0]) / part.r1;
        double i3 = (v[1] - v[2]) / part.r3;
        Vector d{i1 / part.c1, (current - i1 - i3) / part.c2, i3 / part.c3, 0, 0, 0};
        for (int i = 0; i < 3; ++i)
            d[3 + i] = (v[2] - v[3 + i]) / lags[i].tau;
        return d;
    };
    auto tank_of = [&](const Vector& v) {
        return immediate * v[2] + lags[0].share * v[3] + lags[1].share * v[4] + lags[2].share * v[5];
    };

    // Once from an unsettled start, and once from rest at 0 V, where every value is the current's own
    // answer and is compared relative to its size
    for (bool from_rest : {false, true}) {
        FilterState start = from_rest ? FilterState{0, 0, 0} : FilterState{0.5, 0.7, 0.6};
        start.lag = from_rest ? std::vector<double>{0, 0, 0} : std::vector<double>{0.45, 0.8, 0.62};
        Vector v{start.vc1, start.vcp, start.vtune, start.lag[0], start.lag[1], start.lag[2]};
        double h = 1e-12;
        double worst = 0;
        auto compare = [&](double exact, double integrated) {
            double gap = std::fabs(exact - integrated);
            worst = std::max(worst, from_rest ? gap / std::fabs(integrated) : gap);
        };
        for (int step = 1; step <= 100000; ++step) {
            rk4_step(v, h, derivative);
            if (step == 1 || step == 10 || step == 100 || step == 1000 || step % 5000 == 0) {
                double t = step * h;
                FilterState exact = filter.advance(start, current, t);
                for (int i = 0; i < 3; ++i)
                    compare(exact.lag[i], v[3 + i]);
                compare(filter.tank_at(start, current, t), tank_of(v));
            }
        }
        if (from_rest)
            check(worst < 1e-6, "from rest, the lags and the tank match the integration within 1 ppm ("
                                    + text(worst * 1e6) + " ppm)");
        else
            check(worst < 1e-9, "the lags and the tank match the integration within 1 nV (" + text(worst) + " V)");
    }

    // Chain 1000 short steps, as the engine does, against one long step
    FilterState start{0.5, 0.7, 0.6};
    start.lag = {0.45, 0.8, 0.62};
    FilterState chained = start;
    for (int i = 0; i < 1000; ++i)
        chained = filter.advance(chained, current, 0.1e-9);
    FilterState whole = filter.advance(start, current, 100e-9);
    double gap = 0;
    for (int i = 0; i < 3; ++i)
        gap = std::max(gap, std::fabs(chained.lag[i] - whole.lag[i]));
    check(gap < 1e-12, "1000 steps of 0.1 ns match one of 100 ns (" + text(gap) + " V)");

    // A settled state stays settled
    FilterState settled = filter.settle({0.6, 0.6, 0.6});
    FilterState later = filter.advance(settled, 0, 1e-6);
    check(std::fabs(filter.tank(later) - 0.6) < 1e-12 && std::fabs(later.lag[0] - 0.6) < 1e-12,
          "a settled filter stays at 0.6 V (" + text(filter.tank(later)) + " V)");
}

void filter_load_against_integration(const Context&)
{
    // The oscillator's load on vtune: 0.6 pF at once and branches of 0.3 pF through 8 ns and
    // 0.05 pF through 150 ns, with a tank lag beside them
    FilterParts part = lf_parts(15e3, 100e-12, 2.5e-12, 15.5e3, 1e-12);
    part.load = 0.6e-12;
    part.branches = {{8e-9, 0.3e-12}, {150e-9, 0.05e-12}};
    std::vector<VtuneLag> lags = {{7e-9, 0.27}};
    const double immediate = 0.73;
    LoopFilter filter(part, immediate, lags);
    double current = -40e-6;

    // Fine RK4 of the node, branch and lag equations
    using Vector = std::array<double, 6>;
    auto derivative = [&](const Vector& v) {
        double i1 = (v[1] - v[0]) / part.r1;
        double i3 = (v[1] - v[2]) / part.r3;
        double b1 = part.branches[0].cap * (v[2] - v[3]) / part.branches[0].tau;
        double b2 = part.branches[1].cap * (v[2] - v[4]) / part.branches[1].tau;
        return Vector{i1 / part.c1,
                      (current - i1 - i3) / part.c2,
                      (i3 - b1 - b2) / (part.c3 + part.load),
                      b1 / part.branches[0].cap,
                      b2 / part.branches[1].cap,
                      (v[2] - v[5]) / lags[0].tau};
    };
    FilterState start{0.5, 0.7, 0.6};
    start.branch = {0.55, 0.62};
    start.lag = {0.58};
    Vector v{start.vc1, start.vcp, start.vtune, start.branch[0], start.branch[1], start.lag[0]};
    auto charge_of = [&](const Vector& x) {
        return part.c1 * x[0] + part.c2 * x[1] + (part.c3 + part.load) * x[2] + part.branches[0].cap * x[3]
               + part.branches[1].cap * x[4];
    };
    double before = charge_of(v);
    double worst = 0;
    double worst_integral = 0;
    integrate_filter(v, 100000, derivative, [&](int step, double t, const Vector& x, double integral) {
        if (step != 10 && step != 1000 && step % 5000 != 0)
            return;
        FilterState exact = filter.advance(start, current, t);
        double tank = immediate * x[2] + lags[0].share * x[5];
        worst = std::max({worst, std::fabs(exact.vc1 - x[0]), std::fabs(exact.vcp - x[1]),
                          std::fabs(exact.vtune - x[2]), std::fabs(exact.branch[0] - x[3]),
                          std::fabs(exact.branch[1] - x[4]), std::fabs(exact.lag[0] - x[5]),
                          std::fabs(filter.tank_at(start, current, t) - tank)});
        worst_integral = std::max(worst_integral,
                                  std::fabs(filter.vtune_integral(start, current, t) - integral) / t);
    });
    check(worst < 1e-9, "nodes, branches and the tank match the integration within 1 nV (" + text(worst) + " V)");
    check(worst_integral < 1e-9, "vtune's integral matches (" + text(worst_integral) + " V mean)");
    check(near(charge_of(v) - before, current * 100e-9, 1e-6), "the load's branches keep the charge");

    // A branch far faster than the filter is a capacitor on vtune
    FilterParts quick = part;
    quick.branches = {{1e-15, 0.3e-12}};
    FilterParts plain = lf_parts(15e3, 100e-12, 2.5e-12, 15.5e3, 1e-12 + 0.6e-12 + 0.3e-12);
    FilterState rest{0.5, 0.7, 0.6};
    double gap = std::fabs(LoopFilter(quick).vtune_at(rest, current, 30e-9)
                           - LoopFilter(plain).vtune_at(rest, current, 30e-9));
    check(gap < 1e-9, "a branch of 1 fs acts as its capacitor on vtune (" + text(gap) + " V apart)");
}

// ---- Linear loop ----

void linear_second_order_closed_form(const Context&)
{
    SecondOrder second(15e3, 100e-12, 75e-6, 110e6, 28);
    double worst = 0;
    for (double hz : {1e4, 1e5, 3e5, 1e6, 3e6, 1e7}) {
        auto model = second.loop.closed_loop(hz);
        auto exact = second.closed_loop(hz);
        worst = std::max(worst, std::abs(model - exact) / std::abs(exact));
    }
    check(worst < 0.02, "closed loop within 2 % of the closed form (" + text(worst * 100) + " %)");
}

// The largest difference of two loops' step responses at the given times
double step_response_gap(const LinearLoop& a, const LinearLoop& b, const std::vector<double>& times)
{
    auto first = a.step_response(times);
    auto second = b.step_response(times);
    double gap = 0;
    for (std::size_t i = 0; i < times.size(); ++i)
        gap = std::max(gap, std::fabs(first[i] - second[i]));
    return gap;
}

void linear_load_branch(const Context&)
{
    // The oscillator's load seen by the linear loop: a branch is its capacitor well under
    // 1 / (2 pi tau) and is gone well above it, in the impedance and in the step response
    LinearLoop loaded;
    loaded.filter = lf_parts(15e3, 100e-12, 2.5e-12, 15.5e3, 1e-12);
    loaded.filter.load = 0.6e-12;
    loaded.filter.branches = {{8e-9, 0.3e-12}};
    loaded.charge_gain = 75e-6;
    loaded.kvco = 100e6;
    LinearLoop without = loaded;
    without.filter.branches.clear();
    LinearLoop whole = without;
    whole.filter.load += 0.3e-12;
    double low = std::abs(loaded.impedance(1e5) - whole.impedance(1e5)) / std::abs(whole.impedance(1e5));
    double high = std::abs(loaded.impedance(2e9) - without.impedance(2e9)) / std::abs(without.impedance(2e9));
    check(low < 1e-3 && high < 1e-2, "the branch counts at 100 kHz and not at 2 GHz (" + text(low * 100) + " %, "
                                         + text(high * 100) + " %)");

    LinearLoop quick = loaded;
    quick.filter.branches = {{1e-12, 0.3e-12}};
    double gap = step_response_gap(quick, whole, {50e-9, 200e-9, 1e-6});
    check(gap < 1e-6, "a branch of 1 ps steps as its capacitor (" + text(gap) + " s apart)");
}

void linear_bandwidth_peaking_closed_form(const Context&)
{
    // A lightly and a heavily damped loop
    for (double r : {15e3, 4e3}) {
        SecondOrder second(r, 100e-12, 75e-6, 110e6, 28);
        double bw = second.loop.bandwidth();
        double pk = second.loop.peaking_db();
        check(near(bw, second.bandwidth(), 0.02), "R " + text(r) + ": bandwidth " + text(bw / 1e6)
                                                      + " MHz against " + text(second.bandwidth() / 1e6));
        check(near(pk, second.peaking_db(), 0.02), "R " + text(r) + ": peaking " + text(pk) + " dB against "
                                                       + text(second.peaking_db()));
    }
}

void linear_lag_closed_form(const Context& c)
{
    // A second-order loop with 30 % of the tuning through a 40 ns lag, at 1 MHz
    SecondOrder second(15e3, 100e-12, 75e-6, 110e6, 28);
    LinearLoop lagged = second.loop;
    lagged.immediate = 0.7;
    lagged.lags = {{40e-9, 0.3}};
    const double hz = 1e6;
    std::complex<double> s(0, 2 * pi * hz);
    std::complex<double> tuning = 110e6 * (0.7 + 0.3 / (1.0 + s * 40e-9));
    std::complex<double> expected = 75e-6 * (15e3 + 1.0 / (s * 100e-12)) * tuning / (28.0 * s);
    std::complex<double> model = lagged.open_loop(hz);
    double phase = std::arg(model / expected) * 180 / pi;
    check(std::fabs(phase) < 0.02, "open loop's phase within 0.02 degrees of the closed form (" + text(phase)
                                       + " degrees off, " + text(std::arg(model) * 180 / pi) + " degrees)");
    check(near(std::abs(model), std::abs(expected), 1e-3), "open loop's magnitude within 0.1 % of the closed form");
    double taken = (std::arg(second.loop.open_loop(hz)) - std::arg(model)) * 180 / pi;
    double hand = -std::arg(tuning) * 180 / pi;
    check(near(taken, hand, 1e-6), "the lag takes " + text(taken) + " degrees, by hand " + text(hand));
    check(std::abs(lagged.tuning_gain(hz) - tuning) < 1e-9 * 110e6, "Kvco (a + b / (1 + j w tau)) at 1 MHz");

    // A lag with no share leaves the typical loop as it was
    Parameters p = typical(c);
    LinearLoop plain;
    plain.filter = p.filter;
    plain.charge_gain = 75e-6;
    plain.kvco = 110e6;
    plain.ndiv = 28;
    plain.ref_hz = p.ref_hz;
    LinearLoop idle = plain;
    idle.lags = {{40e-9, 0}};
    check(near(idle.bandwidth(), plain.bandwidth(), 1e-9) && near(idle.crossover(), plain.crossover(), 1e-9),
          "bandwidth " + text(idle.bandwidth() / 1e6) + " MHz and crossover unchanged");
    check(std::fabs(idle.peaking_db() - plain.peaking_db()) < 1e-9
              && std::fabs(idle.phase_margin() - plain.phase_margin()) < 1e-9,
          "peaking " + text(idle.peaking_db()) + " dB and phase margin " + text(idle.phase_margin())
              + " degrees unchanged");
    bool same_noise = true;
    for (double f : {1e4, 1e5, 1e6, 1e7})
        same_noise = same_noise && std::abs(idle.r1_to_output(f) - plain.r1_to_output(f)) <= 1e-12 * std::abs(plain.r1_to_output(f))
                     && std::abs(idle.r3_to_output(f) - plain.r3_to_output(f)) <= 1e-12 * std::abs(plain.r3_to_output(f));
    check(same_noise, "R1's and R3's paths to the output unchanged");
    std::vector<double> times;
    for (int i = 1; i <= 1000; ++i)
        times.push_back(i * 10e-9);
    double gap = step_response_gap(idle, plain, times);
    check(gap < 1e-9, "step response unchanged over 10 us (" + text(gap) + " of the step)");
}

// ---- Transient ----

Parameters second_order_parameters(const Context& c)
{
    // The filter made second order, so the closed form applies
    Parameters p = typical(c);
    p.filter = lf_parts(15e3, 100e-12, 0.1e-12, 10.0, 0.01e-12);
    return p;
}

// Integer mode at N = 28, started close to lock
Preset integer_preset(const Parameters& p, const Oscillator& oscillator)
{
    Preset preset;
    preset.mode = Mode::integer;
    preset.ndiv = 28;
    preset.band = nearest_band(p, 28 * p.ref_hz);
    preset.trim = 4;
    preset.vtune = oscillator.vtune_for(preset.band, 28 * p.ref_hz);
    preset.mash_cycles = 4;
    return preset;
}

// The loop's state, checked to have settled before a step
Status settled_status(const Loop& loop)
{
    Status settled = loop.status();
    check(std::fabs(settled.phase_error) < 10e-12, "settled before the step (" + text(settled.phase_error * 1e12)
                                                       + " ps)");
    return settled;
}

void transient_phase_step(const Context& c)
{
    Parameters p = second_order_parameters(c);
    Oscillator oscillator(p);
    Pump pump(p);

    Preset preset = integer_preset(p, oscillator);
    Loop loop(p, preset);
    loop.run_for(20e-6);
    Status settled = settled_status(loop);

    // Step and compare each cycle's error
    const double cycles = 0.05;
    double amount = cycles / p.ref_hz;
    loop.trace(true);
    double step_time = settled.time;
    loop.step_reference_phase(cycles);
    loop.run_for(10e-6);

    double kvco = oscillator.gain(preset.band, loop.status().vtune);
    double gain = local_charge_gain(pump, 4, loop.status().vcp, integer_balance(pump, 4, loop.status().vcp));
    SecondOrder second(p.filter.r1, p.filter.c1, gain, kvco, 28);
    // The sampled loop first sees the step at the first delayed reference edge
    double worst = 0;
    int count = 0;
    double first = -1;
    for (const auto& point : loop.trace_points()) {
        if (!std::isfinite(point.error) || point.error_time <= step_time)
            continue;
        if (first < 0)
            first = point.error_time;
        double t = point.error_time - first;
        double expected = amount * second.step_error(t) + settled.phase_error;
        worst = std::max(worst, std::fabs(point.error - expected));
        if (std::getenv("MODEL_TEST_DUMP"))
            std::printf("%g %g %g\n", t * 1e6, point.error * 1e12, expected * 1e12);
        ++count;
    }
    check(count > 1000, "cycles compared: " + std::to_string(count));
    check(worst < 0.02 * amount, "transient within 2 % of the step of the closed form ("
                                     + text(worst / amount * 100) + " %, zeta " + text(second.zeta) + ")");
}

void transient_phase_step_lag(const Context& c)
{
    // The typical loop with 30 % of the tuning through a 40 ns lag
    Parameters p = typical(c);
    p.osc_vtune_immediate = 0.7;
    p.osc_vtune_lag = {{40e-9, 0.3}};
    Oscillator oscillator(p);

    Preset preset = integer_preset(p, oscillator);
    Loop loop(p, preset);
    double start_hz = oscillator.frequency(preset.band, preset.vtune);
    check(std::fabs(loop.status().fvco - start_hz) < 1e-3, "the lag starts settled at the preset's vtune");

    // Hold the oscillator at a rail, and find the lag settled at vtune on release
    Loop held(p, preset);
    held.hold_oscillator_at_rail(Rail::low);
    held.run_for(1e-6);
    held.release_oscillator();
    Status released = held.status();
    check(std::fabs(released.fvco - oscillator.frequency(preset.band, released.vtune)) < 1e-3,
          "the lag is settled at vtune when the oscillator is released ("
              + text(released.vtune) + " V)");

    loop.run_for(20e-6);
    Status settled = settled_status(loop);

    // Step, then linearise with the same lag
    const double cycles = 0.05;
    double amount = cycles / p.ref_hz;
    loop.trace(true);
    double step_time = settled.time;
    loop.step_reference_phase(cycles);
    loop.run_for(15e-6);
    LockPoint point;
    point.ndiv = 28;
    point.band = preset.band;
    point.vtune = loop.status().vtune;
    point.trim = 4;
    point.fractional = false;
    LinearLoop lagged = linearise(p, point, false).loop;
    check(lagged.immediate == 0.7 && lagged.lags.size() == 1 && lagged.lags[0].tau == 40e-9,
          "the linear loop takes the lag from the parameters");
    LinearLoop unlagged = lagged;
    unlagged.immediate = 1;
    unlagged.lags.clear();

    // Compare each cycle's error from the first delayed reference edge
    std::vector<double> times;
    std::vector<double> errors;
    double first = -1;
    for (const auto& point : loop.trace_points()) {
        if (!std::isfinite(point.error) || point.error_time <= step_time)
            continue;
        if (first < 0)
            first = point.error_time;
        times.push_back(point.error_time - first);
        errors.push_back(point.error);
    }
    auto worst_against = [&](const LinearLoop& linear) {
        auto response = linear.step_response(times);
        double worst = 0;
        for (std::size_t i = 0; i < times.size(); ++i)
            worst = std::max(worst, std::fabs(errors[i] - settled.phase_error - amount * (response[i] - 1)));
        return worst / amount;
    };
    double with_lag = worst_against(lagged);
    double without_lag = worst_against(unlagged);
    check(times.size() > 2000, "cycles compared: " + std::to_string(times.size()));
    check(with_lag < 0.02, "transient within 2 % of the step of the linear loop with the lag ("
                               + text(with_lag * 100) + " %, phase margin " + text(lagged.phase_margin())
                               + " degrees)");
    std::printf("  against the linear loop without the lag: %.3g %% (phase margin %.3g degrees)\n",
                without_lag * 100, unlagged.phase_margin());
}

// ---- Noise ----

void noise_flat_integral(const Context&)
{
    double carrier = 4.2e9;
    double level = -100;
    double integral = integrate([&](double) { return timing_density(level, carrier); }, 10e3, 75e6);
    double omega = 2 * pi * carrier;
    double expected = 2 * std::pow(10.0, level / 10) * (75e6 - 10e3) / (omega * omega);
    check(near(integral, expected, 1e-3), "flat -100 dBc/Hz: " + text(std::sqrt(integral) * 1e12) + " ps against "
                                              + text(std::sqrt(expected) * 1e12));

    // White samples of known variance through Welch
    std::vector<double> samples(1 << 16);
    std::uint32_t state = 12345;
    double variance = 0;
    for (double& sample : samples) {
        state = state * 1664525u + 1013904223u;
        sample = (state / 4294967296.0) - 0.5;
        variance += sample * sample;
    }
    variance /= samples.size();
    double rate = 150e6;
    auto bins = welch(samples, rate, 4096);
    double total = 0;
    for (std::size_t k = 0; k < bins.size(); ++k)
        total += bins[k] * rate / 4096;
    check(near(total, variance, 0.03), "Welch integral " + text(total) + " against the variance " + text(variance));
}

void noise_slope_integral(const Context&)
{
    // L(f) falling 20 dB a decade: the timing density is A / f^2
    Table table = {{1e4, -60}, {1e6, -100}};
    double carrier = 4.2e9;
    double integral = integrate([&](double f) { return timing_density(phase_noise_dbc(table, f), carrier); }, 10e3,
                                75e6);
    double omega = 2 * pi * carrier;
    double a = 2 * std::pow(10.0, -60 / 10.0) * 1e8 / (omega * omega);
    double expected = a * (1 / 10e3 - 1 / 75e6);
    check(near(integral, expected, 1e-3), "-20 dB a decade: " + text(std::sqrt(integral) * 1e12) + " ps against "
                                              + text(std::sqrt(expected) * 1e12));
    check(std::fabs(phase_noise_dbc(table, 1e7) + 120) < 1e-9, "extended along the end slope");
}

void spur_known_tone(const Context&)
{
    double rate = 150e6;
    std::vector<double> phase(16384);
    double beta = 1e-3;
    double hz = 1.2e6;
    for (std::size_t k = 0; k < phase.size(); ++k)
        phase[k] = beta * std::sin(2 * pi * hz * k / rate) + 1e-7 * std::sin(2 * pi * 31e6 * k / rate);
    double dbc = largest_line_dbc(phase, rate, 10e3, 75e6);
    double expected = 20 * std::log10(beta / 2);
    check(std::fabs(dbc - expected) < 1.5, "tone of 1 mrad: " + text(dbc) + " dBc against " + text(expected));
}

// Spread of a fast carrier whose envelope moves slowly: |spread| then holds a slow tone
std::vector<double> modulated_spread(double amplitude, double depth, std::size_t bin, std::size_t segment,
                                     std::size_t count, double& fold_mean)
{
    std::vector<double> spread(count);
    fold_mean = 0;
    for (int k = 0; k < 5; ++k)
        fold_mean += std::fabs(std::sin(2 * pi * 0.2 * k)) / 5;
    for (std::size_t k = 0; k < count; ++k)
        spread[k] = amplitude * std::sin(2 * pi * 0.2 * k)
                    * (1 + depth * std::cos(2 * pi * static_cast<double>(bin) * k / segment));
    return spread;
}

Parameters pump_with_mismatch(const Context& c, double mismatch)
{
    Parameters p = typical(c);
    double up = 75e-6 * (1 + mismatch / 2);
    double down = 75e-6 * (1 - mismatch / 2);
    for (auto& row : p.pump_up)
        row.second = up;
    for (auto& row : p.pump_dn)
        row.second = down;
    for (auto& row : p.pump_q)
        row.second = row.first >= 0 ? up * row.first : down * row.first;
    return p;
}

double tone_power(const std::vector<double>& bins, double rate, std::size_t segment, std::size_t bin)
{
    double sum = 0;
    for (std::size_t k = bin - 5; k <= bin + 5; ++k)
        sum += bins[k] * rate / segment;
    return sum;
}

void noise_asymmetric_pump_folding(const Context& c)
{
    // UP 5 % stronger than DN
    const double mismatch = 0.05;
    Parameters p = pump_with_mismatch(c, mismatch);
    Pump pump(p);
    double fold_mean = 0;
    const std::size_t bin = 40;
    auto spread = modulated_spread(0.5e-9, 0.5, bin, 8192, 1 << 16, fold_mean);
    MashNoise noise = spread_noise(pump, 4, 0.6, spread, p.ref_hz);

    // q = Iavg dt + (dI / 2) |dt|, so the slow tone is (dI / 2) c a m / T_ref
    double delta = 75e-6 * mismatch;
    double amplitude = delta / 2 * fold_mean * 0.5e-9 * 0.5 * p.ref_hz;
    double expected = amplitude * amplitude / 2;
    double power = tone_power(noise.folded, noise.rate, noise.segment, bin);
    check(near(power, expected, 0.05), "folded tone " + text(std::sqrt(2 * power) * 1e9) + " nA against "
                                           + text(amplitude * 1e9));
    check(near(noise.charge_gain, 75e-6, 0.01), "charge gain " + text(noise.charge_gain * 1e6) + " uA");
    check(noise.balance < 0, "balance moves early for a strong UP (" + text(noise.balance * 1e12) + " ps)");
}

void noise_symmetric_pump_no_folding(const Context& c)
{
    Parameters p = pump_with_mismatch(c, 0);
    Pump pump(p);
    double fold_mean = 0;
    const std::size_t bin = 40;
    auto spread = modulated_spread(0.5e-9, 0.5, bin, 8192, 1 << 16, fold_mean);
    MashNoise noise = spread_noise(pump, 4, 0.6, spread, p.ref_hz);
    double power = tone_power(noise.folded, noise.rate, noise.segment, bin);
    double reference = tone_power(noise.linear, noise.rate, noise.segment, 1638);
    check(power < 1e-12 * reference, "no folded tone (" + text(power) + " A^2 against " + text(reference) + ")");
    check(std::fabs(noise.balance) < 1e-15, "balance at zero (" + text(noise.balance * 1e12) + " ps)");
}

void noise_mash_closed_form(const Context& c)
{
    // A straight pump: the MASH's share is T_in^2 (1/12) (2 / f_ref) |2 sin(pi f / f_ref)|^4 |H|^2
    Parameters p = pump_with_mismatch(c, 0);
    LockPoint point;
    point.ndiv = 27.9;
    point.band = nearest_band(p, 27.9 * p.ref_hz);
    point.vtune = Oscillator(p).vtune_for(point.band, 27.9 * p.ref_hz);
    point.seed = 0x2a5f3c;
    Linearised lin = linearise(p, point);
    Jitter j = jitter_estimate(p, lin.loop, lin.fvco, 4, &lin.mash);

    double input_period = 2 / (27.9 * p.ref_hz);
    double expected = std::sqrt(integrate(
        [&](double f) {
            double shape = 2 * std::sin(pi * f / p.ref_hz);
            double density = input_period * input_period / 12 * 2 / p.ref_hz * std::pow(shape, 4);
            return density * std::norm(lin.loop.closed_loop(f));
        },
        10e3, 75e6));
    check(near(j.mash, expected, 0.05), "MASH share " + text(j.mash * 1e12) + " ps against the closed form "
                                            + text(expected * 1e12));
    check(j.mash_folded < 0.01 * j.mash, "no folding with a straight pump (" + text(j.mash_folded * 1e12)
                                             + " ps)");
}

void noise_pump_duty_scaling(const Context& c)
{
    // A source flat to the harmonics reaches vcp with D of its density, and a slow one with D^2
    Parameters p = typical(c);
    p.pump_noise_up = {{1e3, 4e-22}, {1e8, 4e-22}};
    p.pump_noise_dn = {{1e3, 1e-22}, {1e8, 1e-22}};
    p.pump_duty_up = 0.1;
    p.pump_duty_dn = 0.05;
    p.pump_white_up = 4e-22;
    p.pump_white_dn = 1e-22;
    double white = Pump(p).noise(1e6, 4);
    check(near(white, 0.1 * 4e-22 + 0.05 * 1e-22, 1e-9), "white sources scale by D (" + text(white) + " A^2/Hz)");

    p.pump_white_up = 1e-40;
    p.pump_white_dn = 1e-40;
    double slow = Pump(p).noise(1e6, 4);
    check(near(slow, 0.01 * 4e-22 + 0.0025 * 1e-22, 1e-9), "slow sources scale by D^2 (" + text(slow)
                                                                + " A^2/Hz)");
}

void noise_every_source_in_total(const Context& c)
{
    // The total is every source's share together, and the edge timing rows reach the output
    Parameters p = typical(c);
    LockPoint point;
    point.ndiv = 27.9;
    point.band = nearest_band(p, 27.9 * p.ref_hz);
    point.vtune = Oscillator(p).vtune_for(point.band, 27.9 * p.ref_hz);
    Linearised lin = linearise(p, point);
    Jitter j = jitter_estimate(p, lin.loop, lin.fvco, 4, &lin.mash);
    double sum = 0;
    for (double part : {j.oscillator, j.reference, j.pump, j.filter, j.mash, j.pfd, j.divider, j.div2, j.obuf})
        sum += part * part;
    check(near(j.total, std::sqrt(sum), 1e-3), "total " + text(j.total * 1e12) + " ps against the sum of shares "
                                                   + text(std::sqrt(sum) * 1e12));
    check(j.pfd > 0 && j.divider > 0 && j.div2 > 0 && j.obuf > 0, "the PFD, divider, /2 and buffer count");

    // A flat edge timing density of the /2 passes straight to the output
    p.div2_timing = {{1e3, 1e-33}, {1e8, 1e-33}};
    Jitter flat = jitter_estimate(p, lin.loop, lin.fvco, 4, &lin.mash);
    double expected = std::sqrt(1e-33 * (75e6 - 10e3));
    check(near(flat.div2, expected, 1e-3), "/2 share " + text(flat.div2 * 1e15) + " fs against "
                                               + text(expected * 1e15));
}

// ---- MASH and preset runs ----

void mash_sequence_mean(const Context&)
{
    MashInputs inputs;
    inputs.nint = 13;
    inputs.frac = frac_of(27.9);
    inputs.dither = true;
    inputs.seed = 1;
    auto moduli = mash_sequence(inputs, 1 << 16);
    double sum = 0;
    int low = 99;
    int high = 0;
    for (int m : moduli) {
        sum += m;
        low = std::min(low, m);
        high = std::max(high, m);
    }
    double mean = sum / moduli.size();
    double expected = 13 + inputs.frac / 1048576.0;
    check(std::fabs(mean - expected) < 1.0 / 4096, "mean modulus " + text(mean) + " against " + text(expected));
    check(low >= 10 && high <= 17, "moduli within NINT - 3 to NINT + 4 (" + std::to_string(low) + " to "
                                       + std::to_string(high) + ")");
    auto again = mash_sequence(inputs, 1 << 10);
    check(std::equal(again.begin(), again.end(), moduli.begin()), "same seed, same sequence");
}

void preset_lock(const Context& c, Mode mode, double ndiv)
{
    Parameters p = typical(c);
    Oscillator oscillator(p);
    Preset preset;
    preset.mode = mode;
    preset.ndiv = ndiv;
    preset.band = nearest_band(p, ndiv * p.ref_hz);
    preset.vtune = oscillator.vtune_for(preset.band, ndiv * p.ref_hz) + 0.05;
    preset.mash_cycles = 4;
    Loop loop(p, preset);
    loop.trace(true);
    loop.run_for(40e-6);
    Status s = loop.status();
    check(std::isfinite(s.phase_error) && std::fabs(s.phase_error) < 10e-12,
          "phase error settles under 10 ps (" + text(s.phase_error * 1e12) + " ps)");

    // Mean frequency over the last 1000 cycles
    const auto& edges = loop.fdiv_edges();
    std::size_t n = edges.size();
    double mean_period = (edges[n - 1] - edges[n - 1001]) / 1000;
    check(near(mean_period, 1 / p.ref_hz, 5e-4), "fdiv runs at the reference (" + text(1 / mean_period / 1e6)
                                                      + " MHz)");
    check(near(s.fvco, ndiv * p.ref_hz, 2e-3), "oscillator near N times the reference (" + text(s.fvco / 1e9)
                                                    + " GHz)");
}

void preset_static_error_balance(const Context& c)
{
    // UP 5 % over DN: e settles where the mean charge over the MASH's spread balances
    Parameters p = pump_with_mismatch(c, 0.05);
    Oscillator oscillator(p);
    Preset preset;
    preset.ndiv = 27.9;
    preset.band = nearest_band(p, 27.9 * p.ref_hz);
    preset.vtune = oscillator.vtune_for(preset.band, 27.9 * p.ref_hz);
    preset.mash_cycles = 4;
    preset.seed = 0x2a5f3c;
    Loop loop(p, preset);
    loop.trace(true);
    loop.run_for(60e-6);
    double sum = 0;
    int count = 0;
    for (const auto& point : loop.trace_points())
        if (point.time > 40e-6 && std::isfinite(point.phase_error)) {
            sum += point.phase_error;
            ++count;
        }
    double settled = sum / std::max(count, 1);

    LockPoint point;
    point.ndiv = 27.9;
    point.band = preset.band;
    point.vtune = loop.status().vtune;
    point.seed = preset.seed;
    Linearised lin = linearise(p, point);
    check(count > 1000, "cycles averaged: " + std::to_string(count));
    check(std::fabs(settled - lin.mash.balance) < 1e-12, "settled e " + text(settled * 1e12)
                                                            + " ps against the balance "
                                                            + text(lin.mash.balance * 1e12) + " ps");
    check(lin.mash.balance < -3e-12, "a strong UP balances early");
}

void preset_lock_integer(const Context& c)
{
    preset_lock(c, Mode::integer, 28);
}

void preset_lock_fractional(const Context& c)
{
    preset_lock(c, Mode::fractional, 27.9);
}

void preset_pump_needs_bias(const Context& c)
{
    // Start 50 mV off lock, once with the bias and once without
    Parameters p = typical(c);
    Oscillator oscillator(p);
    Preset preset;
    preset.ndiv = 27.9;
    preset.band = nearest_band(p, 27.9 * p.ref_hz);
    preset.vtune = oscillator.vtune_for(preset.band, 27.9 * p.ref_hz) + 0.05;
    preset.mash_cycles = 4;
    Loop biased(p, preset);
    biased.run_for(2e-6);
    preset.bias_en = false;
    Loop unbiased(p, preset);
    unbiased.run_for(2e-6);

    double moved = biased.status().vtune - preset.vtune;
    double held = unbiased.status().vtune - preset.vtune;
    check(moved < -5e-3, "with the bias the loop pulls vtune (" + text(moved * 1e3) + " mV in 2 us)");
    check(std::fabs(held) < 1e-9, "without the bias vtune stays (" + text(held * 1e3) + " mV in 2 us)");
    check(unbiased.status().cp_en && !unbiased.status().bias_en, "cp_en high and bias_en low in the run without the bias");
}

void preset_window_flags(const Context& c)
{
    // Hold vtune still without the bias, and watch vtmon's flags follow from the hold level
    Parameters p = typical(c);
    for (double vtune : {0.30, 0.60, 0.90}) {
        Preset preset;
        preset.ndiv = 27.9;
        preset.band = nearest_band(p, 27.9 * p.ref_hz);
        preset.vtune = vtune;
        preset.bias_en = false;
        preset.mash_cycles = 4;
        Loop loop(p, preset);

        // The first-order response passes the set threshold after tau ln(0.3 / 0.045), 0.379 us
        double threshold = vtune < 0.6 ? p.vtmon_low_set : p.vtmon_high_set;
        double crossing = p.vtmon_response * std::log((p.hold_v - vtune) / (threshold - vtune));
        loop.run_for(0.30e-6);
        Status early = loop.status();
        loop.run_for(0.12e-6);
        Status late = loop.status();
        bool low = vtune < p.vtmon_low_set;
        bool high = vtune > p.vtmon_high_set;
        check(!early.vtune_low && !early.vtune_high,
              "no flag 0.30 us after vtune moved to " + text(vtune) + " V (monitored "
                  + text(early.monitored) + " V)");
        if (vtune != 0.60)
            check(crossing > 0.30e-6 && crossing < 0.42e-6,
                  "the flag is due at " + text(crossing * 1e6) + " us, between the two looks");
        check(late.vtune_low == low && late.vtune_high == high,
              "flags " + text(late.vtune_low) + text(late.vtune_high) + " 0.42 us after vtune moved to "
                  + text(vtune) + " V (monitored " + text(late.monitored) + " V)");
    }

    // Start the monitor outside a threshold or at mid-window, and let vtune sit between that
    // threshold's set and clear levels: a set flag stays set there and a clear one stays clear
    struct Case {
        double start;
        double vtune;
        bool low;
        bool high;
    };
    for (const Case& item : {Case{0.60, 0.348, false, false}, Case{0.30, 0.352, true, false},
                             Case{0.60, 0.852, false, false}, Case{0.90, 0.848, false, true}}) {
        Parameters from = p;
        from.hold_v = item.start;
        Preset preset;
        preset.ndiv = 27.9;
        preset.band = nearest_band(p, 27.9 * p.ref_hz);
        preset.vtune = item.vtune;
        preset.bias_en = false;
        preset.mash_cycles = 4;
        Loop loop(from, preset);
        loop.run_for(3e-6);
        Status s = loop.status();
        check(std::fabs(s.monitored - item.vtune) < 1e-4 && s.vtune_low == item.low && s.vtune_high == item.high,
              "flags " + text(s.vtune_low) + text(s.vtune_high) + " with the monitor moved from " + text(item.start)
                  + " to " + text(item.vtune) + " V (monitored " + text(s.monitored) + " V)");
    }
}

void sequenced_bias_before_release(const Context& c)
{
    if (!have_sequenced_logic()) {
        check(false, "this build has no rtl/nahir_logic.sv");
        return;
    }
    Parameters p = typical(c);
    Loop loop(p);
    loop.run_for(100e-9);
    loop.set_por_n(true);
    Setting setting;
    setting.ndiv = 27.9;
    loop.configure(setting);
    loop.set_rst_n(true);

    // Watch the enables from reset to lock
    double bias_rise = -1;
    double release = -1;
    bool switches_without_bias = false;
    bool bias_fell = false;
    loop.run_for(40e-6, [&](const Status& s) {
        if (s.bias_en && bias_rise < 0)
            bias_rise = s.time;
        if (!s.bias_en && bias_rise >= 0)
            bias_fell = true;
        if (s.cp_en && !s.bias_en)
            switches_without_bias = true;
        if (s.cp_en && !s.hold && release < 0)
            release = s.time;
        return true;
    }, 20e-9);
    Status s = loop.status();

    // The band search lasts about 16 us
    check(bias_rise >= 0 && release >= 0, "bias_en and the release both seen");
    check(release - bias_rise >= 16e-6, "bias_en " + text((release - bias_rise) * 1e6) + " us ahead of the release");
    check(!switches_without_bias, "cp_en never high with bias_en low");
    check(!bias_fell && s.bias_en, "bias_en kept through release and lock");
    check(s.lock, "lock within 40 us of reset");
}

void sequenced_spi_and_lock(const Context& c)
{
    if (!have_sequenced_logic()) {
        check(false, "this build has no rtl/nahir_logic.sv");
        return;
    }
    Parameters p = typical(c);
    Loop loop(p);
    loop.run_for(100e-9);
    loop.set_por_n(true);
    Setting setting;
    setting.ndiv = 27.9;
    loop.configure(setting);

    // Read the setting back
    check(loop.spi_read(reg::nint) == 13, "NINT reads back 13");
    std::uint32_t frac = (static_cast<std::uint32_t>(loop.spi_read(reg::frac_high)) << 16)
                         | (static_cast<std::uint32_t>(loop.spi_read(reg::frac_mid)) << 8)
                         | static_cast<std::uint32_t>(loop.spi_read(reg::frac_low));
    check(frac == frac_of(27.9), "FRAC reads back " + std::to_string(frac));
    check(loop.spi_read(reg::mode) == 0x04, "mode reads back fractional with dither");

    // Lock from reset, then read the status over SPI
    double release = loop.status().time;
    loop.set_rst_n(true);
    loop.run_for(50e-6);
    Status s = loop.status();
    check(s.lock, "lock asserted 50 us after release");
    check(std::isfinite(s.phase_error) && std::fabs(s.phase_error) < 10e-12,
          "phase error under 10 ps (" + text(s.phase_error * 1e12) + " ps)");
    check((loop.spi_read(reg::status) & 0x0F) == 0x01, "status reads lock alone");
    check(loop.spi_read(reg::band) == s.band, "band reads back " + std::to_string(s.band));
    check(near(s.fvco, 27.9 * p.ref_hz, 1e-3), "oscillator at 27.9 times the reference");
    check(s.time - release > 50e-6, "SPI frames ran in simulated time");
}

// ---- Command line ----

void tool_missing_params(const Context& c)
{
    Run run = run_tool(c.tool + " --params no_such_file.params --sweep");
    check(run.status != 0, "fails (status " + std::to_string(run.status) + ")");
    check(run.err.find("no_such_file.params") != std::string::npos, "names the file");
    check(run.out.find("bw_min_mhz") == std::string::npos, "prints no figure");
}

void tool_garbled_params(const Context& c)
{
    std::string text = edit_lines(typical_text(c), [](const std::string& line) {
        return line.rfind("pfd_reset", 0) == 0 ? std::string("pfd_reset 0.753e-9 ns") : line;
    });
    write_text("garbled.params", text);
    int number = line_of(text, "pfd_reset");
    Run run = run_tool(c.tool + " --params garbled.params --sweep");
    check(run.status != 0, "fails (status " + std::to_string(run.status) + ")");
    check(run.err.find("garbled.params:" + std::to_string(number)) != std::string::npos, "names the file and line");
    check(run.err.find("pfd_reset") != std::string::npos, "names the key");
    check(run.out.find("bw_min_mhz") == std::string::npos, "prints no figure");
}

void params_settled_ratio(const Context& c)
{
    // Read the rows in any order, sorted by vtune
    Parameters p = parse_parameters(typical_text(c) + "osc_settled_ratio 0.6 1.05\nosc_settled_ratio 0.4 0.9\n",
                                    "ratio.params");
    check(p.osc_settled_ratio.size() == 2 && p.osc_settled_ratio[0].first == 0.4
              && p.osc_settled_ratio[1].second == 1.05,
          "two ratios read, sorted by vtune");

    // Scale each step of a curve by the ratio at its middle, keeping the point at the hold level
    Table read = {{0.3, 100}, {0.4, 110}, {0.5, 130}, {0.6, 160}, {0.7, 200}};
    Table ratio = {{0.4, 0.5}, {0.6, 1.5}};
    Table settled = Oscillator::settled(read, ratio, 0.6);
    check(settled[3].second == 160, "the hold point stays (" + text(settled[3].second) + ")");
    check(near(settled[4].second, 160 + 40 * 1.5, 1e-12), "the step above hold held at the last ratio ("
                                                               + text(settled[4].second) + ")");
    check(near(settled[2].second, 160 - 30 * 1.25, 1e-12), "the step from 0.5 to 0.6 at the ratio of 0.55 ("
                                                               + text(settled[2].second) + ")");
    check(near(settled[1].second, settled[2].second - 20 * 0.75, 1e-12), "the step from 0.4 to 0.5 at the ratio "
                                                                          "of 0.45 (" + text(settled[1].second) + ")");
    check(near(settled[0].second, settled[1].second - 10 * 0.5, 1e-12), "the step below the first ratio held at it ("
                                                                          + text(settled[0].second) + ")");

    // The oscillator's gain follows, and its frequency at hold does not move
    Oscillator plain(typical(c));
    Oscillator scaled(p);
    check(scaled.frequency(9, 0.6) == plain.frequency(9, 0.6), "band 9 keeps its frequency at 0.6 V");
    check(near(scaled.gain(9, 0.8), 1.05 * plain.gain(9, 0.8), 0.02), "gain at 0.8 V scaled by 1.05 ("
                                                                          + text(scaled.gain(9, 0.8) / plain.gain(9, 0.8)) + ")");
    check(near(scaled.gain(9, 0.375), 0.9 * plain.gain(9, 0.375), 0.02), "gain at 0.375 V scaled by 0.9 ("
                                                                            + text(scaled.gain(9, 0.375) / plain.gain(9, 0.375)) + ")");

    // Refuse a repeated vtune and a ratio that is not positive
    std::string twice = typical_text(c) + "osc_settled_ratio 0.6 1.05\nosc_settled_ratio 0.6 1.0\n";
    expect_error(parse_error(twice, "twice.params"), {"twice.params:", "osc_settled_ratio", "twice"});
    std::string zero = typical_text(c) + "osc_settled_ratio 0.6 0\n";
    expect_error(parse_error(zero, "zero.params"), {"zero.params:", "osc_settled_ratio", "positive"});
}

void tool_far_end(const Context& c)
{
    // The far end's curves at 0.8 times the gain: its lower landing ends set the least bandwidth
    // (the typical file has whole curves of bands 9 to 22, the bands of the sweep)
    std::string corner = typical_text(c) + "osc_residue 3e6\nosc_trim_pull 1e6\n";
    write_text("corner.params", corner);
    std::string far_text = edit_lines(corner, [](const std::string& line) {
        return line.rfind("temp_c", 0) == 0 ? std::string() : line;
    });
    write_text("far.params", far_text + "temp_c 125\nosc_settled_ratio 0.6 0.8\n");
    Run run = run_tool(c.tool + " --params corner.params --sweep --far-end far.params");
    check(run.status == 0, "the sweep runs (status " + std::to_string(run.status) + ")");
    check(figure(run.out, "far_end_temp_c") == 125, "prints the far end's temperature");
    check(figure(run.out, "far_end_points") == 135, "every N has a far end point (" + text(figure(run.out, "far_end_points")) + ")");
    check(run.err.find("landing-@125C") != std::string::npos, "lists the far end's lock points");
    std::regex least("bw_min [0-9.]+ at N = [0-9.]+, band [0-9]+, landing-@125C");
    check(std::regex_search(run.err, least), "the least bandwidth lies at the far end");

    // Refuse the far end without the amplitude trim's pull
    write_text("no_pull.params", typical_text(c) + "osc_residue 3e6\n");
    Run refused = run_tool(c.tool + " --params no_pull.params --sweep --far-end far.params");
    check(refused.status != 0, "fails without osc_trim_pull (status " + std::to_string(refused.status) + ")");
    check(refused.err.find("osc_trim_pull") != std::string::npos, "names the missing key");
    check(refused.out.find("bw_min_mhz") == std::string::npos, "prints no figure");
}

// A state file as the loop bench writes it, at the typical lock point of N = 27.9
std::string agreement_state(const Parameters& p, int mash_cycles, double step, double osc_offset = 0)
{
    Oscillator oscillator(p);
    int band = nearest_band(p, 27.9 * p.ref_hz);
    double vtune = oscillator.vtune_for(band, 27.9 * p.ref_hz);
    std::ostringstream out;
    out.precision(15);
    out << "t0 1e-6\nv_c1 " << vtune << "\nv_vcp " << vtune << "\nv_vtune " << vtune << "\n";
    out << "osc_hz " << 27.9 * p.ref_hz + osc_offset << "\nosc_vtune " << vtune << "\n";
    out << "band " << band << "\ntrim 4\nnint 13\nfrac " << frac_of(27.9) << "\nseed 2a5f3c\n";
    out << "mash_cycles " << mash_cycles << "\nstop 4e-6\n";
    for (int k = 0; k < 460; ++k)
        out << "ref_edge " << 1e-6 + k / p.ref_hz + (k >= 150 ? step : 0) << "\n";
    return out.str();
}

void tool_agreement(const Context& c)
{
    Parameters p = typical(c);
    const int mash_cycles = 300;
    write_text("agreement.state", agreement_state(p, mash_cycles, 100e-12));
    Run run = run_tool(c.tool + " --params " + c.cases + "/typical.params --agreement agreement.state"
                       + " --agreement-out agreement.out");
    check(run.status == 0, "runs (status " + std::to_string(run.status) + ")" + run.err);

    std::istringstream in(slurp("agreement.out"));
    std::vector<double> ref_times;
    std::vector<double> fdiv_times;
    std::vector<int> moduli;
    std::vector<double> vtune_times;
    for (std::string kind; in >> kind;) {
        double time;
        in >> time;
        if (kind == "ref") {
            ref_times.push_back(time);
        } else if (kind == "fdiv") {
            int modulus;
            in >> modulus;
            fdiv_times.push_back(time);
            moduli.push_back(modulus);
        } else {
            double vtune;
            in >> vtune;
            vtune_times.push_back(time);
        }
    }
    check(vtune_times.size() >= 300001 && vtune_times.size() <= 300002 && vtune_times.front() == 1e-6
              && vtune_times.back() == 4e-6,
          "vtune every 10 ps from t0 to stop (" + std::to_string(vtune_times.size()) + " rows)");
    check(ref_times.size() == 450, "every reference edge before stop listed (" + std::to_string(ref_times.size())
                                       + ")");
    check(fdiv_times.size() >= 448 && fdiv_times.size() <= 452, "fdiv edges listed ("
                                                                  + std::to_string(fdiv_times.size()) + ")");

    // The cycle from t0 uses the MASH's output mmd_latency edges before edge K
    MashInputs inputs;
    inputs.nint = 13;
    inputs.frac = frac_of(27.9);
    inputs.seed = 0x2a5f3c;
    auto sequence = mash_sequence(inputs, mash_cycles + 600);
    std::size_t first = mash_cycles - 1 - p.mmd_latency;
    bool same = !moduli.empty();
    for (std::size_t i = 0; i < moduli.size() && same; ++i)
        same = moduli[i] == sequence[first + i];
    check(same, "moduli follow the MASH from mash_cycles and the latency");

    check(std::fabs(fdiv_times[140] - fdiv_times[40] - 100 / p.ref_hz) < 2e-9, "fdiv keeps the reference's rate");

    // A state file without band must fail
    std::string broken = edit_lines(agreement_state(p, mash_cycles, 0), [](const std::string& line) {
        return line.rfind("band", 0) == 0 ? std::string() : line;
    });
    write_text("broken.state", broken);
    Run failed = run_tool(c.tool + " --params " + c.cases + "/typical.params --agreement broken.state"
                          + " --agreement-out broken.out");
    check(failed.status != 0 && failed.err.find("band") != std::string::npos, "missing key named: " + failed.err);

    // The run's own frequency at its lock point moves the band's curve by the difference
    write_text("offset.state", agreement_state(p, mash_cycles, 0, -2.5e6));
    Run offset = run_tool(c.tool + " --params " + c.cases + "/typical.params --agreement offset.state"
                          + " --agreement-out offset.out");
    check(offset.status == 0, "runs with an offset (status " + std::to_string(offset.status) + ")" + offset.err);
    double moved = figure(offset.out, "agreement_osc_offset_hz");
    check(std::fabs(moved + 2.5e6) < 1e3, "curve moved by " + std::to_string(moved) + " Hz, expected -2.5 MHz");

    // The run without the step is the stepped run's twin up to the step's first edge
    write_text("unstepped.state", agreement_state(p, mash_cycles, 0));
    Run unstepped = run_tool(c.tool + " --params " + c.cases + "/typical.params --agreement unstepped.state"
                             + " --agreement-out unstepped.out");
    check(unstepped.status == 0, "runs without the step (status " + std::to_string(unstepped.status) + ")");
    auto rows_of = [](const std::string& path) {
        std::map<std::string, std::vector<std::string>> rows;
        std::istringstream lines(slurp(path));
        for (std::string line; std::getline(lines, line);)
            rows[line.substr(0, line.find(' '))].push_back(line);
        return rows;
    };
    auto stepped_rows = rows_of("agreement.out");
    auto unstepped_rows = rows_of("unstepped.out");
    double step_time = 1e-6 + 150 / p.ref_hz;
    bool alike = true;
    bool apart = false;
    for (const char* kind : {"ref", "fdiv"}) {
        const auto& a = stepped_rows[kind];
        const auto& b = unstepped_rows[kind];
        for (std::size_t i = 0; i < std::min(a.size(), b.size()); ++i) {
            double time = std::stod(b[i].substr(b[i].find(' ') + 1));
            if (time < step_time)
                alike = alike && a[i] == b[i];
            else
                apart = apart || a[i] != b[i];
        }
    }
    check(alike, "the two runs agree row for row before the step");
    check(apart, "the two runs part after the step");
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc < 4) {
        std::fprintf(stderr, "usage: model_test CASE CASES_DIR NAHIR_MODEL\n");
        return 2;
    }
    Context context{argv[2], argv[3]};
    std::map<std::string, std::function<void(const Context&)>> cases = {
        {"params_typical", params_typical},
        {"params_missing_file", params_missing_file},
        {"params_missing_key", params_missing_key},
        {"params_garbled_line", params_garbled_line},
        {"params_unknown_key", params_unknown_key},
        {"params_not_finite", params_not_finite},
        {"params_pump_sign_swapped", params_pump_sign_swapped},
        {"params_charge_sign_swapped", params_charge_sign_swapped},
        {"params_table_unsorted", params_table_unsorted},
        {"params_vtune_lag", params_vtune_lag},
        {"params_vtune_lag_refused", params_vtune_lag_refused},
        {"params_vtune_load", params_vtune_load},
        {"params_settled_ratio", params_settled_ratio},
        {"filter_charge_conserved", filter_charge_conserved},
        {"filter_against_integration", filter_against_integration},
        {"filter_lag_against_integration", filter_lag_against_integration},
        {"filter_load_against_integration", filter_load_against_integration},
        {"linear_second_order_closed_form", linear_second_order_closed_form},
        {"linear_load_branch", linear_load_branch},
        {"linear_bandwidth_peaking_closed_form", linear_bandwidth_peaking_closed_form},
        {"linear_lag_closed_form", linear_lag_closed_form},
        {"transient_phase_step", transient_phase_step},
        {"transient_phase_step_lag", transient_phase_step_lag},
        {"noise_flat_integral", noise_flat_integral},
        {"noise_slope_integral", noise_slope_integral},
        {"spur_known_tone", spur_known_tone},
        {"noise_asymmetric_pump_folding", noise_asymmetric_pump_folding},
        {"noise_symmetric_pump_no_folding", noise_symmetric_pump_no_folding},
        {"noise_mash_closed_form", noise_mash_closed_form},
        {"noise_pump_duty_scaling", noise_pump_duty_scaling},
        {"noise_every_source_in_total", noise_every_source_in_total},
        {"mash_sequence_mean", mash_sequence_mean},
        {"preset_lock_integer", preset_lock_integer},
        {"preset_lock_fractional", preset_lock_fractional},
        {"preset_static_error_balance", preset_static_error_balance},
        {"preset_pump_needs_bias", preset_pump_needs_bias},
        {"preset_window_flags", preset_window_flags},
        {"sequenced_bias_before_release", sequenced_bias_before_release},
        {"sequenced_spi_and_lock", sequenced_spi_and_lock},
        {"tool_missing_params", tool_missing_params},
        {"tool_garbled_params", tool_garbled_params},
        {"tool_agreement", tool_agreement},
        {"tool_far_end", tool_far_end},
    };
    auto found = cases.find(argv[1]);
    if (found == cases.end()) {
        std::fprintf(stderr, "unknown case %s\n", argv[1]);
        return 2;
    }
    std::printf("case %s\n", argv[1]);
    try {
        found->second(context);
    } catch (const std::exception& error) {
        check(false, std::string("exception: ") + error.what());
    }
    std::printf("%s\n", failures ? "FAILED" : "passed");
    return failures ? 1 : 0;
}
