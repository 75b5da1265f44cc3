// Third-order loop filter
#pragma once

#include "params.hpp"

#include <array>
#include <vector>

namespace nahir {

// Node voltages C1 (behind R1), vcp and vtune, and the lagged copies of vtune on their way to
// the tank. A state without the copies is taken as settled, with each copy at vtune.
struct FilterState {
    FilterState() = default;
    FilterState(double vc1, double vcp, double vtune) : vc1(vc1), vcp(vcp), vtune(vtune) {}

    double vc1 = 0;
    double vcp = 0;
    double vtune = 0;
    std::vector<double> lag;
};

// Exact response of the filter to a constant pump current, through the modes of
// x' = A x + b I. A = C^-1 G is similar to a symmetric matrix, so its modes are real.
// The tank sees v = a vtune + sum b_i x_i, with x_i' = (vtune - x_i) / tau_i.
class LoopFilter {
public:
    explicit LoopFilter(const FilterParts& parts, double immediate = 1, std::vector<VtuneLag> lags = {});

    FilterState advance(const FilterState& start, double current, double duration) const;

    // vtune after duration, and its integral over [0, duration]
    double vtune_at(const FilterState& start, double current, double duration) const;
    double vtune_integral(const FilterState& start, double current, double duration) const;

    // The voltage that the tank sees, now and after duration
    double tank(const FilterState& state) const;
    double tank_at(const FilterState& start, double current, double duration) const;

    // The state with every lagged copy at vtune
    FilterState settle(FilterState state) const;

    // A charge delivered at once into the vcp node
    FilterState inject(const FilterState& state, double charge) const;

    double total_capacitance() const;
    const FilterParts& parts() const { return part; }
    const std::array<double, 3>& rates() const { return lambda; }

private:
    std::array<double, 3> modal(const FilterState& state) const;
    double lag_start(const FilterState& state, std::size_t i) const;
    double lag_after(std::size_t i, double start, const std::array<double, 3>& z, double current,
                     double duration) const;

    FilterParts part;
    double immediate = 1;
    std::vector<VtuneLag> lag;
    std::array<double, 3> lambda{};
    std::array<std::array<double, 3>, 3> to_node{};   // V = C^-1/2 Q
    std::array<std::array<double, 3>, 3> to_mode{};   // V^-1 = Q^T C^1/2
    std::array<double, 3> input{};                    // V^-1 b
};

}  // namespace nahir
