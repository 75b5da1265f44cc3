// Spectra and integrals
#pragma once

#include "params.hpp"

#include <functional>
#include <vector>

namespace nahir {

// dBc/Hz from a table, straight in log frequency between rows and along the end rows' slope past them
double phase_noise_dbc(const Table& table, double hz);

// Timing density (s^2/Hz, one-sided) of a carrier at carrier_hz with L(f) in dBc/Hz
double timing_density(double dbc_hz, double carrier_hz);

// Integral of density over [low, high] on a logarithmic grid
double integrate(const std::function<double(double)>& density, double low, double high, int points = 4000);

// One-sided density of a sampled sequence (units^2/Hz), Welch with half overlap; bin k is at
// k rate / segment. The Blackman-Harris window keeps the leakage of a strong high-frequency
// part 92 dB down.
enum class Window { hann, blackman_harris };
std::vector<double> welch(const std::vector<double>& samples, double rate, std::size_t segment,
                          Window window = Window::hann);

// Density at hz from Welch bins, held at the first bin below it
double density_at(const std::vector<double>& bins, double rate, std::size_t segment, double hz);

// Largest line of a sampled phase (radians), in dBc, between low and high
double largest_line_dbc(const std::vector<double>& phase, double rate, double low, double high);

}  // namespace nahir
