// Linear loop at a lock point
#pragma once

#include "params.hpp"

#include <complex>
#include <vector>

namespace nahir {

using Complex = std::complex<double>;

// Timings are deviations of edge times in seconds, positive late.
//   pump:        I = (charge_gain / T_ref) (x_out - x_ref) + i_n
//   filter:      vtune = Z I + Z1 e1 + Z3 e3   (e1, e3 in series with R1 and R3)
//   oscillator:  x_out = -(T_ref / N) (K(s) / s) vtune + x_osc
//   K(s) = Kvco (a + sum b_i / (1 + s tau_i))
struct LinearLoop {
    FilterParts filter;
    double charge_gain = 0;   // dQ/d(dt), amperes
    double kvco = 0;          // Hz/V, before the /2, static slope
    double ndiv = 28;
    double ref_hz = 150e6;

    // Share a of a vtune step that the tank sees at once, and the lags of the rest
    double immediate = 1;
    std::vector<VtuneLag> lags;

    // vtune per source at f, pump current zero for e1 and e3
    Complex impedance(double hz) const;
    Complex from_r1(double hz) const;
    Complex from_r3(double hz) const;

    // K(s), Hz/V
    Complex tuning_gain(double hz) const;

    Complex open_loop(double hz) const;
    Complex closed_loop(double hz) const;   // x_out / x_ref
    Complex error(double hz) const;         // x_out / x_osc

    // x_out per source
    Complex pump_to_output(double hz) const;
    Complex r1_to_output(double hz) const;
    Complex r3_to_output(double hz) const;

    double bandwidth() const;     // -3 dB of the closed loop, Hz
    double peaking_db() const;
    double crossover() const;     // |L| = 1, Hz
    double phase_margin() const;  // degrees

    // x_out after a step of x_ref by one second, at each time
    std::vector<double> step_response(const std::vector<double>& times) const;
};

}  // namespace nahir
