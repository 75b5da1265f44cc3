// Loop measurements
#pragma once

#include "waveform.hpp"

#include <cstddef>
#include <ostream>
#include <string>
#include <vector>

namespace nahir {

const std::vector<std::string> default_bits = {"m4", "m3", "m2", "m1", "m0"};
const std::size_t minimum_sequence = 4096;

struct PhaseSettings {
    std::string ref = "ref";
    std::string div = "fdiv";
    std::vector<std::string> bits = default_bits;
    double threshold = 0.6;
    double ref_period = 0;
    double ratio = 0;
    int latency = -1;
    double initial_error = 0;
    double window = 1e-6;
    int average = 8;
    std::vector<int> sequence;
};

struct PhaseResult {
    double settled_error = 0;
    double e_start = 0;
    double e_end = 0;
    double moved = 0;
    bool acted = false;
    int pairs = 0;
    int window_points = 0;
};

struct CountSettings {
    std::string div = "fdiv";
    std::vector<std::string> input;
    std::vector<std::string> bits = default_bits;
    double threshold = 0.6;
    double input_threshold = 0;
    bool input_threshold_given = false;
    int latency = -1;
    int skip = 0;
    int min_cycles = -1;
};

struct CountResult {
    int errors = 0;
    int cycles_checked = 0;
};

struct SignSettings {
    std::string up = "up";
    std::string dn = "dn";
    std::string vtune = "vtune";
    double threshold = 0.6;
    int applied_sign = 0;
    double from = 0;
    double to = 0;
    bool from_given = false;
    bool to_given = false;
};

struct SignResult {
    int correction_sign = -1;
    double up_minus_dn = 0;
    double vtune_change = 0;
    int up_pulses = 0;
    int dn_pulses = 0;
};

struct Supply {
    std::string name;
    std::string current;
    std::string voltage;
};

struct PowerSettings {
    std::vector<Supply> supplies;
    double from = 0;
    double to = 0;
    bool from_given = false;
    bool to_given = false;
};

struct PowerResult {
    double total = 0;
    std::vector<double> supply_power;
};

// modulus meant for each fdiv cycle, -1 where the latency leaves it unknown
std::vector<int> cycle_moduli(const Waveform& wave, const std::vector<double>& div_edges,
                              const std::vector<std::string>& bits, double threshold, int latency);
void check_modulus(int modulus, double at);

// moduli of a run of the MASH alone from its reset, one a line
std::vector<int> read_sequence(const std::string& path);

PhaseResult measure_phase(const Waveform& wave, const PhaseSettings& settings, std::ostream& log);
CountResult measure_count(const Waveform& wave, const CountSettings& settings, std::ostream& log);
SignResult measure_sign(const Waveform& wave, const SignSettings& settings, std::ostream& log);
PowerResult measure_power(const Waveform& wave, const PowerSettings& settings, std::ostream& log);

}
