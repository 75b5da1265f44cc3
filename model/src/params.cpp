// Model parameter file reader
#include "params.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <set>
#include <sstream>

namespace nahir {

namespace {

struct Line {
    int number = 0;
    std::string key;
    std::vector<std::string> words;
};

class Reader {
public:
    explicit Reader(std::string source) : source(std::move(source)) {}

    [[noreturn]] void fail(const Line& line, const std::string& what) const
    {
        throw ParameterError(source + ":" + std::to_string(line.number) + ": key '" + line.key
                             + "': " + what);
    }

    [[noreturn]] void fail_missing(const std::string& key, const std::string& what) const
    {
        throw ParameterError(source + ": end of file: key '" + key + "': " + what);
    }

    void count(const Line& line, std::size_t expected) const
    {
        if (line.words.size() != expected)
            fail(line, "expected " + std::to_string(expected) + " value(s), found "
                           + std::to_string(line.words.size()));
    }

    double number(const Line& line, std::size_t index) const
    {
        const std::string& word = line.words.at(index);
        errno = 0;
        char* end = nullptr;
        double value = std::strtod(word.c_str(), &end);
        if (end == word.c_str() || *end != '\0')
            fail(line, "'" + word + "' is not a number");
        if (errno == ERANGE || !std::isfinite(value))
            fail(line, "'" + word + "' is not finite");
        return value;
    }

    double positive(const Line& line, std::size_t index) const
    {
        double value = number(line, index);
        if (value <= 0)
            fail(line, "'" + line.words[index] + "' must be positive");
        return value;
    }

    int code(const Line& line, std::size_t index, int low, int high) const
    {
        double value = number(line, index);
        if (value != std::floor(value) || value < low || value > high)
            fail(line, "'" + line.words[index] + "' must be a whole number from "
                           + std::to_string(low) + " to " + std::to_string(high));
        return static_cast<int>(value);
    }

    std::string source;
};

void sort_table(Table& table)
{
    std::sort(table.begin(), table.end());
}

bool has_duplicate(const Table& table)
{
    for (std::size_t i = 1; i < table.size(); ++i)
        if (table[i].first == table[i - 1].first)
            return true;
    return false;
}

}  // namespace

double interpolate(const Table& table, double x)
{
    if (table.empty())
        return 0;
    if (x <= table.front().first)
        return table.front().second;
    if (x >= table.back().first)
        return table.back().second;
    auto upper = std::upper_bound(table.begin(), table.end(), x,
                                  [](double value, const std::pair<double, double>& row) {
                                      return value < row.first;
                                  });
    auto lower = upper - 1;
    double share = (x - lower->first) / (upper->first - lower->first);
    return lower->second + share * (upper->second - lower->second);
}

Parameters parse_parameters(const std::string& text, const std::string& source)
{
    Reader reader(source);
    Parameters p;
    p.source = source;

    std::map<std::string, int> first_line;
    std::map<std::string, Line> last_row;
    std::set<std::string> single_keys = {"corner", "ref_hz", "osc_start", "filter", "pfd_reset",
                                         "pfd_late", "mmd_latency", "fcnt_div", "hold_v",
                                         "osc_tempco", "osc_residue", "osc_trim_pull", "temp_c", "vdd", "pump_duty",
                                         "pump_white", "vtmon_low_set", "vtmon_low_clear", "vtmon_high_set",
                                         "vtmon_high_clear", "vtmon_response", "osc_vtune_immediate",
                                         "osc_vtune_load"};
    std::set<std::string> table_keys = {"osc", "osc_vtune_lag", "osc_vtune_load_branch", "osc_settled_ratio",
                                        "amp_hi", "pump_up", "pump_dn", "pump_trim", "pump_q", "pump_noise_up",
                                        "pump_noise_dn", "osc_pn", "ref_pn", "pfd_timing", "mmd_timing", "div2_timing",
                                        "obuf_timing"};

    // Read every line
    std::istringstream in(text);
    std::string raw;
    int number = 0;
    while (std::getline(in, raw)) {
        ++number;
        auto hash = raw.find('#');
        if (hash != std::string::npos)
            raw.erase(hash);
        std::istringstream words(raw);
        Line line;
        line.number = number;
        if (!(words >> line.key))
            continue;
        for (std::string word; words >> word;)
            line.words.push_back(word);

        const std::string& key = line.key;
        if (!single_keys.count(key) && !table_keys.count(key))
            reader.fail(line, "unknown key");
        if (single_keys.count(key) && first_line.count(key))
            reader.fail(line, "given twice (first on line " + std::to_string(first_line[key]) + ")");
        first_line.emplace(key, number);
        last_row[key] = line;

        if (key == "corner") {
            reader.count(line, 1);
            p.corner = line.words[0];
        } else if (key == "ref_hz") {
            reader.count(line, 1);
            p.ref_hz = reader.positive(line, 0);
        } else if (key == "osc") {
            reader.count(line, 3);
            int band = reader.code(line, 0, 0, 31);
            double vtune = reader.positive(line, 1);
            double hz = reader.positive(line, 2);
            p.osc[band].emplace_back(vtune, hz);
        } else if (key == "osc_vtune_immediate") {
            reader.count(line, 1);
            p.osc_vtune_immediate = reader.positive(line, 0);
            if (p.osc_vtune_immediate > 1)
                reader.fail(line, "share '" + line.words[0] + "' must not exceed 1");
        } else if (key == "osc_vtune_lag") {
            reader.count(line, 2);
            double tau = reader.positive(line, 0);
            double share = reader.number(line, 1);
            // A negative share is a part that first moves against the step
            if (std::fabs(share) > 1)
                reader.fail(line, "share '" + line.words[1] + "' must lie within -1 to 1");
            p.osc_vtune_lag.push_back({tau, share});
        } else if (key == "osc_vtune_load") {
            reader.count(line, 1);
            p.filter.load = reader.positive(line, 0);
        } else if (key == "osc_vtune_load_branch") {
            reader.count(line, 2);
            p.filter.branches.push_back({reader.positive(line, 0), reader.positive(line, 1)});
        } else if (key == "osc_settled_ratio") {
            reader.count(line, 2);
            double vtune = reader.positive(line, 0);
            double ratio = reader.positive(line, 1);
            for (const auto& row : p.osc_settled_ratio)
                if (std::fabs(row.first - vtune) < 1e-9)
                    reader.fail(line, "vtune " + line.words[0] + " given twice");
            p.osc_settled_ratio.emplace_back(vtune, ratio);
        } else if (key == "osc_start") {
            reader.count(line, 1);
            p.osc_start = reader.code(line, 0, 0, 31);
        } else if (key == "amp_hi") {
            reader.count(line, 2);
            int amp = reader.code(line, 0, 0, 31);
            int level = reader.code(line, 1, 0, 1);
            if (p.amp_hi.count(amp))
                reader.fail(line, "amp code " + line.words[0] + " given twice");
            p.amp_hi[amp] = level;
        } else if (key == "pump_up" || key == "pump_dn") {
            reader.count(line, 2);
            double vcp = reader.positive(line, 0);
            double amps = reader.positive(line, 1);
            (key == "pump_up" ? p.pump_up : p.pump_dn).emplace_back(vcp, amps);
        } else if (key == "pump_trim") {
            reader.count(line, 2);
            int trim = reader.code(line, 0, 0, 7);
            if (p.pump_trim.count(trim))
                reader.fail(line, "trim code " + line.words[0] + " given twice");
            p.pump_trim[trim] = reader.positive(line, 1);
        } else if (key == "pump_q") {
            reader.count(line, 2);
            double dt = reader.number(line, 0);
            double charge = reader.number(line, 1);
            // A pulse of either order longer than the edges' own spread must move charge its way
            if (std::fabs(dt) >= 0.2e-9 && charge * dt <= 0)
                reader.fail(line, "charge " + line.words[1] + " has the wrong sign for dt "
                                      + line.words[0] + " (UP first must give positive charge)");
            p.pump_q.emplace_back(dt, charge);
        } else if (key == "pump_noise_up" || key == "pump_noise_dn") {
            reader.count(line, 2);
            (key == "pump_noise_up" ? p.pump_noise_up : p.pump_noise_dn)
                .emplace_back(reader.positive(line, 0), reader.positive(line, 1));
        } else if (key == "pump_duty") {
            reader.count(line, 2);
            p.pump_duty_up = reader.positive(line, 0);
            p.pump_duty_dn = reader.positive(line, 1);
            if (p.pump_duty_up >= 1 || p.pump_duty_dn >= 1)
                reader.fail(line, "a share of the cycle must be below 1");
        } else if (key == "pump_white") {
            reader.count(line, 2);
            p.pump_white_up = reader.positive(line, 0);
            p.pump_white_dn = reader.positive(line, 1);
        } else if (key == "pfd_timing" || key == "mmd_timing" || key == "div2_timing" || key == "obuf_timing") {
            reader.count(line, 2);
            Table& table = key == "pfd_timing"   ? p.pfd_timing
                           : key == "mmd_timing" ? p.mmd_timing
                           : key == "div2_timing" ? p.div2_timing
                                                  : p.obuf_timing;
            table.emplace_back(reader.positive(line, 0), reader.positive(line, 1));
        } else if (key == "filter") {
            reader.count(line, 5);
            p.filter.r1 = reader.positive(line, 0);
            p.filter.c1 = reader.positive(line, 1);
            p.filter.c2 = reader.positive(line, 2);
            p.filter.r3 = reader.positive(line, 3);
            p.filter.c3 = reader.positive(line, 4);
        } else if (key == "pfd_reset") {
            reader.count(line, 1);
            p.pfd_reset = reader.positive(line, 0);
        } else if (key == "pfd_late") {
            reader.count(line, 1);
            p.pfd_late = reader.positive(line, 0);
        } else if (key == "mmd_latency") {
            reader.count(line, 1);
            p.mmd_latency = reader.code(line, 0, 0, 8);
        } else if (key == "fcnt_div") {
            reader.count(line, 1);
            p.fcnt_div = reader.positive(line, 0);
        } else if (key == "osc_pn" || key == "ref_pn") {
            reader.count(line, 2);
            double hz = reader.positive(line, 0);
            double level = reader.number(line, 1);
            if (level >= 0)
                reader.fail(line, "phase noise " + line.words[1] + " dBc/Hz must be negative");
            (key == "osc_pn" ? p.osc_pn : p.ref_pn).emplace_back(hz, level);
        } else if (key == "vtmon_low_set" || key == "vtmon_low_clear" || key == "vtmon_high_set"
                   || key == "vtmon_high_clear" || key == "vtmon_response") {
            reader.count(line, 1);
            double value = reader.positive(line, 0);
            if (key == "vtmon_low_set")
                p.vtmon_low_set = value;
            else if (key == "vtmon_low_clear")
                p.vtmon_low_clear = value;
            else if (key == "vtmon_high_set")
                p.vtmon_high_set = value;
            else if (key == "vtmon_high_clear")
                p.vtmon_high_clear = value;
            else
                p.vtmon_response = value;
        } else if (key == "hold_v") {
            reader.count(line, 1);
            p.hold_v = reader.positive(line, 0);
        } else if (key == "vdd") {
            reader.count(line, 1);
            p.vdd = reader.positive(line, 0);
        } else if (key == "osc_tempco") {
            reader.count(line, 1);
            p.osc_tempco = reader.number(line, 0);
            p.has_osc_tempco = true;
        } else if (key == "osc_residue") {
            reader.count(line, 1);
            p.osc_residue = reader.number(line, 0);
            if (p.osc_residue < 0)
                reader.fail(line, "'" + line.words[0] + "' must not be negative");
            p.has_osc_residue = true;
        } else if (key == "osc_trim_pull") {
            reader.count(line, 1);
            p.osc_trim_pull = reader.number(line, 0);
            if (p.osc_trim_pull < 0)
                reader.fail(line, "'" + line.words[0] + "' must not be negative");
            p.has_osc_trim_pull = true;
        } else if (key == "temp_c") {
            reader.count(line, 1);
            p.temp_c = reader.number(line, 0);
            if (p.temp_c <= -273.15)
                reader.fail(line, "below absolute zero");
        }
    }

    // Check that every required key is there
    for (const char* key : {"corner", "ref_hz", "osc", "osc_start", "amp_hi", "pump_up", "pump_dn",
                            "pump_trim", "pump_q", "pump_noise_up", "pump_noise_dn", "pump_duty",
                            "pump_white", "filter", "pfd_reset", "pfd_late", "mmd_latency", "fcnt_div", "osc_pn",
                            "ref_pn", "pfd_timing", "mmd_timing", "div2_timing", "obuf_timing", "vtmon_low_set",
                            "vtmon_low_clear", "vtmon_high_set", "vtmon_high_clear", "vtmon_response",
                            "osc_vtune_immediate"})
        if (!first_line.count(key))
            reader.fail_missing(key, "missing");

    // Sort the tables and check their reach
    auto check_table = [&](const std::string& key, Table& table, std::size_t least) {
        sort_table(table);
        if (has_duplicate(table))
            reader.fail(last_row[key], "two rows at the same abscissa");
        if (table.size() < least)
            reader.fail(last_row[key], "needs at least " + std::to_string(least) + " rows");
    };
    check_table("pump_up", p.pump_up, 2);
    check_table("pump_dn", p.pump_dn, 2);
    check_table("pump_q", p.pump_q, 4);
    check_table("pump_noise_up", p.pump_noise_up, 1);
    check_table("pump_noise_dn", p.pump_noise_dn, 1);
    check_table("osc_pn", p.osc_pn, 2);
    check_table("ref_pn", p.ref_pn, 2);
    check_table("pfd_timing", p.pfd_timing, 1);
    check_table("mmd_timing", p.mmd_timing, 1);
    check_table("div2_timing", p.div2_timing, 1);
    check_table("obuf_timing", p.obuf_timing, 1);

    const double reach = 1.2e-9 - 1e-12;
    if (p.pump_q.front().first > -reach || p.pump_q.back().first < reach)
        reader.fail(last_row["pump_q"], "must cover dt from -1.2 ns to 1.2 ns");

    bool whole_curve = false;
    for (auto& [band, curve] : p.osc) {
        sort_table(curve);
        if (has_duplicate(curve))
            reader.fail(last_row["osc"], "band " + std::to_string(band) + " has two rows at one vtune");
        for (std::size_t i = 1; i < curve.size(); ++i)
            if (curve[i].second <= curve[i - 1].second)
                reader.fail(last_row["osc"], "band " + std::to_string(band)
                                                 + " does not rise with vtune");
        if (curve.size() >= 6)
            whole_curve = true;
    }
    for (int band = 0; band < 32; ++band) {
        auto found = p.osc.find(band);
        bool at_hold = false;
        if (found != p.osc.end())
            for (auto& row : found->second)
                at_hold = at_hold || std::fabs(row.first - p.hold_v) < 1e-3;
        if (!at_hold)
            reader.fail(last_row["osc"], "band " + std::to_string(band) + " has no row at vtune "
                                             + std::to_string(p.hold_v));
    }
    if (!whole_curve)
        reader.fail(last_row["osc"], "no band has a whole curve (at least 6 points)");

    std::sort(p.osc_settled_ratio.begin(), p.osc_settled_ratio.end());

    // Check that the shares of a vtune step add up, then scale them to exactly 1
    double shares = p.osc_vtune_immediate;
    for (const auto& lag : p.osc_vtune_lag)
        shares += lag.share;
    if (std::fabs(shares - 1) > 0.005) {
        char sum[32];
        std::snprintf(sum, sizeof sum, "%.4g", shares);
        reader.fail(last_row["osc_vtune_immediate"], "the immediate and lag shares sum to " + std::string(sum)
                                                         + ", not 1 within 0.005");
    }
    p.osc_vtune_immediate /= shares;
    for (auto& lag : p.osc_vtune_lag)
        lag.share /= shares;
    std::sort(p.osc_vtune_lag.begin(), p.osc_vtune_lag.end(),
              [](const VtuneLag& a, const VtuneLag& b) { return a.tau < b.tau; });

    for (int trim = 0; trim < 8; ++trim)
        if (!p.pump_trim.count(trim))
            reader.fail(last_row["pump_trim"], "trim code " + std::to_string(trim) + " missing");

    if (p.pump_up.back().first >= p.vdd || p.pump_dn.back().first >= p.vdd)
        reader.fail(last_row["pump_up"], "pump table reaches vdd " + std::to_string(p.vdd));

    // Check that each flag's hysteresis points outward and that the window is open
    if (p.vtmon_low_set >= p.vtmon_low_clear)
        reader.fail(last_row["vtmon_low_set"], "low's set threshold must lie below its clear threshold");
    if (p.vtmon_high_set <= p.vtmon_high_clear)
        reader.fail(last_row["vtmon_high_set"], "high's set threshold must lie above its clear threshold");
    if (p.vtmon_low_clear >= p.vtmon_high_clear)
        reader.fail(last_row["vtmon_high_clear"], "the window between low's and high's clear thresholds is empty");

    if (p.pfd_late <= p.pfd_reset)
        reader.fail(last_row["pfd_late"], "late threshold must exceed the reset overlap");

    return p;
}

Parameters read_parameters(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw ParameterError(path + ": cannot open the parameter file");
    std::stringstream buffer;
    buffer << in.rdbuf();
    return parse_parameters(buffer.str(), path);
}

}  // namespace nahir
