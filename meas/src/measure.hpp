// Loop measurements
#pragma once

#include "waveform.hpp"

#include <cstddef>
#include <ostream>
#include <string>
#include <utility>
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

struct FrequencySettings {
    std::vector<std::string> signal;
    double threshold = 0.6;
    double window = 5e-9;
    double from = 0;
    double to = 0;
};

struct FrequencyPoint {
    double time = 0;
    double hz = 0;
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

struct AlignSettings {
    std::string ref = "ref";
    std::string div = "fdiv";
    std::string vtune = "vtune";
    std::string vcp = "vcp";
    std::string c1 = "c1top";
    std::string aligned = "aligned";
    std::vector<std::string> bits = default_bits;
    double threshold = 0.6;
    std::vector<int> sequence;
    int latency = 0;
    int step_edge = 0;
};

struct AlignResult {
    double t0 = 0;
    double stop = 0;
    double v_c1 = 0;
    double v_vcp = 0;
    double v_vtune = 0;
    double osc_hz = 0;
    double osc_vtune = 0;
    int mash_cycles = 0;
    std::vector<double> ref_edges;
};

struct AgreementSettings {
    std::string ref = "ref";
    std::string div = "fdiv";
    std::string vtune = "vtune";
    std::string aligned = "aligned";
    std::vector<std::string> bits = default_bits;
    double threshold = 0.6;
    int latency = -1;
    int step_edge = 0;
};

// reference edges with vtune just before each, fdiv edges with the modulus of the cycle each ends,
// and the model's samples of vtune
struct Response {
    double t0 = 0;
    std::vector<double> ref_time;
    std::vector<double> ref_vtune;
    std::vector<double> div_time;
    std::vector<int> div_modulus;
    std::vector<double> vtune_time;
    std::vector<double> vtune_value;
};

struct StepFigures {
    double applied = 0;
    double proportional = 0;
    double slope = 0;
    double frequency = 0;
};

struct AgreementResult {
    StepFigures model;
    StepFigures transistor;
    double proportional = 0;
    double slope = 0;
    double frequency = 0;
    double worst = 0;
};

// modulus meant for each fdiv cycle, -1 where the latency leaves it unknown
std::vector<int> cycle_moduli(const Waveform& wave, const std::vector<double>& div_edges,
                              const std::vector<std::string>& bits, double threshold, int latency);
void check_modulus(int modulus, double at);

// moduli of a run of the MASH alone from its reset, one a line
std::vector<int> read_sequence(const std::string& path);

// long-run mean of the sequence's accumulated modulus error, in cycles
double sequence_mean(const std::vector<int>& sequence, double ratio);

PhaseResult measure_phase(const Waveform& wave, const PhaseSettings& settings, std::ostream& log);
CountResult measure_count(const Waveform& wave, const CountSettings& settings, std::ostream& log);
SignResult measure_sign(const Waveform& wave, const SignSettings& settings, std::ostream& log);
SignResult measure_sign_pair(const Waveform& stepped, const Waveform& base, const SignSettings& settings,
                             std::ostream& log);
PowerResult measure_power(const Waveform& wave, const PowerSettings& settings, std::ostream& log);
std::vector<FrequencyPoint> measure_frequency(const Waveform& wave, const FrequencySettings& settings);

AlignResult measure_align(const Waveform& wave, const AlignSettings& settings, std::ostream& log);
Response transistor_response(const Waveform& wave, const AgreementSettings& settings);
Response read_model_response(const std::string& path, double t0);

// the model's two responses, vtune read as on the transistor runs at the same instants
std::pair<Response, Response> model_pair(const std::string& stepped_path, const std::string& base_path, double t0);
// responses of a stepped run and a run without the step, vtune read at the same instants in both
std::pair<Response, Response> transistor_pair(const Waveform& stepped, const Waveform& base,
                                              const AgreementSettings& settings);
StepFigures step_difference(const Response& stepped, const Response& base, int step_edge, const std::string& source);
AgreementResult compare_step(const StepFigures& model, const StepFigures& transistor);

}
