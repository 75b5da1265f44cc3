// Third-order loop filter
#include "filter.hpp"

#include <algorithm>
#include <array>
#include <cmath>
#include <utility>

namespace nahir {

namespace {

using Matrix = std::vector<std::vector<double>>;

// Cyclic Jacobi rotations of a symmetric matrix; columns of vectors are its eigenvectors
void symmetric_eigen(Matrix a, std::vector<double>& values, Matrix& vectors)
{
    std::size_t n = a.size();
    vectors.assign(n, std::vector<double>(n, 0.0));
    for (std::size_t i = 0; i < n; ++i)
        vectors[i][i] = 1.0;

    for (int sweep = 0; sweep < 60; ++sweep) {
        double off = 0;
        double scale = 0;
        for (std::size_t p = 0; p < n; ++p) {
            scale += std::fabs(a[p][p]);
            for (std::size_t q = p + 1; q < n; ++q)
                off += std::fabs(a[p][q]);
        }
        if (off <= 1e-18 * scale)
            break;
        for (std::size_t p = 0; p + 1 < n; ++p)
            for (std::size_t q = p + 1; q < n; ++q) {
                if (a[p][q] == 0)
                    continue;
                double theta = (a[q][q] - a[p][p]) / (2 * a[p][q]);
                double t = (theta >= 0 ? 1.0 : -1.0) / (std::fabs(theta) + std::sqrt(theta * theta + 1));
                double c = 1 / std::sqrt(t * t + 1);
                double s = t * c;
                for (std::size_t k = 0; k < n; ++k) {
                    double akp = a[k][p];
                    double akq = a[k][q];
                    a[k][p] = c * akp - s * akq;
                    a[k][q] = s * akp + c * akq;
                }
                for (std::size_t k = 0; k < n; ++k) {
                    double apk = a[p][k];
                    double aqk = a[q][k];
                    a[p][k] = c * apk - s * aqk;
                    a[q][k] = s * apk + c * aqk;
                }
                for (std::size_t k = 0; k < n; ++k) {
                    double vkp = vectors[k][p];
                    double vkq = vectors[k][q];
                    vectors[k][p] = c * vkp - s * vkq;
                    vectors[k][q] = s * vkp + c * vkq;
                }
            }
    }
    values.resize(n);
    for (std::size_t i = 0; i < n; ++i)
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
    : part(parts), immediate(immediate), lag(std::move(lags)), nodes(3 + parts.branches.size())
{
    // Write the node equations
    //   C1 vc1'                 = (vcp - vc1) / R1
    //   C2 vcp'                 = I - (vcp - vc1) / R1 - (vcp - vtune) / R3
    //   (C3 + load) vtune'      = (vcp - vtune) / R3 - sum cap_k x_k'
    //   cap_k x_k'              = cap_k (vtune - x_k) / tau_k
    double g1 = 1 / part.r1;
    double g3 = 1 / part.r3;
    Matrix conductance(nodes, std::vector<double>(nodes, 0.0));
    std::vector<double> capacitance = {part.c1, part.c2, part.c3 + part.load};
    auto connect = [&](std::size_t a, std::size_t b, double g) {
        conductance[a][a] -= g;
        conductance[b][b] -= g;
        conductance[a][b] += g;
        conductance[b][a] += g;
    };
    connect(0, 1, g1);
    connect(1, 2, g3);
    for (std::size_t k = 0; k < part.branches.size(); ++k) {
        connect(2, 3 + k, part.branches[k].cap / part.branches[k].tau);
        capacitance.push_back(part.branches[k].cap);
    }

    // Symmetrise with C^-1/2 G C^-1/2
    Matrix symmetric(nodes, std::vector<double>(nodes));
    for (std::size_t i = 0; i < nodes; ++i)
        for (std::size_t j = 0; j < nodes; ++j)
            symmetric[i][j] = conductance[i][j] / std::sqrt(capacitance[i] * capacitance[j]);
    Matrix q;
    symmetric_eigen(symmetric, lambda, q);

    // Map nodes to modes and back
    to_node.assign(nodes, std::vector<double>(nodes));
    to_mode.assign(nodes, std::vector<double>(nodes));
    for (std::size_t i = 0; i < nodes; ++i)
        for (std::size_t j = 0; j < nodes; ++j) {
            to_node[i][j] = q[i][j] / std::sqrt(capacitance[i]);
            to_mode[i][j] = q[j][i] * std::sqrt(capacitance[j]);
        }
    input.resize(nodes);
    for (std::size_t i = 0; i < nodes; ++i)
        input[i] = to_mode[i][1] / part.c2;
}

double LoopFilter::node_start(const FilterState& state, std::size_t node) const
{
    if (node == 0)
        return state.vc1;
    if (node == 1)
        return state.vcp;
    if (node == 2)
        return state.vtune;
    std::size_t k = node - 3;
    return k < state.branch.size() ? state.branch[k] : state.vtune;
}

std::vector<double> LoopFilter::modal(const FilterState& state) const
{
    std::vector<double> z(nodes, 0.0);
    for (std::size_t j = 0; j < nodes; ++j) {
        double v = node_start(state, j);
        for (std::size_t i = 0; i < nodes; ++i)
            z[i] += to_mode[i][j] * v;
    }
    return z;
}

double LoopFilter::lag_start(const FilterState& state, std::size_t i) const
{
    return i < state.lag.size() ? state.lag[i] : state.vtune;
}

// A mode's e^(l s) reaches the lag as D[l, r] / tau and its ramp grow(l, s) as D[l, 0, r] / tau,
// with r = -1 / tau. The divided differences cover a mode at the lag's own rate and the
// filter's zero mode, so neither needs a case of its own.
double LoopFilter::lag_after(std::size_t i, double start, const std::vector<double>& z, double current,
                             double duration) const
{
    double tau = lag[i].tau;
    double rate = -1 / tau;
    double settling = divided(0, rate, duration);
    double x = start * std::exp(rate * duration);
    for (std::size_t k = 0; k < nodes; ++k) {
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

    for (std::size_t i = 0; i < nodes; ++i)
        z[i] = z[i] * std::exp(lambda[i] * duration) + input[i] * current * grow(lambda[i], duration);
    std::vector<double> v(nodes, 0.0);
    for (std::size_t i = 0; i < nodes; ++i)
        for (std::size_t k = 0; k < nodes; ++k)
            v[i] += to_node[i][k] * z[k];
    end.vc1 = v[0];
    end.vcp = v[1];
    end.vtune = v[2];
    end.branch.assign(v.begin() + 3, v.end());
    return end;
}

double LoopFilter::vtune_at(const FilterState& start, double current, double duration) const
{
    auto z = modal(start);
    double v = 0;
    for (std::size_t i = 0; i < nodes; ++i)
        v += to_node[2][i]
             * (z[i] * std::exp(lambda[i] * duration) + input[i] * current * grow(lambda[i], duration));
    return v;
}

double LoopFilter::vtune_integral(const FilterState& start, double current, double duration) const
{
    auto z = modal(start);
    double v = 0;
    for (std::size_t i = 0; i < nodes; ++i)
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
    for (std::size_t i = 0; i < nodes; ++i)
        vtune += to_node[2][i]
                 * (z[i] * std::exp(lambda[i] * duration) + input[i] * current * grow(lambda[i], duration));
    double v = immediate * vtune;
    for (std::size_t i = 0; i < lag.size(); ++i)
        v += lag[i].share * lag_after(i, lag_start(start, i), z, current, duration);
    return v;
}

FilterState LoopFilter::settle(FilterState state) const
{
    state.branch.assign(part.branches.size(), state.vtune);
    return settle_lags(state);
}

FilterState LoopFilter::settle_lags(FilterState state) const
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
    double total = part.c1 + part.c2 + part.c3 + part.load;
    for (const auto& branch : part.branches)
        total += branch.cap;
    return total;
}

}  // namespace nahir
