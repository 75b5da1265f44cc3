// Third-order loop filter
#include "filter.hpp"

#include <algorithm>
#include <cmath>
#include <utility>

namespace nahir {

namespace {

using Matrix = std::array<std::array<double, 3>, 3>;

// Cyclic Jacobi rotations of a symmetric matrix; columns of vectors are its eigenvectors
void symmetric_eigen(Matrix a, std::array<double, 3>& values, Matrix& vectors)
{
    for (int i = 0; i < 3; ++i)
        for (int j = 0; j < 3; ++j)
            vectors[i][j] = (i == j) ? 1.0 : 0.0;

    for (int sweep = 0; sweep < 60; ++sweep) {
        double off = std::fabs(a[0][1]) + std::fabs(a[0][2]) + std::fabs(a[1][2]);
        double scale = std::fabs(a[0][0]) + std::fabs(a[1][1]) + std::fabs(a[2][2]);
        if (off <= 1e-18 * scale)
            break;
        for (int p = 0; p < 2; ++p)
            for (int q = p + 1; q < 3; ++q) {
                if (a[p][q] == 0)
                    continue;
                double theta = (a[q][q] - a[p][p]) / (2 * a[p][q]);
                double t = (theta >= 0 ? 1.0 : -1.0) / (std::fabs(theta) + std::sqrt(theta * theta + 1));
                double c = 1 / std::sqrt(t * t + 1);
                double s = t * c;
                for (int k = 0; k < 3; ++k) {
                    double akp = a[k][p];
                    double akq = a[k][q];
                    a[k][p] = c * akp - s * akq;
                    a[k][q] = s * akp + c * akq;
                }
                for (int k = 0; k < 3; ++k) {
                    double apk = a[p][k];
                    double aqk = a[q][k];
                    a[p][k] = c * apk - s * aqk;
                    a[q][k] = s * apk + c * aqk;
                }
                for (int k = 0; k < 3; ++k) {
                    double vkp = vectors[k][p];
                    double vkq = vectors[k][q];
                    vectors[k][p] = c * vkp - s * vkq;
                    vectors[k][q] = s * vkp + c * vkq;
                }
            }
    }
    for (int i = 0; i < 3; ++i)
        values[i] = a[i][i];
}

// (e^(l t) - 1) / l, which is t at l = 0
double grow(double l, double t)
{
    double x = l * t;
    if (std::fabs(x) < 1e-6)
        return t * (1 + x / 2 + x * x / 6);
    return std::expm1(x) / l;
}

// (grow(l, t) - t) / l, which is t^2 / 2 at l = 0
double grow_integral(double l, double t)
{
    double x = l * t;
    if (std::fabs(x) < 1e-3)
        return t * t * (0.5 + x / 6 + x * x / 24 + x * x * x / 120);
    return (std::expm1(x) - x) / (l * l);
}

// (e^(a t) - e^(b t)) / (a - b), which is t e^(a t) at a = b
double divided(double a, double b, double t)
{
    double gap = std::fabs(a - b);
    double x = gap * t;
    double spread = x < 1e-6 ? t * (1 - x / 2 + x * x / 6) : -std::expm1(-x) / gap;
    return std::exp(std::max(a, b) * t) * spread;
}

// Second divided difference of e^(x t) over the nodes a, b and c, from the three first ones
double divided(double a, double b, double c, double ab, double bc, double ac, double t)
{
    // Sum the series about the nodes' mean when they lie close together
    double low = std::min({a, b, c});
    double high = std::max({a, b, c});
    if ((high - low) * t < 1e-2) {
        double mean = (a + b + c) / 3;
        std::array<double, 7> h{1, 0, 0, 0, 0, 0, 0};
        for (double node : {a, b, c})
            for (std::size_t k = 1; k < h.size(); ++k)
                h[k] += (node - mean) * t * h[k - 1];
        double sum = 0;
        double factorial = 2;
        for (std::size_t k = 0; k < h.size(); ++k) {
            sum += h[k] / factorial;
            factorial *= k + 3;
        }
        return std::exp(mean * t) * t * t * sum;
    }

    // Otherwise divide by the widest gap, about the middle node
    double gap_ab = std::fabs(a - b);
    double gap_ac = std::fabs(a - c);
    double gap_bc = std::fabs(b - c);
    if (gap_ab >= gap_ac && gap_ab >= gap_bc)
        return (ac - bc) / (a - b);
    if (gap_ac >= gap_bc)
        return (ab - bc) / (a - c);
    return (ab - ac) / (b - c);
}

}  // namespace

LoopFilter::LoopFilter(const FilterParts& parts, double immediate, std::vector<VtuneLag> lags)
    : part(parts), immediate(immediate), lag(std::move(lags))
{
    // Write the node equations
    //   C1 vc1'   = (vcp - vc1) / R1
    //   C2 vcp'   = I - (vcp - vc1) / R1 - (vcp - vtune) / R3
    //   C3 vtune' = (vcp - vtune) / R3
    double g1 = 1 / part.r1;
    double g3 = 1 / part.r3;
    Matrix conductance = {{{-g1, g1, 0}, {g1, -g1 - g3, g3}, {0, g3, -g3}}};
    std::array<double, 3> capacitance = {part.c1, part.c2, part.c3};

    // Symmetrise with C^-1/2 G C^-1/2
    Matrix symmetric{};
    for (int i = 0; i < 3; ++i)
        for (int j = 0; j < 3; ++j)
            symmetric[i][j] = conductance[i][j] / std::sqrt(capacitance[i] * capacitance[j]);
    Matrix q{};
    symmetric_eigen(symmetric, lambda, q);

    // Map nodes to modes and back
    for (int i = 0; i < 3; ++i)
        for (int j = 0; j < 3; ++j) {
            to_node[i][j] = q[i][j] / std::sqrt(capacitance[i]);
            to_mode[i][j] = q[j][i] * std::sqrt(capacitance[j]);
        }
    for (int i = 0; i < 3; ++i)
        input[i] = to_mode[i][1] / part.c2;
}

std::array<double, 3> LoopFilter::modal(const FilterState& state) const
{
    std::array<double, 3> z{};
    for (int i = 0; i < 3; ++i)
        z[i] = to_mode[i][0] * state.vc1 + to_mode[i][1] * state.vcp + to_mode[i][2] * state.vtune;
    return z;
}

double LoopFilter::lag_start(const FilterState& state, std::size_t i) const
{
    return i < state.lag.size() ? state.lag[i] : state.vtune;
}

// A mode's e^(l s) reaches the lag as D[l, r] / tau and its ramp grow(l, s) as D[l, 0, r] / tau,
// with r = -1 / tau. The divided differences cover a mode at the lag's own rate and the
// filter's zero mode, so neither needs a case of its own.
double LoopFilter::lag_after(std::size_t i, double start, const std::array<double, 3>& z, double current,
                             double duration) const
{
    double tau = lag[i].tau;
    double rate = -1 / tau;
    double settling = divided(0, rate, duration);
    double x = start * std::exp(rate * duration);
    for (int k = 0; k < 3; ++k) {
        double l = lambda[k];
        double through = divided(l, rate, duration);
        double ramp = divided(l, 0, rate, grow(l, duration), settling, through, duration);
        x += to_node[2][k] * (z[k] * through + input[k] * current * ramp) / tau;
    }
    return x;
}

FilterState LoopFilter::advance(const FilterState& start, double current, double duration) const
{
    auto z = modal(start);
    FilterState end;
    for (std::size_t i = 0; i < lag.size(); ++i)
        end.lag.push_back(lag_after(i, lag_start(start, i), z, current, duration));

    for (int i = 0; i < 3; ++i)
        z[i] = z[i] * std::exp(lambda[i] * duration) + input[i] * current * grow(lambda[i], duration);
    end.vc1 = to_node[0][0] * z[0] + to_node[0][1] * z[1] + to_node[0][2] * z[2];
    end.vcp = to_node[1][0] * z[0] + to_node[1][1] * z[1] + to_node[1][2] * z[2];
    end.vtune = to_node[2][0] * z[0] + to_node[2][1] * z[1] + to_node[2][2] * z[2];
    return end;
}

double LoopFilter::vtune_at(const FilterState& start, double current, double duration) const
{
    auto z = modal(start);
    double v = 0;
    for (int i = 0; i < 3; ++i)
        v += to_node[2][i]
             * (z[i] * std::exp(lambda[i] * duration) + input[i] * current * grow(lambda[i], duration));
    return v;
}

double LoopFilter::vtune_integral(const FilterState& start, double current, double duration) const
{
    auto z = modal(start);
    double v = 0;
    for (int i = 0; i < 3; ++i)
        v += to_node[2][i]
             * (z[i] * grow(lambda[i], duration) + input[i] * current * grow_integral(lambda[i], duration));
    return v;
}

double LoopFilter::tank(const FilterState& state) const
{
    double v = immediate * state.vtune;
    for (std::size_t i = 0; i < lag.size(); ++i)
        v += lag[i].share * lag_start(state, i);
    return v;
}

double LoopFilter::tank_at(const FilterState& start, double current, double duration) const
{
    if (lag.empty())
        return vtune_at(start, current, duration);
    auto z = modal(start);
    double vtune = 0;
    for (int i = 0; i < 3; ++i)
        vtune += to_node[2][i]
                 * (z[i] * std::exp(lambda[i] * duration) + input[i] * current * grow(lambda[i], duration));
    double v = immediate * vtune;
    for (std::size_t i = 0; i < lag.size(); ++i)
        v += lag[i].share * lag_after(i, lag_start(start, i), z, current, duration);
    return v;
}

FilterState LoopFilter::settle(FilterState state) const
{
    state.lag.assign(lag.size(), state.vtune);
    return state;
}

FilterState LoopFilter::inject(const FilterState& state, double charge) const
{
    FilterState next = state;
    next.vcp += charge / part.c2;
    return next;
}

double LoopFilter::total_capacitance() const
{
    return part.c1 + part.c2 + part.c3;
}

}  // namespace nahir
