// Loop measurement tool
#include "measure.hpp"

#include <algorithm>
#include <charconv>
#include <cmath>
#include <cstdio>
#include <iostream>
#include <map>
#include <regex>
#include <stdexcept>
#include <string>
#include <vector>

namespace {

const char* usage_text = R"(usage: nahir_meas COMMAND [OPTIONS] FILE

FILE is written by ngspice's wrdata with wr_singlescale and wr_vecnames set.
Signals are named as in its header, and NAME also finds v(NAME). Figures go to
stdout as "name = number", messages to stderr. Times are in seconds.

commands:
  phase   settled phase error of the fractional-N loop
    --ref NAME            reference clock (ref)
    --div NAME            divider output (fdiv)
    --bits LIST           modulus bits, most significant first (m4,m3,m2,m1,m0)
    --threshold V         logic threshold (0.6)
    --tref T              reference period, required
    --ratio N             division ratio after the /2, required
    --latency L           fdiv cycles from the edge where the bits change to the
                          cycle they set, required
    --initial-error PS    applied phase error in ps, positive when ref is early,
                          required
    --window T            settling window at the end of the run (1e-6)
    --average K           reference cycles in the average (8)
    --sequence FILE       moduli of a run of the MASH alone from its reset, one a
                          line, at least 4096; required unless every modulus is
                          the ratio
    prints settled_error_ps, e_start_ps, e_end_ps, moved_ps

  count   fdiv cycles whose length differs from their modulus
    --div NAME            divider output (fdiv)
    --input NAME[,NAME]   divider input, or the difference of two signals,
                          required
    --bits LIST           modulus bits, most significant first (m4,m3,m2,m1,m0)
    --threshold V         threshold of fdiv and the bits (0.6)
    --input-threshold V   threshold of the input (0 for a difference, else
                          --threshold)
    --latency L           as for phase, required
    --skip C              start-up fdiv cycles left out (0)
    --min-cycles C        least number of cycles to check, required
    prints count_errors, cycles_checked

  sign    direction of the loop's correction
    --up NAME             pump up drive (up)
    --dn NAME             pump down drive (dn)
    --vtune NAME          control voltage (vtune)
    --threshold V         threshold of up and dn (0.6)
    --applied-sign S      1 when ref is early, -1 when it is late, required
    --from T, --to T      window (the whole run)
    --base FILE           the same run without the phase step; the figures are
                          then the stepped run's less this run's, with vtune
                          read as its mean over the nanosecond before each end
    prints correction_sign, up_minus_dn_ps, vtune_change_mv

  power   mean power of each supply
    --supply NAME,CURRENT,VOLTAGE
                          supply name, its source's branch current and its
                          voltage, repeated for each supply
    --from T, --to T      window (the whole run)
    prints power_mw and power_NAME_mw for each supply

  frequency  an oscillator's frequency over time
    --signal NAME[,NAME]  the signal, or the two sides of a differential one,
                          required
    --threshold V         threshold of a single signal (0.6); a difference
                          crosses at 0
    --window T            length of each window (5e-9)
    --from T, --to T      span of the windows (the whole run)
    prints one line "frequency TIME HZ" a window, TIME its middle

  frame   long-run mean of the MASH's accumulated modulus error, the frame of
          the phase error
    --sequence FILE       moduli of a run of the MASH alone from its reset, as for
                          phase, required
    --ratio N             division ratio after the /2, required
    prints mean_error_cycles

  align   state of the loop where the bench aligned its reference, for the model
    --ref, --div NAME     reference and divider output (ref, fdiv)
    --vtune, --vcp, --c1 NAME
                          the filter's nodes (vtune, vcp, c1top)
    --aligned NAME        the bench's flag, rising just after the aligning fdiv
                          edge (aligned)
    --bits LIST           modulus bits, most significant first (m4,m3,m2,m1,m0)
    --threshold V         logic threshold (0.6)
    --sequence FILE       moduli of a run of the MASH alone from its reset,
                          required; the run's moduli must follow it
    --latency L           as for phase, required
    --step-edge S         reference edge after the alignment that the step
                          first moves, required
    prints the lines t0, stop, v_c1, v_vcp, v_vtune, osc_hz and osc_vtune (the
    oscillator's mean frequency and vtune's mean over the fdiv cycles before
    the step), mash_cycles and one ref_edge line for each reference edge after
    t0, as "key value"

  agreement  model against transistors on a reference phase step, each as a
          stepped run less the same run without the step; FILE is the
          stepped transistor run
    --ref, --div, --vtune, --aligned, --bits, --threshold
                          as for align
    --latency L           as for phase, required
    --step-edge S         reference edge after the alignment that the step
                          first moves, required
    --base FILE           the transistor run without the step, required
    --model FILE          the model's stepped response: lines "ref TIME",
                          "fdiv TIME MODULUS" and "vtune TIME VOLTS", required
    --model-base FILE     the model's response without the step, required
    prints applied_step_ps, each pair's proportional_step_mv (the difference
    of vtune at the two edges after the step against the edges before it),
    integral_slope_mv_us and frequency_deviation_mhz (the difference of the
    oscillator frequency after the step against before it), each figure's
    relative difference, and agreement_pct, the largest

Exit status is 0 with figures, 1 when a measurement cannot be made and 2 on a
usage error.
)";

struct UsageError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// split at commas outside parentheses, so v(a,b) stays whole
std::vector<std::string> split_list(const std::string& text)
{
    std::vector<std::string> items;
    std::string item;
    int depth = 0;
    for (char c : text) {
        if (c == '(')
            ++depth;
        if (c == ')')
            --depth;
        if (c == ',' && depth == 0) {
            items.push_back(item);
            item.clear();
        } else {
            item += c;
        }
    }
    items.push_back(item);
    for (const std::string& entry : items)
        if (entry.empty())
            throw UsageError("empty name in the list '" + text + "'");
    return items;
}

class Options {
public:
    Options(int argc, char** argv, const std::vector<std::string>& known, const std::string& repeated = "",
            bool reads_file = true)
    {
        for (int i = 2; i < argc; ++i) {
            std::string word = argv[i];
            if (word.rfind("--", 0) != 0) {
                if (!file_.empty())
                    throw UsageError("more than one file given");
                file_ = word;
                continue;
            }

            // take the value after = or from the next word
            std::string name = word.substr(2);
            std::string value;
            std::size_t equals = name.find('=');
            if (equals != std::string::npos) {
                value = name.substr(equals + 1);
                name = name.substr(0, equals);
            } else {
                if (i + 1 >= argc)
                    throw UsageError("--" + name + " needs a value");
                value = argv[++i];
            }
            if (std::find(known.begin(), known.end(), name) == known.end())
                throw UsageError("unknown option --" + name);
            if (values_.count(name) && name != repeated)
                throw UsageError("--" + name + " given twice");
            values_.emplace(name, value);
        }
        if (reads_file && file_.empty())
            throw UsageError("no file given");
        if (!reads_file && !file_.empty())
            throw UsageError(std::string(argv[1]) + " reads no waveform file");
    }

    const std::string& file() const { return file_; }
    bool has(const std::string& name) const { return values_.count(name) > 0; }

    std::string text(const std::string& name, const std::string& fallback) const
    {
        auto found = values_.find(name);
        return found == values_.end() ? fallback : found->second;
    }

    std::vector<std::string> all(const std::string& name) const
    {
        std::vector<std::string> result;
        auto range = values_.equal_range(name);
        for (auto it = range.first; it != range.second; ++it)
            result.push_back(it->second);
        return result;
    }

    double number(const std::string& name, double fallback, bool required = false) const
    {
        if (!has(name)) {
            if (required)
                throw UsageError("--" + name + " is required");
            return fallback;
        }
        const std::string& value = values_.find(name)->second;
        double result;
        auto [end, error] = std::from_chars(value.data(), value.data() + value.size(), result);
        if (error != std::errc() || end != value.data() + value.size() || !std::isfinite(result))
            throw UsageError("--" + name + " takes a number, not '" + value + "'");
        return result;
    }

    int integer(const std::string& name, int fallback, bool required = false) const
    {
        if (!has(name)) {
            if (required)
                throw UsageError("--" + name + " is required");
            return fallback;
        }
        std::string value = values_.find(name)->second;
        if (!value.empty() && value[0] == '+')
            value.erase(0, 1);
        int result;
        auto [end, error] = std::from_chars(value.data(), value.data() + value.size(), result);
        if (error != std::errc() || end != value.data() + value.size())
            throw UsageError("--" + name + " takes an integer, not '" + value + "'");
        return result;
    }

private:
    std::string file_;
    std::multimap<std::string, std::string> values_;
};

void print(const std::string& name, double value)
{
    std::printf("%s = %.6g\n", name.c_str(), value);
}

void print(const std::string& name, int value)
{
    std::printf("%s = %d\n", name.c_str(), value);
}

int run_phase(int argc, char** argv)
{
    Options options(argc, argv, {"ref", "div", "bits", "threshold", "tref", "ratio", "latency", "initial-error",
                                 "window", "average", "sequence"});
    nahir::PhaseSettings settings;
    settings.ref = options.text("ref", settings.ref);
    settings.div = options.text("div", settings.div);
    if (options.has("bits"))
        settings.bits = split_list(options.text("bits", ""));
    settings.threshold = options.number("threshold", settings.threshold);
    settings.ref_period = options.number("tref", 0, true);
    settings.ratio = options.number("ratio", 0, true);
    settings.latency = options.integer("latency", 0, true);
    settings.initial_error = options.number("initial-error", 0, true) * 1e-12;
    settings.window = options.number("window", settings.window);
    settings.average = options.integer("average", settings.average);
    if (options.has("sequence"))
        settings.sequence = nahir::read_sequence(options.text("sequence", ""));

    nahir::Waveform wave = nahir::Waveform::read(options.file());
    nahir::PhaseResult result = nahir::measure_phase(wave, settings, std::cerr);
    print("settled_error_ps", result.settled_error * 1e12);
    print("e_start_ps", result.e_start * 1e12);
    print("e_end_ps", result.e_end * 1e12);
    print("moved_ps", result.moved * 1e12);
    return 0;
}

int run_count(int argc, char** argv)
{
    Options options(argc, argv, {"div", "input", "bits", "threshold", "input-threshold", "latency", "skip",
                                 "min-cycles"});
    nahir::CountSettings settings;
    settings.div = options.text("div", settings.div);
    if (!options.has("input"))
        throw UsageError("--input is required");
    settings.input = split_list(options.text("input", ""));
    if (settings.input.size() > 2)
        throw UsageError("--input takes one or two names");
    if (options.has("bits"))
        settings.bits = split_list(options.text("bits", ""));
    settings.threshold = options.number("threshold", settings.threshold);
    settings.input_threshold_given = options.has("input-threshold");
    settings.input_threshold = options.number("input-threshold", 0);
    settings.latency = options.integer("latency", 0, true);
    settings.skip = options.integer("skip", 0);
    settings.min_cycles = options.integer("min-cycles", 0, true);

    nahir::Waveform wave = nahir::Waveform::read(options.file());
    nahir::CountResult result = nahir::measure_count(wave, settings, std::cerr);
    print("count_errors", result.errors);
    print("cycles_checked", result.cycles_checked);
    return 0;
}

int run_sign(int argc, char** argv)
{
    Options options(argc, argv, {"up", "dn", "vtune", "threshold", "applied-sign", "from", "to", "base"});
    nahir::SignSettings settings;
    settings.up = options.text("up", settings.up);
    settings.dn = options.text("dn", settings.dn);
    settings.vtune = options.text("vtune", settings.vtune);
    settings.threshold = options.number("threshold", settings.threshold);
    settings.applied_sign = options.integer("applied-sign", 0, true);
    if (settings.applied_sign != 1 && settings.applied_sign != -1)
        throw UsageError("--applied-sign takes 1 or -1");
    settings.from_given = options.has("from");
    settings.from = options.number("from", 0);
    settings.to_given = options.has("to");
    settings.to = options.number("to", 0);

    nahir::Waveform wave = nahir::Waveform::read(options.file());
    nahir::SignResult result;
    if (options.has("base")) {
        nahir::Waveform base = nahir::Waveform::read(options.text("base", ""));
        result = nahir::measure_sign_pair(wave, base, settings, std::cerr);
    } else {
        result = nahir::measure_sign(wave, settings, std::cerr);
    }
    print("correction_sign", result.correction_sign);
    print("up_minus_dn_ps", result.up_minus_dn * 1e12);
    print("vtune_change_mv", result.vtune_change * 1e3);
    return 0;
}

int run_power(int argc, char** argv)
{
    Options options(argc, argv, {"supply", "from", "to"}, "supply");
    nahir::PowerSettings settings;
    const std::regex identifier("[A-Za-z_][A-Za-z0-9_]*");
    for (const std::string& entry : options.all("supply")) {
        std::vector<std::string> fields = split_list(entry);
        if (fields.size() != 3)
            throw UsageError("--supply takes NAME,CURRENT,VOLTAGE, not '" + entry + "'");
        if (!std::regex_match(fields[0], identifier))
            throw UsageError("supply name '" + fields[0] + "' must be letters, digits and underscores");
        for (const nahir::Supply& supply : settings.supplies)
            if (supply.name == fields[0])
                throw UsageError("supply " + fields[0] + " given twice");
        settings.supplies.push_back({fields[0], fields[1], fields[2]});
    }
    if (settings.supplies.empty())
        throw UsageError("--supply is required");
    settings.from_given = options.has("from");
    settings.from = options.number("from", 0);
    settings.to_given = options.has("to");
    settings.to = options.number("to", 0);

    nahir::Waveform wave = nahir::Waveform::read(options.file());
    nahir::PowerResult result = nahir::measure_power(wave, settings, std::cerr);
    print("power_mw", result.total * 1e3);
    for (std::size_t i = 0; i < settings.supplies.size(); ++i)
        print("power_" + settings.supplies[i].name + "_mw", result.supply_power[i] * 1e3);
    return 0;
}

int run_frequency(int argc, char** argv)
{
    Options options(argc, argv, {"signal", "threshold", "window", "from", "to"});
    nahir::FrequencySettings settings;
    if (!options.has("signal"))
        throw UsageError("--signal is required");
    settings.signal = split_list(options.text("signal", ""));
    settings.threshold = options.number("threshold", settings.threshold);
    settings.window = options.number("window", settings.window);
    settings.from = options.number("from", settings.from);
    settings.to = options.number("to", settings.to);

    nahir::Waveform wave = nahir::Waveform::read(options.file());
    for (const nahir::FrequencyPoint& point : nahir::measure_frequency(wave, settings))
        std::printf("frequency %.12e %.9e\n", point.time, point.hz);
    return 0;
}

int run_frame(int argc, char** argv)
{
    Options options(argc, argv, {"sequence", "ratio"}, "", false);
    if (!options.has("sequence"))
        throw UsageError("--sequence is required");
    double ratio = options.number("ratio", 0, true);
    std::vector<int> sequence = nahir::read_sequence(options.text("sequence", ""));
    print("mean_error_cycles", nahir::sequence_mean(sequence, ratio));
    return 0;
}

int run_align(int argc, char** argv)
{
    Options options(argc, argv, {"ref", "div", "vtune", "vcp", "c1", "aligned", "bits", "threshold", "sequence",
                                 "latency", "step-edge"});
    nahir::AlignSettings settings;
    settings.ref = options.text("ref", settings.ref);
    settings.div = options.text("div", settings.div);
    settings.vtune = options.text("vtune", settings.vtune);
    settings.vcp = options.text("vcp", settings.vcp);
    settings.c1 = options.text("c1", settings.c1);
    settings.aligned = options.text("aligned", settings.aligned);
    if (options.has("bits"))
        settings.bits = split_list(options.text("bits", ""));
    settings.threshold = options.number("threshold", settings.threshold);
    if (!options.has("sequence"))
        throw UsageError("--sequence is required");
    settings.sequence = nahir::read_sequence(options.text("sequence", ""));
    settings.latency = options.integer("latency", 0, true);
    settings.step_edge = options.integer("step-edge", 0, true);

    nahir::Waveform wave = nahir::Waveform::read(options.file());
    nahir::AlignResult result = nahir::measure_align(wave, settings, std::cerr);
    std::printf("t0 %.12e\nstop %.12e\n", result.t0, result.stop);
    std::printf("v_c1 %.6f\nv_vcp %.6f\nv_vtune %.6f\n", result.v_c1, result.v_vcp, result.v_vtune);
    std::printf("osc_hz %.9e\nosc_vtune %.6f\n", result.osc_hz, result.osc_vtune);
    std::printf("mash_cycles %d\n", result.mash_cycles);
    for (double edge : result.ref_edges)
        std::printf("ref_edge %.12e\n", edge);
    return 0;
}

int run_agreement(int argc, char** argv)
{
    Options options(argc, argv, {"ref", "div", "vtune", "aligned", "bits", "threshold", "latency", "step-edge",
                                 "base", "model", "model-base"});
    nahir::AgreementSettings settings;
    settings.ref = options.text("ref", settings.ref);
    settings.div = options.text("div", settings.div);
    settings.vtune = options.text("vtune", settings.vtune);
    settings.aligned = options.text("aligned", settings.aligned);
    if (options.has("bits"))
        settings.bits = split_list(options.text("bits", ""));
    settings.threshold = options.number("threshold", settings.threshold);
    settings.latency = options.integer("latency", 0, true);
    settings.step_edge = options.integer("step-edge", 0, true);
    for (const char* name : {"base", "model", "model-base"})
        if (!options.has(name))
            throw UsageError("--" + std::string(name) + " is required");

    nahir::Waveform stepped = nahir::Waveform::read(options.file());
    nahir::Waveform base = nahir::Waveform::read(options.text("base", ""));
    auto [transistor_stepped, transistor_base] = nahir::transistor_pair(stepped, base, settings);
    auto [model_stepped, model_base] = nahir::model_pair(options.text("model", ""), options.text("model-base", ""),
                                                          transistor_stepped.t0);
    nahir::AgreementResult result = nahir::compare_step(
        nahir::step_difference(model_stepped, model_base, settings.step_edge, "the model's pair"),
        nahir::step_difference(transistor_stepped, transistor_base, settings.step_edge, "the transistor pair"));
    print("applied_step_ps", result.transistor.applied * 1e12);
    print("transistor_proportional_step_mv", result.transistor.proportional * 1e3);
    print("model_proportional_step_mv", result.model.proportional * 1e3);
    print("transistor_integral_slope_mv_us", result.transistor.slope * 1e-3);
    print("model_integral_slope_mv_us", result.model.slope * 1e-3);
    print("transistor_frequency_deviation_mhz", result.transistor.frequency * 1e-6);
    print("model_frequency_deviation_mhz", result.model.frequency * 1e-6);
    print("proportional_step_difference_pct", result.proportional * 100);
    print("integral_slope_difference_pct", result.slope * 100);
    print("frequency_deviation_difference_pct", result.frequency * 100);
    print("agreement_pct", result.worst * 100);
    return 0;
}

}

int main(int argc, char** argv)
{
    std::string command = argc > 1 ? argv[1] : "";
    for (int i = 1; i < argc; ++i) {
        std::string word = argv[i];
        if (word == "--help" || word == "-h" || (i == 1 && word == "help")) {
            std::fputs(usage_text, stdout);
            return 0;
        }
    }

    try {
        if (command == "phase")
            return run_phase(argc, argv);
        if (command == "count")
            return run_count(argc, argv);
        if (command == "sign")
            return run_sign(argc, argv);
        if (command == "power")
            return run_power(argc, argv);
        if (command == "frequency")
            return run_frequency(argc, argv);
        if (command == "frame")
            return run_frame(argc, argv);
        if (command == "align")
            return run_align(argc, argv);
        if (command == "agreement")
            return run_agreement(argc, argv);
        throw UsageError(command.empty() ? "no command given" : "unknown command '" + command + "'");
    } catch (const UsageError& error) {
        std::cerr << "nahir_meas: " << error.what() << "\n\n" << usage_text;
        return 2;
    } catch (const nahir::MeasError& error) {
        std::cerr << "nahir_meas: error: " << error.what() << "\n";
        return 1;
    } catch (const std::exception& error) {
        std::cerr << "nahir_meas: error: " << error.what() << "\n";
        return 1;
    }
}
