// Measurement tests
#include "edges.hpp"
#include "synth.hpp"
#include "waveform.hpp"

#include <sys/wait.h>

#include <algorithm>
#include <cmath>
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

const double ref_period = 1 / 150e6;
const std::uint32_t frac_13_95 = 996147;

struct Context {
    std::string tool;
    std::string work;
    std::string cases;
    std::string ngspice;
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

std::string exact(double value)
{
    char buffer[40];
    std::snprintf(buffer, sizeof buffer, "%.17g", value);
    return buffer;
}

std::string quote(const std::string& word)
{
    std::string result = "'";
    for (char c : word)
        result += (c == '\'') ? std::string("'\\''") : std::string(1, c);
    return result + "'";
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

// Tool runs

struct Run {
    int status = -1;
    std::string out;
    std::string err;
    std::map<std::string, double> figures;
    bool well_formed = true;
};

Run run_tool(const Context& context, const std::string& label, const std::vector<std::string>& args)
{
    std::string out_path = context.work + "/" + label + ".out";
    std::string err_path = context.work + "/" + label + ".err";
    std::string command = quote(context.tool);
    for (const std::string& arg : args)
        command += " " + quote(arg);
    std::printf("  run: %s\n", command.c_str());
    std::fflush(stdout);

    // run with stdout and stderr kept apart
    int raw = std::system((command + " >" + quote(out_path) + " 2>" + quote(err_path)).c_str());
    Run run;
    run.status = (raw != -1 && WIFEXITED(raw)) ? WEXITSTATUS(raw) : -1;
    run.out = slurp(out_path);
    run.err = slurp(err_path);

    // read the figures strictly
    const std::regex figure("([A-Za-z0-9_]+) = (\\S+)");
    std::istringstream lines(run.out);
    std::string line;
    while (std::getline(lines, line)) {
        std::smatch match;
        char* end = nullptr;
        double value = 0;
        if (std::regex_match(line, match, figure)) {
            std::string number = match[2];
            value = std::strtod(number.c_str(), &end);
            if (*end == '\0' && std::isfinite(value)) {
                run.figures[match[1]] = value;
                continue;
            }
        }
        run.well_formed = false;
    }

    std::printf("  exit %d\n", run.status);
    std::istringstream messages(run.err);
    while (std::getline(messages, line))
        std::printf("    | %s\n", line.c_str());
    std::istringstream results(run.out);
    while (std::getline(results, line))
        std::printf("    > %s\n", line.c_str());
    return run;
}

void expect_success(const Run& run)
{
    check(run.status == 0, "exit status 0");
    check(run.well_formed, "every stdout line is a figure");
}

void expect_figure(const Run& run, const std::string& name, double expected, double tolerance)
{
    auto found = run.figures.find(name);
    if (found == run.figures.end()) {
        check(false, name + " printed");
        return;
    }
    check(std::fabs(found->second - expected) <= tolerance,
          name + " = " + text(found->second) + ", expected " + text(expected) + " +- " + text(tolerance));
}

void expect_above(const Run& run, const std::string& name, double floor)
{
    auto found = run.figures.find(name);
    if (found == run.figures.end()) {
        check(false, name + " printed");
        return;
    }
    check(found->second > floor, name + " = " + text(found->second) + ", expected above " + text(floor));
}

void expect_failure(const Run& run, const std::string& message, int status = 1)
{
    check(run.status == status, "exit status " + std::to_string(status));
    check(run.out.empty(), "nothing on stdout");
    check(run.err.find(message) != std::string::npos, "stderr says '" + message + "'");
}

// Phase waveforms

struct Bump {
    int start;
    int length;
    double value;
};

struct PhaseCase {
    bool fractional = true;
    int nint = 13;
    std::uint32_t frac = frac_13_95;
    int latency = 1;
    int cycles = 600;
    double offset = 40e-12;
    double initial = 120e-12;
    double tau = 40;
    double remaining = 0;
    std::vector<Bump> bumps = {{470, 20, 6e-12}, {540, 20, -3e-12}};
    int sequence_start = 300;
};

struct PhaseData {
    std::string path;
    std::string sequence_path;
    double origin_offset = 0;
    double ratio = 0;
    int first_pair = 0;
    std::vector<double> error;
    std::vector<double> ref_edges;
    double end_time = 0;
};

struct PhaseExpected {
    double settled = 0;
    double e_start = 0;
    double e_end = 0;
    double moved = 0;
};

PhaseData make_phase(const Context& context, const std::string& name, const PhaseCase& spec)
{
    PhaseData data;
    data.path = context.work + "/" + name + ".txt";
    data.ratio = spec.fractional ? spec.nint + spec.frac / 1048576.0 : spec.nint;
    double input_period = ref_period / data.ratio;
    int edges = spec.cycles + 2;
    std::vector<int> moduli(edges + spec.latency + 2, spec.nint);
    data.first_pair = std::max(spec.latency, 1);
    std::vector<double> accumulated(edges, 0);

    // take the run from the middle of a sequence that starts at the modulator's reset
    if (spec.fractional) {
        const int sequence_length = 4096;
        std::vector<int> sequence = synth::mash111(spec.nint, spec.frac, sequence_length);
        std::copy(sequence.begin() + spec.sequence_start, sequence.begin() + spec.sequence_start + moduli.size(),
                  moduli.begin());
        data.sequence_path = context.work + "/" + name + ".sequence.txt";
        std::string lines;
        for (int modulus : sequence)
            lines += std::to_string(modulus) + "\n";
        write_text(data.sequence_path, lines);

        // refer the accumulated error to the sequence's mean over its second half
        std::vector<double> running(sequence_length + 1, 0);
        for (int j = 0; j < sequence_length; ++j)
            running[j + 1] = running[j] + (sequence[j] - data.ratio);
        double sum = 0;
        int half = (sequence_length + 1) / 2;
        for (int j = half; j <= sequence_length; ++j)
            sum += running[j];
        double mean = sum / (sequence_length + 1 - half);
        accumulated[data.first_pair] = running[spec.sequence_start + data.first_pair] - mean;

        // A frame whose origin is the first pair would read every e off by this much.
        data.origin_offset = input_period * accumulated[data.first_pair];
    }
    for (int j = data.first_pair; j + 1 < edges; ++j)
        accumulated[j + 1] = accumulated[j] + (moduli[j] - data.ratio);
    for (int j = data.first_pair - 1; j >= 0; --j)
        accumulated[j] = accumulated[j + 1] - (moduli[j] - data.ratio);

    // shape the phase error
    for (int k = 0; k < edges; ++k) {
        int settled_k = std::min(k, spec.cycles - 1);
        double value = spec.offset
                       + spec.initial * (spec.remaining + (1 - spec.remaining) * std::exp(-settled_k / spec.tau));
        for (const Bump& bump : spec.bumps)
            if (settled_k >= bump.start && settled_k < bump.start + bump.length)
                value += bump.value;
        data.error.push_back(value);
    }

    // place the edges
    std::vector<double> div_edges;
    std::vector<double> changes;
    std::vector<int> values;
    for (int k = 0; k < edges; ++k) {
        double ref_time = 3e-9 + k * ref_period;
        if (k < spec.cycles)
            data.ref_edges.push_back(ref_time);
        div_edges.push_back(ref_time + input_period * accumulated[k] + data.error[k]);
        changes.push_back(div_edges.back() + 0.3e-9);
        values.push_back(moduli[k + spec.latency]);
    }
    data.end_time = div_edges.back() + 3e-9;

    // write the file
    synth::Pwl ref = synth::clock(data.ref_edges, ref_period / 2);
    synth::Pwl div = synth::clock(div_edges, 2e-9);
    int initial = moduli[std::max(spec.latency - 1, 0)];
    std::vector<synth::Pwl> bits;
    for (int position = 4; position >= 0; --position)
        bits.push_back(synth::bit(changes, values, initial, position));
    std::vector<double> times = synth::breakpoints(ref);
    for (const synth::Pwl* wave : {&div, &bits[0], &bits[1], &bits[2], &bits[3], &bits[4]}) {
        std::vector<double> more = synth::breakpoints(*wave);
        times.insert(times.end(), more.begin(), more.end());
    }
    times.push_back(data.end_time);
    std::vector<synth::Column> columns = {{"v(ref)", [ref](double t) { return ref.at(t); }},
                                          {"v(fdiv)", [div](double t) { return div.at(t); }}};
    for (int i = 0; i < 5; ++i) {
        synth::Pwl wave = bits[i];
        columns.push_back({"v(m" + std::to_string(4 - i) + ")", [wave](double t) { return wave.at(t); }});
    }
    synth::write_wrdata(data.path, columns, times);
    std::printf("  wrote %s (%d reference cycles, ratio %s, latency %d)\n", data.path.c_str(), spec.cycles,
                text(data.ratio).c_str(), spec.latency);
    return data;
}

// Work the definition through on the planted error, apart from the tool.
PhaseExpected expected_phase(const PhaseData& data, double applied, double sign = 1)
{
    const int average = 8;
    std::vector<double> smooth;
    std::vector<double> times;
    for (int k = data.first_pair + average - 1; k < static_cast<int>(data.ref_edges.size()); ++k) {
        double sum = 0;
        for (int i = k - average + 1; i <= k; ++i)
            sum += sign * data.error[i];
        smooth.push_back(sum / average);
        times.push_back(data.ref_edges[k]);
    }
    double window_start = data.end_time - 1e-6;
    double sum = 0;
    int count = 0;
    for (std::size_t i = 0; i < smooth.size(); ++i)
        if (times[i] >= window_start) {
            sum += smooth[i];
            ++count;
        }

    PhaseExpected expected;
    expected.e_start = smooth.front();
    expected.e_end = sum / count;
    for (std::size_t i = 0; i < smooth.size(); ++i)
        if (times[i] >= window_start)
            expected.settled = std::max(expected.settled, std::fabs(smooth[i] - expected.e_end));
    expected.moved = expected.e_start - expected.e_end;
    if (expected.moved * (applied > 0 ? 1 : -1) < 0.75 * std::fabs(applied))
        expected.settled = std::fabs(applied);
    return expected;
}

std::vector<std::string> phase_args(const PhaseData& data, int latency, double applied_ps)
{
    std::vector<std::string> args = {"phase", "--tref", exact(ref_period), "--ratio", exact(data.ratio),
                                      "--latency", std::to_string(latency), "--initial-error", text(applied_ps)};
    if (!data.sequence_path.empty())
        args.insert(args.end(), {"--sequence", data.sequence_path});
    args.push_back(data.path);
    return args;
}

void expect_phase(const Run& run, const PhaseExpected& expected)
{
    expect_success(run);
    expect_figure(run, "settled_error_ps", expected.settled * 1e12, 0.05);
    expect_figure(run, "e_start_ps", expected.e_start * 1e12, 0.05);
    expect_figure(run, "e_end_ps", expected.e_end * 1e12, 0.05);
    expect_figure(run, "moved_ps", expected.moved * 1e12, 0.05);
}

// Count waveforms

struct CountCase {
    int latency = 1;
    int cycles = 40;
    int planted = -1;
    int planted_change = 0;
};

struct CountData {
    std::string path;
    std::vector<int> moduli;
};

CountData make_count(const Context& context, const std::string& name, const CountCase& spec)
{
    CountData data;
    data.path = context.work + "/" + name + ".txt";
    double ratio = 13 + frac_13_95 / 1048576.0;
    double input_period = ref_period / ratio;
    double input_start = 0.21e-9;
    double delay = 0.37 * input_period + 0.1e-9;
    data.moduli = synth::mash111(13, frac_13_95, spec.cycles + spec.latency + 2);

    // place the fdiv edges after the counted input edges
    std::vector<double> div_edges;
    std::vector<double> changes;
    std::vector<int> values;
    long position = 5;
    for (int c = 0; c <= spec.cycles; ++c) {
        div_edges.push_back(input_start + position * input_period + delay);
        changes.push_back(div_edges.back() + 0.3e-9);
        values.push_back(data.moduli[c + spec.latency]);
        position += data.moduli[c] + (c == spec.planted ? spec.planted_change : 0);
    }
    double end_time = div_edges.back() + 4 * input_period;

    // write the input as a sampled differential sine
    synth::Pwl div = synth::clock(div_edges, 2e-9);
    int initial = data.moduli[std::max(spec.latency - 1, 0)];
    std::vector<synth::Pwl> bits;
    for (int position_bit = 4; position_bit >= 0; --position_bit)
        bits.push_back(synth::bit(changes, values, initial, position_bit));
    std::vector<double> times;
    for (double t = 0; t < end_time; t += input_period / 16)
        times.push_back(t);
    for (const synth::Pwl* wave : {&div, &bits[0], &bits[1], &bits[2], &bits[3], &bits[4]}) {
        std::vector<double> more = synth::breakpoints(*wave);
        times.insert(times.end(), more.begin(), more.end());
    }
    times.push_back(end_time);
    const double pi = std::acos(-1.0);
    auto sine = [=](double t) { return 0.25 * std::sin(2 * pi * (t - input_start) / input_period); };
    std::vector<synth::Column> columns = {{"v(inp)", [sine](double t) { return 0.9 + sine(t); }},
                                          {"v(inn)", [sine](double t) { return 0.9 - sine(t); }},
                                          {"v(fdiv)", [div](double t) { return div.at(t); }}};
    for (int i = 0; i < 5; ++i) {
        synth::Pwl wave = bits[i];
        columns.push_back({"v(m" + std::to_string(4 - i) + ")", [wave](double t) { return wave.at(t); }});
    }
    synth::write_wrdata(data.path, columns, times);
    std::printf("  wrote %s (%d fdiv cycles, latency %d", data.path.c_str(), spec.cycles, spec.latency);
    if (spec.planted >= 0)
        std::printf(", cycle %d changed by %+d", spec.planted, spec.planted_change);
    std::printf(")\n");
    return data;
}

std::vector<std::string> count_args(const CountData& data, const std::string& input, int latency, int min_cycles)
{
    return {"count", "--input", input, "--latency", std::to_string(latency), "--skip", "2", "--min-cycles",
            std::to_string(min_cycles), data.path};
}

// Sign waveforms

std::string make_sign(const Context& context, const std::string& name, double up_width, double dn_width,
                      double vtune_change, bool up_silent = false)
{
    std::string path = context.work + "/" + name + ".txt";
    std::vector<double> up_rises;
    std::vector<double> dn_rises;
    double reset = 2e-9 + std::max(up_width, dn_width);
    for (int k = 0; k < 10; ++k) {
        double end = k * ref_period + reset;
        up_rises.push_back(end - up_width);
        dn_rises.push_back(end - dn_width);
    }
    synth::Pwl up = up_silent ? synth::clock({}, 0) : synth::clock(up_rises, up_width, 1.2, 20e-12);
    synth::Pwl dn = synth::clock(dn_rises, dn_width, 1.2, 20e-12);
    double end_time = 10 * ref_period;

    std::vector<double> times;
    for (double t = 0; t < end_time; t += 0.1e-9)
        times.push_back(t);
    for (const synth::Pwl* wave : {&up, &dn}) {
        std::vector<double> more = synth::breakpoints(*wave);
        times.insert(times.end(), more.begin(), more.end());
    }
    times.push_back(end_time);

    // ramp vtune with a fading ripple
    auto vtune = [=](double t) {
        double progress = std::min(t / end_time, 1.0);
        return 0.6 + vtune_change * progress + 0.5e-3 * std::sin(2 * 3.14159265 * t / ref_period) * (1 - progress);
    };
    synth::write_wrdata(path,
                        {{"v(up)", [up](double t) { return up.at(t); }},
                         {"v(dn)", [dn](double t) { return dn.at(t); }},
                         {"v(vtune)", vtune}},
                        times);
    std::printf("  wrote %s (up %s ps, dn %s ps, vtune %+g mV)\n", path.c_str(), text(up_width * 1e12).c_str(),
                text(dn_width * 1e12).c_str(), vtune_change * 1e3);
    return path;
}

std::vector<std::string> sign_args(const std::string& path, int applied, const std::string& up = "up",
                                   const std::string& dn = "dn")
{
    return {"sign", "--up", up, "--dn", dn, "--applied-sign", std::to_string(applied), path};
}

// Power waveforms

std::string make_power(const Context& context, const std::string& name)
{
    std::string path = context.work + "/" + name + ".txt";
    const double pi = std::acos(-1.0);
    std::vector<double> times;
    for (int i = 0; i <= 2000; ++i)
        times.push_back(i * 1e-9);
    auto vdd_current = [](double t) {
        if (t <= 1e-6)
            return -10e-3;
        if (t >= 1.001e-6)
            return -15e-3;
        return -10e-3 - 5e-3 * (t - 1e-6) / 1e-9;
    };
    auto ripple = [pi](double t) { return std::sin(2 * pi * t / 100e-9); };
    synth::write_wrdata(path,
                        {{"i(vvdd)", vdd_current},
                         {"v(vdd)", [](double) { return 1.2; }},
                         {"vvcc#branch", [ripple](double t) { return -(20e-3 + 4e-3 * ripple(t)); }},
                         {"v(vcc)", [ripple](double t) { return 2.5 + 0.05 * ripple(t); }}},
                        times);
    std::printf("  wrote %s (vdd 10 mA then 15 mA at 1 us, vcc 20 mA with in-phase ripple)\n", path.c_str());
    return path;
}

std::vector<std::string> power_args(const std::string& path)
{
    return {"power", "--supply", "vdd,i(vvdd),v(vdd)", "--supply", "vcc,vvcc#branch,v(vcc)", path};
}

// Small files for the reader

std::string small_file(const Context& context, const std::string& name, const std::string& content)
{
    std::string path = context.work + "/" + name + ".txt";
    write_text(path, content);
    std::printf("  wrote %s\n", path.c_str());
    return path;
}

const std::string good_rows = " 0.00000000e+00  0.00000000e+00  1.20000000e+00 \n"
                              " 1.00000000e-09  1.20000000e+00  1.20000000e+00 \n";
const std::string header = " time            v(a)            v(b)           \n";

// Every command must refuse the file in the same way.
void expect_all_commands_fail(const Context& context, const std::string& label, const std::string& path,
                              const std::string& message)
{
    std::vector<std::vector<std::string>> commands = {
        {"phase", "--tref", "6.6667e-9", "--ratio", "14", "--latency", "1", "--initial-error", "100", path},
        {"count", "--input", "a", "--latency", "1", "--min-cycles", "1", path},
        {"sign", "--applied-sign", "1", path},
        {"power", "--supply", "vdd,i(vvdd),v(vdd)", path}};
    for (const std::vector<std::string>& args : commands)
        expect_failure(run_tool(context, label + "_" + args[0], args), message);
}

// Step waveforms for align and agreement

struct StepCase {
    double t0 = 40e-9;
    double ref_offset = 3e-9;
    double f_before = 4.2e9;
    double f_after = 4.21e9;
    double v0 = 0.6;
    double proportional = 12e-3;
    double slope = 20e3;
    int modulus = 14;
    int cycles = 16;
    bool aligned = true;
    double ripple = 0;
    double sample = 0.1e-9;

    // the reference's move from the stepped edge on, and drifts from t0 that a pair shares
    double ref_step = 0;
    double drift = 0;
    double f_drift = 0;
};

// the same run without the step
StepCase base_of(StepCase spec)
{
    spec.proportional = 0;
    spec.slope = 0;
    spec.f_after = spec.f_before;
    spec.ref_step = 0;
    return spec;
}

struct StepData {
    std::string path;
    std::vector<double> ref_edges;
    std::vector<double> div_edges;
    double step_time = 0;
};

const int step_edge = 2;

StepData make_step(const Context& context, const std::string& name, const StepCase& spec)
{
    StepData data;
    data.path = context.work + "/" + name + ".txt";

    // fdiv from 10 ns, at the lower frequency until the step's reference edge
    double t = 10e-9;
    for (int i = 0; i < spec.cycles; ++i) {
        data.div_edges.push_back(t);
        double drifted = spec.f_drift * std::max(t - spec.t0, 0.0);
        if (data.div_edges.size() == 5)
            t = spec.t0;
        else
            t += 2.0 * spec.modulus / (drifted + (t < spec.t0 + spec.ref_offset + step_edge * ref_period
                                                      ? spec.f_before
                                                      : spec.f_after));
    }
    for (int k = 1; k <= 9; ++k)
        data.ref_edges.push_back(spec.t0 + spec.ref_offset + k * ref_period);
    data.step_time = data.ref_edges[step_edge - 1];
    for (int k = step_edge - 1; k < 9; ++k)
        data.ref_edges[k] += spec.ref_step;
    double end_time = data.div_edges.back() + 1e-9;

    synth::Pwl div = synth::clock(data.div_edges, 2e-9, 1.2, 20e-12);
    std::vector<double> ref_rises = data.ref_edges;
    ref_rises.insert(ref_rises.begin(), {12e-9, 20e-9});
    synth::Pwl ref = synth::clock(ref_rises, 3e-9, 1.2, 20e-12);
    synth::Pwl flag = spec.aligned ? synth::clock({spec.t0 + 0.2e-9}, 1e-6, 1.2, 20e-12) : synth::clock({}, 0);
    std::vector<synth::Pwl> bits;
    for (int b = 4; b >= 0; --b)
        bits.push_back(synth::bit({}, {}, spec.modulus, b, 1.2, 20e-12));

    std::vector<double> times;
    for (double at = 0; at < end_time; at += spec.sample)
        times.push_back(at);
    for (const synth::Pwl* wave : {&div, &ref, &flag}) {
        std::vector<double> more = synth::breakpoints(*wave);
        times.insert(times.end(), more.begin(), more.end());
    }
    for (double edge : data.ref_edges)
        times.push_back(edge);
    for (double edge : data.ref_edges)
        times.push_back(edge - spec.ref_step);
    times.push_back(data.step_time + 0.05e-9);
    times.push_back(end_time);

    // hold vtune, then step it and ramp it from just after the step's edge
    double step_time = data.step_time;
    // the oscillator's ripple at twice 4.2 GHz, at its peak at the alignment
    auto vtune = [spec, step_time](double at) {
        double ripple = spec.ripple * std::cos(2 * M_PI * 8.4e9 * (at - spec.t0));
        double drifted = spec.drift * std::max(at - spec.t0, 0.0);
        if (at <= step_time + 0.05e-9)
            return spec.v0 + drifted + ripple;
        return spec.v0 + drifted + spec.proportional + spec.slope * (at - step_time) + ripple;
    };
    std::vector<synth::Column> columns = {{"v(ref)", [ref](double at) { return ref.at(at); }},
                                          {"v(fdiv)", [div](double at) { return div.at(at); }},
                                          {"v(vtune)", vtune},
                                          {"v(vcp)", [](double) { return 0.61; }},
                                          {"v(c1top)", [](double) { return 0.59; }},
                                          {"v(aligned)", [flag](double at) { return flag.at(at); }}};
    const char* names[] = {"v(m4)", "v(m3)", "v(m2)", "v(m1)", "v(m0)"};
    for (int b = 0; b < 5; ++b) {
        synth::Pwl wave = bits[b];
        columns.push_back({names[b], [wave](double at) { return wave.at(at); }});
    }
    synth::write_wrdata(data.path, columns, times);
    std::printf("  wrote %s (step %g mV then %g V/s, %g Hz to %g Hz)\n", data.path.c_str(), spec.proportional * 1e3,
                spec.slope, spec.f_before, spec.f_after);
    return data;
}

// the model's response, as the transistor run's with each figure scaled, with vtune every 10 ps
// and at the reference edges of the run without the step
std::string make_model_response(const Context& context, const std::string& name, const StepData& data,
                                const StepCase& spec, double proportional_scale, double slope_scale,
                                double frequency_scale)
{
    std::string path = context.work + "/" + name + "_model.txt";
    std::ofstream out(path);
    double step_time = data.step_time;
    for (double edge : data.ref_edges)
        out << "ref " << exact(edge) << "\n";
    double f_after = spec.f_before + (spec.f_after - spec.f_before) * frequency_scale;
    double t = spec.t0;
    while (t < data.div_edges.back()) {
        t += 2.0 * spec.modulus / (spec.f_drift * (t - spec.t0) + (t < step_time ? spec.f_before : f_after));
        out << "fdiv " << exact(t) << " " << spec.modulus << "\n";
    }
    std::vector<double> times;
    for (double at = spec.t0; at < data.div_edges.back(); at += 10e-12)
        times.push_back(at);
    for (std::size_t k = 0; k < data.ref_edges.size(); ++k)
        times.push_back(data.ref_edges[k] - ((static_cast<int>(k) >= step_edge - 1) ? spec.ref_step : 0.0));
    times.push_back(step_time + 0.05e-9);
    times.push_back(data.div_edges.back());
    std::sort(times.begin(), times.end());
    times.erase(std::unique(times.begin(), times.end()), times.end());
    for (double at : times) {
        double v = spec.v0 + spec.drift * (at - spec.t0);
        if (at > step_time + 0.05e-9)
            v += spec.proportional * proportional_scale + spec.slope * slope_scale * (at - step_time);
        out << "vtune " << exact(at) << " " << exact(v) << "\n";
    }
    std::printf("  wrote %s (model at %g, %g and %g of the run)\n", path.c_str(), proportional_scale, slope_scale,
                frequency_scale);
    return path;
}

// A stepped run, the same run without the step, and the model's two responses
struct StepPair {
    StepData stepped;
    StepData base;
    std::string model;
    std::string model_base;
};

StepPair make_pair(const Context& context, const std::string& name, StepCase spec, double proportional_scale,
                   double slope_scale, double frequency_scale)
{
    if (spec.ref_step == 0)
        spec.ref_step = 100e-12;
    StepPair pair;
    pair.stepped = make_step(context, name, spec);
    pair.base = make_step(context, name + "_base", base_of(spec));
    pair.model = make_model_response(context, name, pair.stepped, spec, proportional_scale, slope_scale,
                                     frequency_scale);
    pair.model_base = make_model_response(context, name + "_base", pair.base, base_of(spec), 1, 1, 1);
    return pair;
}

std::vector<std::string> agreement_args(const std::string& path, const std::string& base, const std::string& model,
                                        const std::string& model_base)
{
    return {"agreement", "--latency", "1", "--step-edge", std::to_string(step_edge), "--base", base,
            "--model", model, "--model-base", model_base, path};
}

std::vector<std::string> agreement_args(const StepPair& pair)
{
    return agreement_args(pair.stepped.path, pair.base.path, pair.model, pair.model_base);
}

std::string constant_sequence(const Context& context, const std::string& name, int modulus, int changed_at = -1)
{
    std::string content;
    for (std::size_t i = 0; i < 4096; ++i)
        content += std::to_string(static_cast<int>(i) == changed_at ? modulus + 1 : modulus) + "\n";
    return small_file(context, name + "_sequence", content);
}

std::vector<std::string> align_args(const std::string& path, const std::string& sequence, int stepped = step_edge)
{
    return {"align", "--sequence", sequence, "--latency", "1", "--step-edge", std::to_string(stepped), path};
}

// Cases

using Case = std::function<void(const Context&)>;

std::map<std::string, Case> cases()
{
    std::map<std::string, Case> all;

    all["align_known_state"] = [](const Context& context) {
        StepCase spec;
        StepData data = make_step(context, "align_known_state", spec);
        Run run = run_tool(context, "align_known_state",
                           align_args(data.path, constant_sequence(context, "align_known_state", 14)));
        check(run.status == 0, "exit status 0");
        std::map<std::string, double> state;
        int ref_lines = 0;
        std::istringstream lines(run.out);
        std::string key;
        double value = 0;
        while (lines >> key >> value) {
            if (key == "ref_edge") {
                check(std::fabs(value - data.ref_edges[ref_lines]) < 1e-12, "ref_edge " + std::to_string(ref_lines + 1));
                ++ref_lines;
            } else {
                state[key] = value;
            }
        }
        check(ref_lines == 9, "nine reference edges after t0, got " + std::to_string(ref_lines));
        check(std::fabs(state["t0"] - spec.t0) < 1e-12, "t0 = " + text(state["t0"]));
        check(std::fabs(state["v_c1"] - 0.59) < 1e-6 && std::fabs(state["v_vcp"] - 0.61) < 1e-6
                  && std::fabs(state["v_vtune"] - 0.6) < 1e-6,
              "filter nodes at t0");
        check(state["mash_cycles"] == 5, "mash_cycles = " + text(state["mash_cycles"]) + ", expected 5");

        // fdiv runs at f_before until the stepped reference edge and at f_after from there
        check(std::fabs(state["osc_hz"] / spec.f_before - 1) < 1e-7,
              "osc_hz = " + text(state["osc_hz"]) + ", expected " + text(spec.f_before));
        check(std::fabs(state["osc_vtune"] - spec.v0) < 1e-6, "osc_vtune = " + text(state["osc_vtune"]));
    };

    // A single sample of vtune at the alignment would read the ripple's 7 mV peak
    all["align_vtune_ripple"] = [](const Context& context) {
        StepCase spec;
        spec.ripple = 7e-3;
        spec.sample = 5e-12;
        StepData data = make_step(context, "align_vtune_ripple", spec);
        Run run = run_tool(context, "align_vtune_ripple",
                           align_args(data.path, constant_sequence(context, "align_vtune_ripple", 14)));
        check(run.status == 0, "exit status 0");
        std::map<std::string, double> state;
        std::istringstream lines(run.out);
        std::string key;
        double value = 0;
        while (lines >> key >> value)
            state[key] = value;
        check(std::fabs(state["v_vtune"] - spec.v0) < 0.3e-3, "v_vtune = " + text(state["v_vtune"]) + ", expected 0.6");
        check(std::fabs(state["osc_vtune"] - spec.v0) < 0.3e-3,
              "osc_vtune = " + text(state["osc_vtune"]) + ", expected 0.6");
    };

    all["align_step_edge_outside"] = [](const Context& context) {
        StepData data = make_step(context, "align_step_edge_outside", StepCase());
        std::string sequence = constant_sequence(context, "align_step_edge_outside", 14);
        expect_failure(run_tool(context, "align_step_edge_late", align_args(data.path, sequence, 12)),
                       "is not among the reference edges");
        expect_failure(run_tool(context, "align_step_edge_first", align_args(data.path, sequence, 1)),
                       "is not among the reference edges");
    };

    // A differential swing at 4.18 GHz that moves to 4.19 GHz at 20 ns, sampled every 4 ps. Each
    // 5 ns window must give its own frequency, and a window that holds the change lies between.
    all["frequency_known"] = [](const Context& context) {
        auto phase = [](double at) {
            return at < 20e-9 ? 4.18e9 * at : 4.18e9 * 20e-9 + 4.19e9 * (at - 20e-9);
        };
        std::vector<double> times;
        for (int i = 0; i <= 10000; ++i)
            times.push_back(i * 4e-12);
        std::string path = context.work + "/frequency_known.txt";
        synth::write_wrdata(path,
                            {{"v(tankp)", [phase](double at) { return 2.5 + 0.5 * std::sin(2 * M_PI * phase(at)); }},
                             {"v(tankn)", [phase](double at) { return 2.5 - 0.5 * std::sin(2 * M_PI * phase(at)); }}},
                            times);
        Run run = run_tool(context, "frequency_known",
                           {"frequency", "--signal", "v(tankp),v(tankn)", "--window", "5e-9", path});
        check(run.status == 0, "exit status 0");
        std::vector<std::pair<double, double>> points;
        std::istringstream lines(run.out);
        std::string key;
        double at = 0;
        double hz = 0;
        while (lines >> key >> at >> hz)
            points.emplace_back(at, hz);
        check(points.size() == 8, "eight windows, got " + std::to_string(points.size()));
        if (points.size() == 8) {
            for (int k : {0, 1, 2})
                check(std::fabs(points[k].second - 4.18e9) < 2e3, "window " + std::to_string(k) + ": " + text(points[k].second));
            for (int k : {4, 5, 6, 7})
                check(std::fabs(points[k].second - 4.19e9) < 2e3, "window " + std::to_string(k) + ": " + text(points[k].second));
            check(std::fabs(points[0].first - 2.5e-9) < 0.2e-9, "first window's time " + text(points[0].first));
        }
    };

    all["frequency_bad_input"] = [](const Context& context) {
        std::vector<double> times;
        for (int i = 0; i <= 1000; ++i)
            times.push_back(i * 4e-12);
        std::string path = context.work + "/frequency_bad_input.txt";
        synth::write_wrdata(path, {{"v(tankp)", [](double at) { return std::sin(2 * M_PI * 4.2e9 * at); }}}, times);
        expect_failure(run_tool(context, "frequency_missing_signal", {"frequency", "--signal", "v(tankq)", path}),
                       "tankq");
        expect_failure(run_tool(context, "frequency_long_window",
                                {"frequency", "--signal", "v(tankp)", "--threshold", "0", "--window", "8e-9", path}),
                       "shorter than one window");
        expect_failure(run_tool(context, "frequency_flat",
                                {"frequency", "--signal", "v(tankp)", "--threshold", "1.5", "--window", "2e-9", path}),
                       "fewer than three crossings");
    };

    // Moduli 13 and 15 in turn about a ratio of 14 leave the accumulated error at -1 after every
    // odd cycle and 0 after every even one. Over the second half (entries 2048 to 4096 of the
    // running sum) 1024 of 2049 entries are -1. The swapped order gives the opposite sign.
    all["frame_known_mean"] = [](const Context& context) {
        std::string low_first;
        std::string high_first;
        for (int i = 0; i < 4096; ++i) {
            low_first += (i % 2 == 0) ? "13\n" : "15\n";
            high_first += (i % 2 == 0) ? "15\n" : "13\n";
        }
        double expected = -1024.0 / 2049.0;
        Run low = run_tool(context, "frame_low_first",
                           {"frame", "--sequence", small_file(context, "frame_low_first", low_first), "--ratio", "14"});
        expect_figure(low, "mean_error_cycles", expected, 1e-5);
        Run high = run_tool(context, "frame_high_first",
                            {"frame", "--sequence", small_file(context, "frame_high_first", high_first), "--ratio", "14"});
        expect_figure(high, "mean_error_cycles", -expected, 1e-5);
    };

    all["frame_bad_input"] = [](const Context& context) {
        expect_failure(run_tool(context, "frame_missing_file",
                                {"frame", "--sequence", context.work + "/frame_none.txt", "--ratio", "14"}),
                       "cannot read the modulus sequence");
        std::string garbled = constant_sequence(context, "frame_garbled", 14);
        write_text(garbled, "14\n14 x\n" + slurp(garbled));
        expect_failure(run_tool(context, "frame_garbled", {"frame", "--sequence", garbled, "--ratio", "14"}),
                       "is not a modulus");
        std::string good = constant_sequence(context, "frame_usage", 14);
        expect_failure(run_tool(context, "frame_no_ratio", {"frame", "--sequence", good}), "--ratio is required", 2);
        expect_failure(run_tool(context, "frame_with_file", {"frame", "--sequence", good, "--ratio", "14", good}),
                       "reads no waveform file", 2);
    };

    all["align_sequence_differs"] = [](const Context& context) {
        StepData data = make_step(context, "align_sequence_differs", StepCase());
        Run run = run_tool(context, "align_sequence_differs",
                           align_args(data.path, constant_sequence(context, "align_sequence_differs", 14, 2)));
        expect_failure(run, "differs from its own sequence");
    };

    all["align_never_aligned"] = [](const Context& context) {
        StepCase spec;
        spec.aligned = false;
        StepData data = make_step(context, "align_never_aligned", spec);
        Run run = run_tool(context, "align_never_aligned",
                           align_args(data.path, constant_sequence(context, "align_never_aligned", 14)));
        expect_failure(run, "never rises");
    };

    all["agreement_known"] = [](const Context& context) {
        StepCase spec;
        StepPair pair = make_pair(context, "agreement_known", spec, 1.10, 0.95, 1.02);
        Run run = run_tool(context, "agreement_known", agreement_args(pair));
        expect_success(run);
        // the run's vtune is taken as its mean over the nanosecond before each edge
        double proportional = (spec.proportional + (1.5 * ref_period - 0.5e-9) * spec.slope) * 1e3;
        expect_figure(run, "applied_step_ps", 100, 1e-3);
        expect_figure(run, "transistor_proportional_step_mv", proportional, 1e-4);
        expect_figure(run, "transistor_integral_slope_mv_us", spec.slope * 1e-3, 1e-4);
        expect_figure(run, "transistor_frequency_deviation_mhz", 10, 1e-3);
        double model_proportional = (spec.proportional * 1.10 + (1.5 * ref_period - 0.5e-9) * spec.slope * 0.95) * 1e3;
        expect_figure(run, "model_proportional_step_mv", model_proportional, 1e-4);
        expect_figure(run, "model_frequency_deviation_mhz", 10.2, 1e-3);
        double worst = (model_proportional - proportional) / proportional * 100;
        expect_figure(run, "integral_slope_difference_pct", 5, 0.01);
        expect_figure(run, "frequency_deviation_difference_pct", 2, 0.01);
        expect_figure(run, "agreement_pct", worst, 0.01);
    };

    all["agreement_worst_slope"] = [](const Context& context) {
        StepPair pair = make_pair(context, "agreement_worst_slope", StepCase(), 1.0, 1.3, 1.05);
        Run run = run_tool(context, "agreement_worst_slope", agreement_args(pair));
        expect_success(run);
        expect_figure(run, "agreement_pct", 30, 0.01);
    };

    all["agreement_worst_frequency"] = [](const Context& context) {
        StepPair pair = make_pair(context, "agreement_worst_frequency", StepCase(), 1.0, 1.02, 0.85);
        Run run = run_tool(context, "agreement_worst_frequency", agreement_args(pair));
        expect_success(run);
        expect_figure(run, "agreement_pct", 15, 0.01);
    };

    all["agreement_sign_swapped"] = [](const Context& context) {
        StepCase spec;
        StepPair pair = make_pair(context, "agreement_sign_swapped", spec, -1, -1, -1);
        Run run = run_tool(context, "agreement_sign_swapped", agreement_args(pair));
        expect_success(run);
        expect_figure(run, "agreement_pct", 200, 0.01);
    };

    all["agreement_model_missing"] = [](const Context& context) {
        StepPair pair = make_pair(context, "agreement_model_missing", StepCase(), 1, 1, 1);
        pair.model = context.work + "/no_such_model.txt";
        expect_failure(run_tool(context, "agreement_model_missing", agreement_args(pair)),
                       "cannot read the model's response");
    };

    all["agreement_model_garbled"] = [](const Context& context) {
        StepPair pair = make_pair(context, "agreement_model_garbled", StepCase(), 1, 1, 1);
        pair.model = small_file(context, "agreement_model_garbled_model", "ref 4.5e-8 0.6\nfdiv 4.6e-8 fourteen\n");
        expect_failure(run_tool(context, "agreement_model_garbled", agreement_args(pair)),
                       "is not 'ref TIME', 'fdiv TIME MODULUS' or 'vtune TIME VOLTS'");
    };

    // Both runs of the pair drift from the start as a run that relaxes after its start does:
    // vtune rises by 120 mV/us, against the step's -60 mV/us, and the oscillator falls by
    // 10 MHz/us, with 7 mV of ripple. The stepped run alone would give a slope of +60 mV/us.
    // Only the difference, read at the same instants in both runs, gives the step's own
    // response, here within 0.1 uV, 0.1 mV/us and 1 kHz.
    all["agreement_pair_known"] = [](const Context& context) {
        StepCase spec;
        spec.proportional = -5e-3;
        spec.slope = -60e3;
        spec.f_after = spec.f_before - 1e6;
        spec.drift = 120e3;
        spec.f_drift = -10e6 / 1e-6;
        spec.ripple = 7e-3;
        spec.sample = 5e-12;
        StepPair pair = make_pair(context, "agreement_pair_known", spec, 1.10, 0.90, 1.05);
        Run run = run_tool(context, "agreement_pair_known", agreement_args(pair));
        expect_success(run);
        double proportional = (spec.proportional + (1.5 * ref_period - 0.5e-9) * spec.slope) * 1e3;
        double model_proportional = (spec.proportional * 1.10 + (1.5 * ref_period - 0.5e-9) * spec.slope * 0.90) * 1e3;
        expect_figure(run, "applied_step_ps", 100, 1e-3);
        expect_figure(run, "transistor_proportional_step_mv", proportional, 1e-4);
        expect_figure(run, "transistor_integral_slope_mv_us", -60, 0.1);
        expect_figure(run, "transistor_frequency_deviation_mhz", -1, 1e-3);
        expect_figure(run, "model_proportional_step_mv", model_proportional, 1e-4);
        expect_figure(run, "model_integral_slope_mv_us", -54, 0.1);
        expect_figure(run, "model_frequency_deviation_mhz", -1.05, 1e-3);
        expect_figure(run, "proportional_step_difference_pct",
                      (model_proportional - proportional) / proportional * 100, 0.01);
        expect_figure(run, "integral_slope_difference_pct", 10, 0.01);
        expect_figure(run, "frequency_deviation_difference_pct", 5, 0.05);
        expect_figure(run, "agreement_pct", 10, 0.01);
    };

    // A second file that is missing, garbled, the stepped run itself, or a run from another start
    // must stop the tool
    all["agreement_pair_bad_second"] = [](const Context& context) {
        StepCase spec;
        StepPair pair = make_pair(context, "agreement_pair_bad_second", spec, 1, 1, 1);
        auto with = [&](const std::string& base, const std::string& model_base) {
            return agreement_args(pair.stepped.path, base, pair.model, model_base);
        };
        expect_failure(run_tool(context, "agreement_base_missing", with(context.work + "/no_such_base.txt", pair.model_base)),
                       "cannot open the file");
        std::string garbled = small_file(context, "agreement_base_garbled_run", slurp(pair.base.path));
        write_text(garbled, slurp(garbled) + " 9.9e-08 x\n");
        expect_failure(run_tool(context, "agreement_base_garbled", with(garbled, pair.model_base)), "expected 12 columns");
        expect_failure(run_tool(context, "agreement_base_is_stepped", with(pair.stepped.path, pair.model_base)),
                       "the reference does not move");
        expect_failure(run_tool(context, "agreement_model_base_missing",
                                with(pair.base.path, context.work + "/no_such_model_base.txt")),
                       "cannot read the model's response");
        std::string model_garbled = small_file(context, "agreement_model_base_garbled_model",
                                               slurp(pair.model_base) + "fdiv 9.9e-08\n");
        expect_failure(run_tool(context, "agreement_model_base_garbled", with(pair.base.path, model_garbled)),
                       "is not 'ref TIME', 'fdiv TIME MODULUS' or 'vtune TIME VOLTS'");
        expect_failure(run_tool(context, "agreement_model_base_is_stepped", with(pair.base.path, pair.model)),
                       "the reference does not move");

        StepCase other = base_of(spec);
        other.f_before += 1e6;
        other.f_after = other.f_before;
        StepData other_start = make_step(context, "agreement_base_other_start", other);
        expect_failure(run_tool(context, "agreement_base_other_start", with(other_start.path, pair.model_base)),
                       "differs between the two runs before the step");

        StepCase late = spec;
        late.ref_step = 200e-12;
        StepPair wider = make_pair(context, "agreement_model_other_step", late, 1, 1, 1);
        expect_failure(run_tool(context, "agreement_model_other_step",
                                agreement_args(pair.stepped.path, pair.base.path, wider.model, wider.model_base)),
                       "is not the transistor runs'");
    };

    all["edges_interpolated"] = [](const Context&) {
        std::vector<double> time = {0, 1, 2, 3, 4};
        std::vector<double> value = {0, 0.4, 1.0, 0.2, 1.2};
        std::vector<double> edges = nahir::rising_edges(time, value, 0.6);
        check(edges.size() == 2, "two rising edges");
        if (edges.size() == 2) {
            check(std::fabs(edges[0] - (1 + 1.0 / 3)) < 1e-12, "first edge at 1.3333");
            check(std::fabs(edges[1] - 3.4) < 1e-12, "second edge at 3.4");
        }
        check(std::fabs(nahir::value_at(time, value, 2.5) - 0.6) < 1e-12, "value at 2.5 is 0.6");
        double above = nahir::time_above(time, value, 0.6, 0, 4);
        check(std::fabs(above - (2.0 / 3 + 0.5 + 0.6)) < 1e-12, "time above is 1.7667, got " + text(above));
        double part = nahir::time_above(time, value, 0.6, 1.5, 3.5);
        check(std::fabs(part - (0.5 + 0.5 + 0.1)) < 1e-12, "time above from 1.5 to 3.5 is 1.1, got " + text(part));
        double square = nahir::mean_product(time, time, time, 0, 4);
        check(std::fabs(square - 16.0 / 3) < 1e-12, "mean of t*t over 0 to 4 is 16/3, got " + text(square));
        double window = nahir::mean_product(time, time, std::vector<double>(5, 2.0), 1, 3);
        check(std::fabs(window - 4) < 1e-12, "mean of 2t over 1 to 3 is 4, got " + text(window));
    };

    all["read_ngspice_layout"] = [](const Context& context) {
        // layout copied from an ngspice 45 wrdata run, trailing spaces included
        std::string path = small_file(context, "read_ngspice_layout",
                                      " time            v(a)            V(B)            i(v2)          \n"
                                      " 0.00000000e+00  0.00000000e+00  0.00000000e+00 -1.20000000e-03 \n"
                                      " 1.00000000e-13  6.00000000e-01  2.50000000e-01 -1.20000000e-03 \n"
                                      " 2.00000000e-13  1.20000000e+00  5.00000000e-01 -1.10000000e-03 \n");
        nahir::Waveform wave = nahir::Waveform::read(path);
        check(wave.rows() == 3, "three rows");
        check(wave.time()[2] == 2e-13, "time read");
        check(wave.signal("a")[1] == 0.6, "a finds v(a)");
        check(wave.signal("v(b)")[2] == 0.5, "v(b) finds V(B)");
        check(wave.signal("i(v2)")[2] == -1.1e-3, "i(v2) found");
        bool refused = false;
        try {
            wave.signal("c");
        } catch (const nahir::MeasError&) {
            refused = true;
        }
        check(refused, "unknown signal refused");
    };

    all["phase_fractional"] = [](const Context& context) {
        PhaseData data = make_phase(context, "phase_fractional", {});
        PhaseExpected expected = expected_phase(data, 120e-12);
        check(std::fabs(expected.settled - 5.6e-12) < 0.05e-12, "worked answer near 6 - 60/150 ps");
        check(std::fabs(expected.e_end - 40.4e-12) < 0.05e-12, "worked end near 40.4 ps");
        expect_phase(run_tool(context, "phase_fractional", phase_args(data, 1, 120)), expected);
    };

    all["phase_fractional_reversed_peaks"] = [](const Context& context) {
        PhaseCase spec;
        spec.offset = -40e-12;
        spec.initial = -120e-12;
        spec.bumps = {{470, 20, 3e-12}, {540, 20, -6e-12}};
        PhaseData data = make_phase(context, "phase_fractional_reversed_peaks", spec);
        PhaseExpected expected = expected_phase(data, -120e-12);
        check(std::fabs(expected.settled - 5.6e-12) < 0.05e-12, "worked answer near 6 - 60/150 ps");
        check(std::fabs(expected.e_end + 40.4e-12) < 0.05e-12, "worked end near -40.4 ps");
        expect_phase(run_tool(context, "phase_fractional_reversed_peaks", phase_args(data, 1, -120)), expected);
    };

    all["phase_latency_two"] = [](const Context& context) {
        PhaseCase spec;
        spec.latency = 2;
        PhaseData data = make_phase(context, "phase_latency_two", spec);
        PhaseExpected expected = expected_phase(data, 120e-12);
        expect_phase(run_tool(context, "phase_latency_two", phase_args(data, 2, 120)), expected);
    };

    all["phase_latency_wrong"] = [](const Context& context) {
        PhaseCase spec;
        spec.latency = 2;
        PhaseData data = make_phase(context, "phase_latency_wrong", spec);

        // claim a small applied error so that the residual, not the fallback, is printed
        Run run = run_tool(context, "phase_latency_wrong", phase_args(data, 1, 1));
        expect_success(run);
        expect_above(run, "settled_error_ps", 50);
    };

    all["phase_swapped_integer"] = [](const Context& context) {
        PhaseCase spec;
        spec.fractional = false;
        spec.nint = 14;
        PhaseData data = make_phase(context, "phase_swapped_integer", spec);

        std::printf("  as written\n");
        expect_phase(run_tool(context, "phase_swapped_integer", phase_args(data, 1, 120)),
                     expected_phase(data, 120e-12));

        std::printf("  ref and fdiv swapped, applied error negated\n");
        std::vector<std::string> args = phase_args(data, 1, -120);
        args.insert(args.begin() + 1, {"--ref", "fdiv", "--div", "ref"});
        expect_phase(run_tool(context, "phase_swapped_integer_negated", args), expected_phase(data, -120e-12, -1));

        std::printf("  ref and fdiv swapped, applied error kept\n");
        args = phase_args(data, 1, 120);
        args.insert(args.begin() + 1, {"--ref", "fdiv", "--div", "ref"});
        Run kept = run_tool(context, "phase_swapped_integer_kept", args);
        expect_success(kept);
        expect_figure(kept, "settled_error_ps", 120, 1e-6);
        expect_figure(kept, "e_end_ps", -40.4, 0.05);
    };

    all["phase_swapped_fractional"] = [](const Context& context) {
        PhaseData data = make_phase(context, "phase_swapped_fractional", {});
        std::vector<std::string> args = phase_args(data, 1, -1);
        args.insert(args.begin() + 1, {"--ref", "fdiv", "--div", "ref"});
        Run run = run_tool(context, "phase_swapped_fractional", args);
        expect_success(run);
        expect_above(run, "settled_error_ps", 50);
    };

    all["phase_never_moved"] = [](const Context& context) {
        PhaseCase spec;
        spec.remaining = 1;
        PhaseData data = make_phase(context, "phase_never_moved", spec);
        PhaseExpected expected = expected_phase(data, 120e-12);
        check(expected.settled == 120e-12, "worked answer is the applied error");
        Run run = run_tool(context, "phase_never_moved", phase_args(data, 1, 120));
        expect_phase(run, expected);
        expect_figure(run, "moved_ps", -0.4, 0.05);
    };

    all["phase_half_moved"] = [](const Context& context) {
        PhaseCase spec;
        spec.remaining = 0.5;
        PhaseData data = make_phase(context, "phase_half_moved", spec);
        PhaseExpected expected = expected_phase(data, 120e-12);
        check(expected.settled == 120e-12, "worked answer is the applied error");
        expect_phase(run_tool(context, "phase_half_moved", phase_args(data, 1, 120)), expected);
    };

    all["phase_wrong_direction"] = [](const Context& context) {
        PhaseData data = make_phase(context, "phase_wrong_direction", {});
        PhaseExpected expected = expected_phase(data, -120e-12);
        check(expected.settled == 120e-12, "worked answer is the applied error");
        expect_phase(run_tool(context, "phase_wrong_direction", phase_args(data, 1, -120)), expected);
    };

    all["phase_sequence_mean"] = [](const Context& context) {
        PhaseCase spec;
        spec.offset = 5e-12;
        spec.initial = 200e-12;
        spec.sequence_start = 1000;
        PhaseData data = make_phase(context, "phase_sequence_mean", spec);
        PhaseExpected expected = expected_phase(data, 200e-12);
        check(std::fabs(data.origin_offset) > 60e-12,
              "the first pair's accumulated error is " + text(data.origin_offset * 1e12)
                  + " ps off the long-run mean, enough to fail a frame with its origin there");
        check(expected.settled < 10e-12, "worked answer is settled");
        expect_phase(run_tool(context, "phase_sequence_mean", phase_args(data, 1, 200)), expected);
    };

    all["phase_sequence_missing"] = [](const Context& context) {
        PhaseData data = make_phase(context, "phase_sequence_missing", {});
        data.sequence_path.clear();
        expect_failure(run_tool(context, "phase_sequence_missing", phase_args(data, 1, 120)),
                       "the MASH's own sequence must be given");
        data.sequence_path = context.work + "/phase_sequence_missing.none.txt";
        expect_failure(run_tool(context, "phase_sequence_missing_file", phase_args(data, 1, 120)),
                       "cannot read the modulus sequence");
    };

    all["phase_sequence_garbled"] = [](const Context& context) {
        PhaseData data = make_phase(context, "phase_sequence_garbled", {});
        std::string lines = slurp(data.sequence_path);
        std::string path = data.sequence_path;
        data.sequence_path = path + ".garbled";
        std::size_t line_end = lines.find('\n', 40) + 1;
        write_text(data.sequence_path, lines.substr(0, line_end) + "13x\n" + lines.substr(line_end));
        expect_failure(run_tool(context, "phase_sequence_garbled", phase_args(data, 1, 120)), "is not a modulus");
        data.sequence_path = path + ".short";
        write_text(data.sequence_path, lines.substr(0, lines.find('\n', lines.size() / 2) + 1));
        expect_failure(run_tool(context, "phase_sequence_short", phase_args(data, 1, 120)), "fewer than 4096");
        data.sequence_path = path + ".range";
        write_text(data.sequence_path, "7\n" + lines);
        expect_failure(run_tool(context, "phase_sequence_range", phase_args(data, 1, 120)), "outside the divider");
    };

    all["phase_sequence_other_run"] = [](const Context& context) {
        PhaseData data = make_phase(context, "phase_sequence_other_run", {});
        PhaseCase other;
        other.frac = frac_13_95 - 4099;
        PhaseData unrelated = make_phase(context, "phase_sequence_other_run_unrelated", other);
        data.sequence_path = unrelated.sequence_path;
        expect_failure(run_tool(context, "phase_sequence_other_run", phase_args(data, 1, 120)), "not found");
    };

    all["phase_window_too_long"] = [](const Context& context) {
        PhaseData data = make_phase(context, "phase_window_too_long", {});
        std::vector<std::string> args = phase_args(data, 1, 120);
        args.insert(args.begin() + 1, {"--window", "4e-6"});
        expect_failure(run_tool(context, "phase_window_too_long", args), "too short");
    };

    all["phase_zero_initial_error"] = [](const Context& context) {
        PhaseData data = make_phase(context, "phase_zero_initial_error", {});
        expect_failure(run_tool(context, "phase_zero_initial_error", phase_args(data, 1, 0)), "must not be zero");
    };

    all["phase_ref_too_few_edges"] = [](const Context& context) {
        std::string path = small_file(context, "phase_ref_too_few_edges",
                                      " time v(ref) v(fdiv) v(m4) v(m3) v(m2) v(m1) v(m0)\n"
                                      " 0       0   0   0 1.2 1.2 1.2 0\n"
                                      " 1e-9    1.2 0   0 1.2 1.2 1.2 0\n"
                                      " 2e-9    1.2 1.2 0 1.2 1.2 1.2 0\n"
                                      " 3e-9    1.2 0   0 1.2 1.2 1.2 0\n"
                                      " 4e-9    1.2 1.2 0 1.2 1.2 1.2 0\n");
        expect_failure(run_tool(context, "phase_ref_too_few_edges",
                                {"phase", "--tref", "6.6667e-9", "--ratio", "14", "--latency", "1",
                                 "--initial-error", "100", path}),
                       "too few rising edges on v(ref)");
    };

    all["phase_bit_missing"] = [](const Context& context) {
        PhaseData data = make_phase(context, "phase_bit_missing", {});
        std::vector<std::string> args = phase_args(data, 1, 120);
        args.insert(args.begin() + 1, {"--bits", "m4,m3,m2,m1,mx"});
        expect_failure(run_tool(context, "phase_bit_missing", args), "no signal 'mx'");
    };

    all["count_clean_difference"] = [](const Context& context) {
        CountData data = make_count(context, "count_clean_difference", {});
        Run run = run_tool(context, "count_clean_difference", count_args(data, "inp,inn", 1, 30));
        expect_success(run);
        expect_figure(run, "count_errors", 0, 0);
        expect_figure(run, "cycles_checked", 38, 0);
    };

    all["count_short_cycle"] = [](const Context& context) {
        CountCase spec;
        spec.planted = 20;
        spec.planted_change = -1;
        CountData data = make_count(context, "count_short_cycle", spec);
        Run run = run_tool(context, "count_short_cycle", count_args(data, "inp,inn", 1, 30));
        expect_success(run);
        expect_figure(run, "count_errors", 1, 0);
        expect_figure(run, "cycles_checked", 38, 0);
        check(run.err.find("lasts " + std::to_string(data.moduli[20] - 1) + " input cycles, not "
                           + std::to_string(data.moduli[20]))
                  != std::string::npos,
              "the short cycle is named");
    };

    all["count_long_cycle"] = [](const Context& context) {
        CountCase spec;
        spec.planted = 25;
        spec.planted_change = 1;
        CountData data = make_count(context, "count_long_cycle", spec);
        Run run = run_tool(context, "count_long_cycle", count_args(data, "inp,inn", 1, 30));
        expect_success(run);
        expect_figure(run, "count_errors", 1, 0);
    };

    all["count_single_input"] = [](const Context& context) {
        CountCase spec;
        spec.planted = 20;
        spec.planted_change = -1;
        CountData data = make_count(context, "count_single_input", spec);
        std::vector<std::string> args = count_args(data, "inp", 1, 30);
        args.insert(args.begin() + 1, {"--input-threshold", "0.9"});
        Run run = run_tool(context, "count_single_input", args);
        expect_success(run);
        expect_figure(run, "count_errors", 1, 0);
        expect_figure(run, "cycles_checked", 38, 0);
    };

    all["count_wrong_latency"] = [](const Context& context) {
        CountData data = make_count(context, "count_wrong_latency", {});
        int expected = 0;
        for (int c = 2; c < 40; ++c)
            expected += data.moduli[c] != data.moduli[c + 1];
        std::printf("  read with latency 0, %d cycles change modulus\n", expected);
        Run run = run_tool(context, "count_wrong_latency", count_args(data, "inp,inn", 0, 30));
        expect_success(run);
        expect_figure(run, "count_errors", expected, 0);
        check(expected > 10, "the sequence changes often enough to show it");
    };

    all["count_bits_reversed"] = [](const Context& context) {
        CountData data = make_count(context, "count_bits_reversed", {});
        std::vector<std::string> args = count_args(data, "inp,inn", 1, 30);
        args.insert(args.begin() + 1, {"--bits", "m0,m1,m2,m3,m4"});
        expect_failure(run_tool(context, "count_bits_reversed", args), "outside the divider's range");
    };

    all["count_too_few_cycles"] = [](const Context& context) {
        CountData data = make_count(context, "count_too_few_cycles", {});
        expect_failure(run_tool(context, "count_too_few_cycles", count_args(data, "inp,inn", 1, 39)),
                       "fewer than 39");
    };

    all["sign_ref_early"] = [](const Context& context) {
        std::string path = make_sign(context, "sign_ref_early", 260e-12, 110e-12, 12e-3);
        Run run = run_tool(context, "sign_ref_early", sign_args(path, 1));
        expect_success(run);
        expect_figure(run, "correction_sign", 1, 0);
        expect_figure(run, "up_minus_dn_ps", 1500, 0.5);
        expect_figure(run, "vtune_change_mv", 12, 0.01);
    };

    all["sign_updn_swapped"] = [](const Context& context) {
        std::string path = make_sign(context, "sign_updn_swapped", 260e-12, 110e-12, 12e-3);
        Run run = run_tool(context, "sign_updn_swapped", sign_args(path, 1, "dn", "up"));
        expect_success(run);
        expect_figure(run, "correction_sign", -1, 0);
        expect_figure(run, "up_minus_dn_ps", -1500, 0.5);
    };

    all["sign_ref_late"] = [](const Context& context) {
        std::string path = make_sign(context, "sign_ref_late", 110e-12, 260e-12, -12e-3);
        Run late = run_tool(context, "sign_ref_late", sign_args(path, -1));
        expect_success(late);
        expect_figure(late, "correction_sign", 1, 0);
        expect_figure(late, "up_minus_dn_ps", -1500, 0.5);
        expect_figure(late, "vtune_change_mv", -12, 0.01);
        Run early = run_tool(context, "sign_ref_late_read_as_early", sign_args(path, 1));
        expect_success(early);
        expect_figure(early, "correction_sign", -1, 0);
    };

    // The run without the step drifts up by 20 mV and has equal UP and DN pulses. The stepped run
    // rises 12 mV with DN 150 ps longer a cycle, so alone it reads -1, and the pair reads 1.
    all["sign_pair_difference"] = [](const Context& context) {
        std::string stepped = make_sign(context, "sign_pair_stepped", 180e-12, 330e-12, 12e-3);
        std::string base = make_sign(context, "sign_pair_base", 180e-12, 180e-12, 20e-3);
        Run alone = run_tool(context, "sign_pair_alone", sign_args(stepped, -1));
        expect_figure(alone, "correction_sign", -1, 0);
        std::vector<std::string> args = sign_args(stepped, -1);
        args.insert(args.begin() + 1, {"--base", base});
        Run run = run_tool(context, "sign_pair_difference", args);
        expect_success(run);
        expect_figure(run, "correction_sign", 1, 0);
        expect_figure(run, "up_minus_dn_ps", -1500, 0.5);
        expect_figure(run, "vtune_change_mv", -8 * (1 - 0.5e-9 / (10 * ref_period)), 0.01);

        std::vector<std::string> missing = sign_args(stepped, -1);
        missing.insert(missing.begin() + 1, {"--base", context.work + "/no_such_base.txt"});
        expect_failure(run_tool(context, "sign_pair_missing", missing), "cannot open the file");
    };

    all["sign_vtune_against"] = [](const Context& context) {
        std::string path = make_sign(context, "sign_vtune_against", 260e-12, 110e-12, -12e-3);
        Run run = run_tool(context, "sign_vtune_against", sign_args(path, 1));
        expect_success(run);
        expect_figure(run, "correction_sign", -1, 0);
    };

    all["sign_pump_against"] = [](const Context& context) {
        std::string path = make_sign(context, "sign_pump_against", 110e-12, 260e-12, 12e-3);
        Run run = run_tool(context, "sign_pump_against", sign_args(path, 1));
        expect_success(run);
        expect_figure(run, "correction_sign", -1, 0);
    };

    all["sign_up_silent"] = [](const Context& context) {
        std::string path = make_sign(context, "sign_up_silent", 260e-12, 110e-12, 12e-3, true);
        expect_failure(run_tool(context, "sign_up_silent", sign_args(path, 1)), "too few rising edges on v(up)");
    };

    all["power_whole_run"] = [](const Context& context) {
        std::string path = make_power(context, "power_whole_run");
        Run run = run_tool(context, "power_whole_run", power_args(path));
        expect_success(run);
        expect_figure(run, "power_vdd_mw", 14.9985, 1e-3);
        expect_figure(run, "power_vcc_mw", 50.1, 1e-3);
        expect_figure(run, "power_mw", 65.0985, 2e-3);
    };

    all["power_window"] = [](const Context& context) {
        std::string path = make_power(context, "power_window");
        std::vector<std::string> args = power_args(path);
        args.insert(args.begin() + 1, {"--from", "1.2e-6", "--to", "1.8e-6"});
        Run run = run_tool(context, "power_window", args);
        expect_success(run);
        expect_figure(run, "power_vdd_mw", 18, 1e-3);
        expect_figure(run, "power_vcc_mw", 50.1, 1e-3);
        expect_figure(run, "power_mw", 68.1, 2e-3);
    };

    all["power_current_missing"] = [](const Context& context) {
        std::string path = make_power(context, "power_current_missing");
        expect_failure(run_tool(context, "power_current_missing",
                                {"power", "--supply", "vdd,i(vdd),v(vdd)", path}),
                       "no signal 'i(vdd)'");
    };

    all["power_window_outside"] = [](const Context& context) {
        std::string path = make_power(context, "power_window_outside");
        std::vector<std::string> args = power_args(path);
        args.insert(args.begin() + 1, {"--to", "3e-6"});
        expect_failure(run_tool(context, "power_window_outside", args), "not inside the run");
    };

    all["input_missing_file"] = [](const Context& context) {
        std::string path = context.work + "/no_such_file.txt";
        std::remove(path.c_str());
        expect_all_commands_fail(context, "input_missing_file", path, "cannot open");
    };

    all["input_empty_file"] = [](const Context& context) {
        expect_all_commands_fail(context, "input_empty_file", small_file(context, "input_empty_file", ""),
                                 "the file is empty");
    };

    all["input_header_only"] = [](const Context& context) {
        expect_all_commands_fail(context, "input_header_only", small_file(context, "input_header_only", header),
                                 "fewer than two rows");
    };

    all["input_garbled_line"] = [](const Context& context) {
        std::string path = small_file(context, "input_garbled_line",
                                      header + good_rows + " 2.00000000e-09  0.0000e+00  ab.cd \n" + good_rows);
        expect_all_commands_fail(context, "input_garbled_line", path, "line 4: cannot read 'ab.cd'");
    };

    all["input_trailing_garbage"] = [](const Context& context) {
        std::string path = small_file(context, "input_trailing_garbage",
                                      header + good_rows + " 2.00000000e-09  6.0e-01x  1.2 \n");
        expect_all_commands_fail(context, "input_trailing_garbage", path, "line 4: cannot read '6.0e-01x'");
    };

    all["input_not_a_number"] = [](const Context& context) {
        std::string path = small_file(context, "input_not_a_number", header + good_rows + " 2.0e-09  nan  1.2 \n");
        expect_all_commands_fail(context, "input_not_a_number", path, "line 4: cannot read 'nan'");
    };

    all["input_short_row"] = [](const Context& context) {
        std::string path = small_file(context, "input_short_row", header + good_rows + " 2.0e-09  0.6 \n");
        expect_all_commands_fail(context, "input_short_row", path, "line 4: expected 3 columns, found 2");
    };

    all["input_long_row"] = [](const Context& context) {
        std::string path = small_file(context, "input_long_row", header + good_rows + " 2.0e-09 0.6 1.2 0.0 \n");
        expect_all_commands_fail(context, "input_long_row", path, "line 4: expected 3 columns, found 4");
    };

    all["input_time_repeats"] = [](const Context& context) {
        std::string path = small_file(context, "input_time_repeats", header + good_rows + " 1.0e-09 0.6 1.2 \n");
        expect_all_commands_fail(context, "input_time_repeats", path, "line 4: time does not increase");
    };

    all["input_time_reversed"] = [](const Context& context) {
        std::string path = small_file(context, "input_time_reversed", header + good_rows + " 0.5e-09 0.6 1.2 \n");
        expect_all_commands_fail(context, "input_time_reversed", path, "line 4: time does not increase");
    };

    all["input_no_header"] = [](const Context& context) {
        expect_all_commands_fail(context, "input_no_header", small_file(context, "input_no_header", good_rows),
                                 "expected a header of names");
    };

    all["input_two_time_columns"] = [](const Context& context) {
        std::string path = small_file(context, "input_two_time_columns",
                                      " time  v(a)  time  v(b) \n 0 0 0 1.2 \n 1e-9 1.2 1e-9 1.2 \n");
        expect_all_commands_fail(context, "input_two_time_columns", path, "more than one time column");
    };

    all["input_missing_signal"] = [](const Context& context) {
        expect_all_commands_fail(context, "input_missing_signal",
                                 small_file(context, "input_missing_signal", header + good_rows), "no signal");
    };

    all["usage_unknown_option"] = [](const Context& context) {
        std::string path = small_file(context, "usage_unknown_option", header + good_rows);
        expect_failure(run_tool(context, "usage_unknown_option", {"sign", "--applied-sign", "1", "--gain", "2", path}),
                       "unknown option --gain", 2);
    };

    all["usage_missing_required"] = [](const Context& context) {
        std::string path = small_file(context, "usage_missing_required", header + good_rows);
        expect_failure(run_tool(context, "usage_missing_required",
                                {"phase", "--ratio", "14", "--latency", "1", "--initial-error", "100", path}),
                       "--tref is required", 2);
    };

    all["ngspice_wrdata"] = [](const Context& context) {
        if (context.ngspice.empty() || context.ngspice.find("NOTFOUND") != std::string::npos) {
            check(false, "ngspice found at configure time");
            return;
        }

        // simulate the deck in the work folder
        std::string deck = context.cases + "/wrdata_format.cir";
        std::string data = context.work + "/ngspice_wrdata.txt";
        std::remove(data.c_str());
        std::string command = "cd " + quote(context.work) + " && " + quote(context.ngspice) + " -b " + quote(deck)
                              + " >ngspice_wrdata.log 2>&1";
        std::printf("  run: %s\n", command.c_str());
        std::fflush(stdout);
        int status = std::system(command.c_str());
        check(status == 0, "ngspice ran");
        if (status != 0)
            return;

        double input_period = ref_period / 14;
        Run count = run_tool(context, "ngspice_wrdata_count",
                             {"count", "--input", "in", "--latency", "1", "--skip", "1", "--min-cycles", "25", data});
        expect_success(count);
        expect_figure(count, "count_errors", 0, 0);

        Run phase = run_tool(context, "ngspice_wrdata_phase",
                             {"phase", "--tref", exact(ref_period), "--ratio", "14", "--latency", "1",
                              "--initial-error", "100", "--window", "100e-9", data});
        expect_success(phase);
        expect_figure(phase, "settled_error_ps", 100, 1e-6);
        expect_figure(phase, "e_end_ps", 0.3e12 * input_period, 0.5);

        Run power = run_tool(context, "ngspice_wrdata_power",
                             {"power", "--supply", "vdd,i(vvdd),v(vdd)", "--supply", "vcc,vvcc#branch,v(vcc)", data});
        expect_success(power);
        expect_figure(power, "power_vdd_mw", 1.44, 1e-3);
        expect_figure(power, "power_vcc_mw", 2.5, 1e-3);
        expect_figure(power, "power_mw", 3.94, 2e-3);
    };

    return all;
}

}

int main(int argc, char** argv)
{
    if (argc < 4) {
        std::fprintf(stderr, "usage: meas_test CASE TOOL WORK [CASES [NGSPICE]]\n");
        return 2;
    }
    Context context{argv[2], argv[3], argc > 4 ? argv[4] : "", argc > 5 ? argv[5] : ""};
    std::map<std::string, Case> all = cases();
    auto found = all.find(argv[1]);
    if (found == all.end()) {
        std::fprintf(stderr, "meas_test: unknown case %s\n", argv[1]);
        return 2;
    }

    std::printf("case %s\n", argv[1]);
    try {
        found->second(context);
    } catch (const std::exception& error) {
        check(false, std::string("no exception (") + error.what() + ")");
    }
    std::printf("%s: %s\n", argv[1], failures == 0 ? "passed" : (std::to_string(failures) + " checks failed").c_str());
    return failures == 0 ? 0 : 1;
}
