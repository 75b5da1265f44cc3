// Model parameters
#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

namespace nahir {

// A table sorted by its first column
using Table = std::vector<std::pair<double, double>>;

// First-order lag between vtune and the tank, with its share of a vtune step
struct VtuneLag {
    double tau = 0;
    double share = 0;
};

// A branch of the oscillator's load on vtune: a capacitor to ground behind a resistor, given by
// its capacitance and time constant
struct LoadBranch {
    double tau = 0;
    double cap = 0;
};

struct FilterParts {
    double r1 = 0;
    double c1 = 0;
    double c2 = 0;
    double r3 = 0;
    double c3 = 0;

    // The oscillating varactors' load on vtune beside lf's own parts: a capacitance at once,
    // and the rest through branches as the varactors' gates return to their bias
    double load = 0;
    std::vector<LoadBranch> branches;
};

struct Parameters {
    std::string source;
    std::string corner;
    double ref_hz = 0;

    // Oscillator, frequency before the /2
    std::map<int, Table> osc;
    int osc_start = 0;
    std::map<int, int> amp_hi;
    Table osc_pn;
    double osc_tempco = 0;
    bool has_osc_tempco = false;
    double osc_residue = 0;
    bool has_osc_residue = false;

    // The oscillator's settled gain over its curve's chord, against vtune. The curves are read
    // within about 10 ns of the start, before the varactor gates and ladder taps settle; the
    // reader keeps the rows sorted, and the oscillator holds the end ratios past the ends.
    Table osc_settled_ratio;

    // How far the amplitude trim can move the oscillator after the band search, in Hz
    double osc_trim_pull = 0;
    bool has_osc_trim_pull = false;

    // Share of a vtune step that the tank sees at once, and the lags of the rest. The reader
    // scales the shares to a sum of exactly 1, so that a settled tank sees vtune itself.
    double osc_vtune_immediate = 1;
    std::vector<VtuneLag> osc_vtune_lag;

    // Pump at the default trim
    Table pump_up;
    Table pump_dn;
    std::map<int, double> pump_trim;
    Table pump_q;

    // Pump noise with each current on, and the share of a cycle in which it reaches vcp
    Table pump_noise_up;
    Table pump_noise_dn;
    double pump_duty_up = 0;
    double pump_duty_dn = 0;
    double pump_white_up = 0;   // density at the reference's harmonics, A^2/Hz
    double pump_white_dn = 0;

    // vtmon's window with its hysteresis, in volts, and its first-order response in seconds
    double vtmon_low_set = 0;
    double vtmon_low_clear = 0;
    double vtmon_high_set = 0;
    double vtmon_high_clear = 0;
    double vtmon_response = 0;

    FilterParts filter;
    double hold_v = 0.6;
    double vdd = 1.2;
    double temp_c = 27;

    double pfd_reset = 0;
    double pfd_late = 0;
    int mmd_latency = 0;
    double fcnt_div = 0;

    Table ref_pn;

    // Timing noise of the edges, s^2/Hz
    Table pfd_timing;
    Table mmd_timing;
    Table div2_timing;
    Table obuf_timing;
};

class ParameterError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// Throws ParameterError naming the file, the line and the key
Parameters read_parameters(const std::string& path);
Parameters parse_parameters(const std::string& text, const std::string& source);

// Piecewise-linear lookup, held at the ends
double interpolate(const Table& table, double x);

}  // namespace nahir
