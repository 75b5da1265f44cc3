// Loop figures at a lock point
#pragma once

#include "blocks.hpp"
#include "linear.hpp"
#include "params.hpp"

#include <cstdint>
#include <string>
#include <vector>

namespace nahir {

// Pump current of each reference cycle under the MASH's time errors, split into its straight
// part and the rest that the pump's curvature folds down
struct MashNoise {
    double rate = 0;
    std::size_t segment = 0;
    std::vector<double> total;    // A^2/Hz
    std::vector<double> linear;   // A^2/Hz
    std::vector<double> folded;   // A^2/Hz
    double balance = 0;           // mean PFD time error at which the charge balances, s
    double charge_gain = 0;       // A
};

// Accumulated modulus error S_k about its own mean, in input cycles
std::vector<double> accumulated_error(const std::vector<int>& moduli, double half_ndiv);

MashNoise mash_noise(const Pump& pump, int trim, double vcp, const std::vector<int>& moduli, double half_ndiv,
                     double ref_hz);

// The same from each cycle's time error about the balance point, in seconds
MashNoise spread_noise(const Pump& pump, int trim, double vcp, const std::vector<double>& spread, double ref_hz,
                       bool with_spectra = true);

// dQ/d(dt) about a small time error, integer mode
double local_charge_gain(const Pump& pump, int trim, double vcp, double dt);
double integer_balance(const Pump& pump, int trim, double vcp);

// Each source's jitter at the output, seconds rms. The MASH's share is its whole spectrum
// through the measured Q(dt), which holds both its linear and its folded part.
struct Jitter {
    double oscillator = 0;
    double pump = 0;
    double filter = 0;
    double mash = 0;
    double mash_linear = 0;
    double mash_folded = 0;
    double reference = 0;
    double pfd = 0;
    double divider = 0;
    double div2 = 0;
    double obuf = 0;
    double in_band = 0;   // reference, PFD, divider and pump together
    double total = 0;
};

// Timing density of each source at the output, s^2/Hz
struct OutputNoise {
    double oscillator = 0;
    double reference = 0;
    double pump = 0;
    double filter = 0;
    double mash = 0;
    double mash_linear = 0;
    double mash_folded = 0;
    double pfd = 0;
    double divider = 0;
    double div2 = 0;
    double obuf = 0;
    double total = 0;
};

OutputNoise output_noise(const Parameters& parameters, const LinearLoop& loop, double fvco, int trim,
                         const MashNoise* mash, double hz);

// Estimate at the output over [low, high], in seconds rms
Jitter jitter_estimate(const Parameters& parameters, const LinearLoop& loop, double fvco, int trim,
                       const MashNoise* mash, double low = 10e3, double high = 75e6);

struct LockPoint {
    double ndiv = 27.9;
    int band = 16;
    double vtune = 0.6;
    int trim = 4;
    bool fractional = true;
    bool dither = true;
    std::uint32_t seed = 1;
};

// Linear loop and, in fractional mode, the MASH's noise at a lock point
struct Linearised {
    LinearLoop loop;
    MashNoise mash;
    bool fractional = false;
    double fvco = 0;
};
// Without noise, only the loop's gains are found, from a shorter MASH run
Linearised linearise(const Parameters& parameters, const LockPoint& point, bool with_noise = true);

struct SweepCase {
    double ndiv = 0;
    std::string where;
    int band = 0;
    int trim = 0;
    double vtune = 0;
    double kvco = 0;
    double bandwidth = 0;
    double peaking_db = 0;
    bool reachable = true;
};

// Half a band step, one count of the 2^9 window, and the oscillator's measured temperature
// residue (osc_residue)
double landing_range(const Parameters& parameters, int band);
double band_step(const Parameters& parameters, int band);

// The band that the search lands on: nearest at the hold voltage
int nearest_band(const Parameters& parameters, double hz);

}  // namespace nahir
