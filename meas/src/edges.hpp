// Edges and integrals of sampled signals
#pragma once

#include <vector>

namespace nahir {

std::vector<double> rising_edges(const std::vector<double>& time, const std::vector<double>& value, double threshold);

double value_at(const std::vector<double>& time, const std::vector<double>& value, double at);

// time-weighted mean from one time to a later one
double mean_over(const std::vector<double>& time, const std::vector<double>& value, double from, double to);

// vtune carries the oscillator's ripple through the varactors (about 14 mV peak to peak at twice
// the oscillator's frequency), so its value at an instant is its mean over the nanosecond before
constexpr double ripple_window = 1e-9;

// mean over the ripple window before an instant, from the signal's start when the window reaches
// back past it, or the value itself at the start
double mean_before(const std::vector<double>& time, const std::vector<double>& value, double at);

double time_above(const std::vector<double>& time, const std::vector<double>& value, double threshold,
                  double from, double to);

double mean_product(const std::vector<double>& time, const std::vector<double>& first,
                    const std::vector<double>& second, double from, double to);

std::vector<double> difference(const std::vector<double>& first, const std::vector<double>& second);

}
