// Oscillator and pump tables
#pragma once

#include "params.hpp"

#include <map>
#include <vector>

namespace nahir {

// Monotone cubic through the points (Fritsch and Carlson), held flat past the ends
class Monotone {
public:
    Monotone() = default;
    explicit Monotone(const Table& points);
    double operator()(double x) const;
    double slope(double x) const;
    double low() const { return x.front(); }
    double high() const { return x.back(); }
    double inverse(double value) const;

private:
    std::vector<double> x;
    std::vector<double> y;
    std::vector<double> d;
};

// Tuning curves f(band, vtune) of the oscillator, before the /2
class Oscillator {
public:
    explicit Oscillator(const Parameters& parameters);

    double frequency(int band, double vtune) const;
    double gain(int band, double vtune) const;   // Kvco, Hz/V

    // vtune at which band reaches hz; NaN when the band can't reach it
    double vtune_for(int band, double hz) const;

    double vtune_low(int band) const;
    double vtune_high(int band) const;

    // True when the band's own curve is measured (not borrowed from a neighbour)
    bool measured(int band) const;

    bool running(int amp) const { return amp >= start_code; }
    bool amplitude_high(int amp) const;

    // A read curve scaled to the settled gain, keeping its point at the hold level
    static Table settled(const Table& read, const Table& ratio, double hold_v);

private:
    const Monotone& shape_of(int band) const;

    std::map<int, Monotone> curves;
    std::map<int, double> at_hold;
    std::map<int, int> amp_hi;
    double hold_v;
    int start_code;
};

// Pump currents and the charge per cycle
class Pump {
public:
    explicit Pump(const Parameters& parameters);

    double trim_scale(int trim) const;
    double up(double vcp, int trim) const;
    double down(double vcp, int trim) const;

    // Charge into vcp for a time error dt = t(fdiv) - t(ref) at vcp, the measured Q(dt)
    // moved by the currents' change from 0.6 V
    double charge(double dt, double vcp, int trim) const;

    // Charge that the pulse currents alone leave out of charge(), given at the pulse's end
    double correction(double dt, int trim) const;

    // Noise current into vcp, averaged over a reference cycle. Each source reaches vcp for its
    // share D of the cycle, so its part that is slow against the cycle scales by D^2 and the
    // density at the reference's harmonics folds down with D (1 - D).
    double noise(double hz, int trim) const;
    double dt_low() const { return q.front().first; }
    double dt_high() const { return q.back().first; }

private:
    Table up_table;
    Table down_table;
    Table q;
    Table noise_up;
    Table noise_dn;
    double duty_up = 0;
    double duty_dn = 0;
    double white_up = 0;
    double white_dn = 0;
    std::map<int, double> scale;
    double q_vcp = 0.6;
    double vdd = 1.2;
    int default_trim = 4;
};

}  // namespace nahir
