// Edges and integrals of sampled signals
#pragma once

#include <vector>

namespace nahir {

std::vector<double> rising_edges(const std::vector<double>& time, const std::vector<double>& value, double threshold);

double value_at(const std::vector<double>& time, const std::vector<double>& value, double at);

// time-weighted mean from one time to a later one
double mean_over(const std::vector<double>& time, const std::vector<double>& value, double from, double to);

double time_above(const std::vector<double>& time, const std::vector<double>& value, double threshold,
                  double from, double to);

double mean_product(const std::vector<double>& time, const std::vector<double>& first,
                    const std::vector<double>& second, double from, double to);

std::vector<double> difference(const std::vector<double>& first, const std::vector<double>& second);

}
