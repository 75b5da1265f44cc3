// Spectra and integrals
#include "noise.hpp"

#include <algorithm>
#include <cmath>
#include <complex>
#include <stdexcept>

namespace nahir {

namespace {

constexpr double pi = 3.14159265358979323846;

void fft(std::vector<std::complex<double>>& a)
{
    std::size_t n = a.size();
    if (n == 0 || (n & (n - 1)) != 0)
        throw std::invalid_argument("fft length must be a power of two");

    // Reorder by bit reversal, then run the butterflies
    for (std::size_t i = 1, j = 0; i < n; ++i) {
        std::size_t bit = n >> 1;
        for (; j & bit; bit >>= 1)
            j ^= bit;
        j ^= bit;
        if (i < j)
            std::swap(a[i], a[j]);
    }
    for (std::size_t length = 2; length <= n; length <<= 1) {
        double angle = -2 * pi / length;
        std::complex<double> root(std::cos(angle), std::sin(angle));
        for (std::size_t i = 0; i < n; i += length) {
            std::complex<double> w(1);
            for (std::size_t k = 0; k < length / 2; ++k) {
                auto even = a[i + k];
                auto odd = a[i + k + length / 2] * w;
                a[i + k] = even + odd;
                a[i + k + length / 2] = even - odd;
                w *= root;
            }
        }
    }
}

std::vector<double> hann(std::size_t n)
{
    std::vector<double> w(n);
    for (std::size_t i = 0; i < n; ++i)
        w[i] = 0.5 - 0.5 * std::cos(2 * pi * i / n);
    return w;
}

std::vector<double> blackman_harris(std::size_t n)
{
    std::vector<double> w(n);
    for (std::size_t i = 0; i < n; ++i) {
        double x = 2 * pi * i / n;
        w[i] = 0.35875 - 0.48829 * std::cos(x) + 0.14128 * std::cos(2 * x) - 0.01168 * std::cos(3 * x);
    }
    return w;
}

}  // namespace

double phase_noise_dbc(const Table& table, double hz)
{
    if (table.size() == 1)
        return table.front().second;
    std::size_t i = 0;
    if (hz <= table.front().first)
        i = 0;
    else if (hz >= table.back().first)
        i = table.size() - 2;
    else
        while (table[i + 1].first < hz)
            ++i;
    double x0 = std::log10(table[i].first);
    double x1 = std::log10(table[i + 1].first);
    double share = (std::log10(hz) - x0) / (x1 - x0);
    return table[i].second + share * (table[i + 1].second - table[i].second);
}

double timing_density(double dbc_hz, double carrier_hz)
{
    double phase = 2 * std::pow(10.0, dbc_hz / 10);
    double omega = 2 * pi * carrier_hz;
    return phase / (omega * omega);
}

double integrate(const std::function<double(double)>& density, double low, double high, int points)
{
    double step = std::log(high / low) / points;
    double sum = 0;
    double previous = density(low) * low;
    for (int i = 1; i <= points; ++i) {
        double hz = low * std::exp(step * i);
        double value = density(hz) * hz;
        sum += (previous + value) / 2 * step;
        previous = value;
    }
    return sum;
}

std::vector<double> welch(const std::vector<double>& samples, double rate, std::size_t segment, Window shape)
{
    if (samples.size() < segment)
        throw std::invalid_argument("sequence shorter than one Welch segment");
    auto window = shape == Window::hann ? hann(segment) : blackman_harris(segment);
    double power = 0;
    for (double w : window)
        power += w * w;

    // Average the periodograms of half-overlapped segments
    std::vector<double> bins(segment / 2 + 1, 0);
    std::size_t count = 0;
    for (std::size_t start = 0; start + segment <= samples.size(); start += segment / 2) {
        // Remove the window-weighted mean, or the segment's DC fills the lowest bins
        double mean = 0;
        double weight = 0;
        for (std::size_t i = 0; i < segment; ++i) {
            mean += samples[start + i] * window[i];
            weight += window[i];
        }
        mean /= weight;
        std::vector<std::complex<double>> a(segment);
        for (std::size_t i = 0; i < segment; ++i)
            a[i] = (samples[start + i] - mean) * window[i];
        fft(a);
        for (std::size_t k = 0; k < bins.size(); ++k) {
            double scale = (k == 0 || k == segment / 2) ? 1 : 2;
            bins[k] += scale * std::norm(a[k]) / (rate * power);
        }
        ++count;
    }
    for (double& b : bins)
        b /= count;
    return bins;
}

double density_at(const std::vector<double>& bins, double rate, std::size_t segment, double hz)
{
    double spacing = rate / segment;
    double position = hz / spacing;
    std::size_t k = static_cast<std::size_t>(std::floor(position));
    if (k < 1)
        return bins[1];
    if (k + 1 >= bins.size())
        return bins.back();
    double share = position - k;
    return bins[k] + share * (bins[k + 1] - bins[k]);
}

double largest_line_dbc(const std::vector<double>& phase, double rate, double low, double high)
{
    std::size_t n = 1;
    while (n * 2 <= phase.size())
        n *= 2;
    if (n < 256)
        throw std::invalid_argument("too few samples for a spur search");
    auto window = hann(n);
    double gain = 0;
    for (double w : window)
        gain += w;

    // Use the last n samples, the settled end of the run, less their window-weighted mean
    std::size_t start = phase.size() - n;
    double mean = 0;
    for (std::size_t i = 0; i < n; ++i)
        mean += phase[start + i] * window[i];
    mean /= gain;
    std::vector<std::complex<double>> a(n);
    for (std::size_t i = 0; i < n; ++i)
        a[i] = (phase[start + i] - mean) * window[i];
    fft(a);

    // A tone of peak phase b gives sidebands of b / 2 each
    double worst = -400;
    for (std::size_t k = 1; k < n / 2; ++k) {
        double hz = k * rate / n;
        if (hz < low || hz > high)
            continue;
        double peak = 2 * std::abs(a[k]) / gain;
        worst = std::max(worst, 20 * std::log10(std::max(peak / 2, 1e-30)));
    }
    return worst;
}

}  // namespace nahir
