// Linear loop at a lock point
#include "linear.hpp"

#include <algorithm>
#include <array>
#include <cmath>

namespace nahir {

namespace {

constexpr double pi = 3.14159265358979323846;

// Node voltages (c1, vcp, vtune) of the filter for injections at each node
std::array<Complex, 3> solve_filter(const FilterParts& part, double hz, const std::array<Complex, 3>& rhs)
{
    Complex s(0, 2 * pi * hz);
    double g1 = 1 / part.r1;
    double g3 = 1 / part.r3;

    // the oscillator's load on vtune, each branch a capacitor behind tau / cap
    Complex load = s * part.load;
    for (const auto& branch : part.branches)
        load += s * branch.cap / (1.0 + s * branch.tau);
    Complex a[3][3] = {{s * part.c1 + g1, -g1, 0},
                       {-g1, s * part.c2 + g1 + g3, -g3},
                       {0, -g3, s * part.c3 + load + g3}};
    std::array<Complex, 3> b = rhs;

    // Eliminate without pivoting, the matrix being diagonally dominant
    for (int k = 0; k < 3; ++k)
        for (int i = k + 1; i < 3; ++i) {
            Complex factor = a[i][k] / a[k][k];
            for (int j = k; j < 3; ++j)
                a[i][j] -= factor * a[k][j];
            b[i] -= factor * b[k];
        }
    std::array<Complex, 3> x;
    for (int i = 2; i >= 0; --i) {
        Complex sum = b[i];
        for (int j = i + 1; j < 3; ++j)
            sum -= a[i][j] * x[j];
        x[i] = sum / a[i][i];
    }
    return x;
}

}  // namespace

Complex LinearLoop::impedance(double hz) const
{
    return solve_filter(filter, hz, {0.0, 1.0, 0.0})[2];
}

Complex LinearLoop::from_r1(double hz) const
{
    double g1 = 1 / filter.r1;
    return solve_filter(filter, hz, {-g1, g1, 0.0})[2];
}

Complex LinearLoop::from_r3(double hz) const
{
    double g3 = 1 / filter.r3;
    return solve_filter(filter, hz, {0.0, g3, -g3})[2];
}

Complex LinearLoop::tuning_gain(double hz) const
{
    Complex s(0, 2 * pi * hz);
    Complex share = immediate;
    for (const auto& lag : lags)
        share += lag.share / (1.0 + s * lag.tau);
    return kvco * share;
}

Complex LinearLoop::open_loop(double hz) const
{
    Complex s(0, 2 * pi * hz);
    return charge_gain * impedance(hz) * tuning_gain(hz) / (ndiv * s);
}

Complex LinearLoop::closed_loop(double hz) const
{
    Complex l = open_loop(hz);
    return l / (1.0 + l);
}

Complex LinearLoop::error(double hz) const
{
    return 1.0 / (1.0 + open_loop(hz));
}

Complex LinearLoop::pump_to_output(double hz) const
{
    double ref_period = 1 / ref_hz;
    return -closed_loop(hz) * ref_period / charge_gain;
}

Complex LinearLoop::r1_to_output(double hz) const
{
    Complex s(0, 2 * pi * hz);
    Complex to_output = -(tuning_gain(hz) / (ref_hz * ndiv)) / s;
    return to_output * from_r1(hz) * error(hz);
}

Complex LinearLoop::r3_to_output(double hz) const
{
    Complex s(0, 2 * pi * hz);
    Complex to_output = -(tuning_gain(hz) / (ref_hz * ndiv)) / s;
    return to_output * from_r3(hz) * error(hz);
}

double LinearLoop::peaking_db() const
{
    double worst = 0;
    for (double hz = 1e3; hz < 1e9; hz *= 1.002)
        worst = std::max(worst, 20 * std::log10(std::abs(closed_loop(hz))));
    return worst;
}

double LinearLoop::bandwidth() const
{
    const double edge = 1 / std::sqrt(2.0);

    // Find the last -3 dB crossing on a fine grid, then bisect
    double below = 0;
    double previous = 1e3;
    for (double hz = 1e3; hz < 1e9; hz *= 1.002) {
        if (std::abs(closed_loop(previous)) >= edge && std::abs(closed_loop(hz)) < edge)
            below = previous;
        previous = hz;
    }
    if (below == 0)
        return 0;
    double low = below;
    double high = below * 1.002;
    for (int i = 0; i < 60; ++i) {
        double middle = std::sqrt(low * high);
        (std::abs(closed_loop(middle)) >= edge ? low : high) = middle;
    }
    return std::sqrt(low * high);
}

double LinearLoop::crossover() const
{
    double low = 1e3;
    double high = 1e9;
    for (int i = 0; i < 100; ++i) {
        double middle = std::sqrt(low * high);
        (std::abs(open_loop(middle)) > 1 ? low : high) = middle;
    }
    return std::sqrt(low * high);
}

double LinearLoop::phase_margin() const
{
    return 180 + std::arg(open_loop(crossover())) * 180 / pi;
}

std::vector<double> LinearLoop::step_response(const std::vector<double>& times) const
{
    // States c1, vcp, vtune, x_out, the lags and the nodes of the load's branches; x_ref is one
    // second from t = 0
    using State = std::vector<double>;
    const auto& branches = filter.branches;
    std::size_t first_branch = 4 + lags.size();
    std::size_t count = first_branch + branches.size();
    double g1 = 1 / filter.r1;
    double g3 = 1 / filter.r3;
    double gain = charge_gain * ref_hz;
    double slope = kvco / (ref_hz * ndiv);
    auto derivative = [&](const State& y, State& dy) {
        double current = gain * (y[3] - 1.0);
        double tank = immediate * y[2];
        for (std::size_t i = 0; i < lags.size(); ++i) {
            tank += lags[i].share * y[4 + i];
            dy[4 + i] = (y[2] - y[4 + i]) / lags[i].tau;
        }
        double into_branches = 0;
        for (std::size_t k = 0; k < branches.size(); ++k) {
            double flow = branches[k].cap * (y[2] - y[first_branch + k]) / branches[k].tau;
            dy[first_branch + k] = flow / branches[k].cap;
            into_branches += flow;
        }
        dy[0] = g1 * (y[1] - y[0]) / filter.c1;
        dy[1] = (current - g1 * (y[1] - y[0]) - g3 * (y[1] - y[2])) / filter.c2;
        dy[2] = (g3 * (y[1] - y[2]) - into_branches) / (filter.c3 + filter.load);
        dy[3] = -slope * tank;
    };

    // Integrate with fixed RK4 steps well under the fastest mode
    double vtune_cap = filter.c3 + filter.load;
    double fastest = std::max({g1 / filter.c2, g3 / vtune_cap, g3 / filter.c2, gain * slope});
    for (const auto& lag : lags)
        fastest = std::max(fastest, 1 / lag.tau);
    for (const auto& branch : branches)
        fastest = std::max(fastest, (1 + branch.cap / vtune_cap) / branch.tau);
    double h = 0.02 / fastest;
    State y(count, 0.0);
    State k1(count), k2(count), k3(count), k4(count), probe(count);
    double t = 0;
    std::vector<double> result;
    for (double target : times) {
        while (t < target) {
            double step = std::min(h, target - t);
            derivative(y, k1);
            for (std::size_t i = 0; i < count; ++i)
                probe[i] = y[i] + step / 2 * k1[i];
            derivative(probe, k2);
            for (std::size_t i = 0; i < count; ++i)
                probe[i] = y[i] + step / 2 * k2[i];
            derivative(probe, k3);
            for (std::size_t i = 0; i < count; ++i)
                probe[i] = y[i] + step * k3[i];
            derivative(probe, k4);
            for (std::size_t i = 0; i < count; ++i)
                y[i] += step / 6 * (k1[i] + 2 * k2[i] + 2 * k3[i] + k4[i]);
            t += step;
        }
        result.push_back(y[3]);
    }
    return result;
}

}  // namespace nahir
