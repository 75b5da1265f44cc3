// Third-order loop filter
#pragma once

#include "params.hpp"

#include <array>

namespace nahir {

// Node voltages: C1 (behind R1), vcp, vtune
struct FilterState {
    double vc1 = 0;
    double vcp = 0;
    double vtune = 0;
};

// Exact response of the filter to a constant pump current, through the modes of
// x' = A x + b I. A = C^-1 G is similar to a symmetric matrix, so its modes are real.
class LoopFilter {
public:
    explicit LoopFilter(const FilterParts& parts);

    FilterState advance(const FilterState& start, double current, double duration) const;

    // vtune after duration, and its integral over [0, duration]
    double vtune_at(const FilterState& start, double current, double duration) const;
    double vtune_integral(const FilterState& start, double current, double duration) const;

    // A charge delivered at once into the vcp node
    FilterState inject(const FilterState& state, double charge) const;

    double total_capacitance() const;
    const FilterParts& parts() const { return part; }

private:
    std::array<double, 3> modal(const FilterState& state) const;

    FilterParts part;
    std::array<double, 3> lambda{};
    std::array<std::array<double, 3>, 3> to_node{};   // V = C^-1/2 Q
    std::array<std::array<double, 3>, 3> to_mode{};   // V^-1 = Q^T C^1/2
    std::array<double, 3> input{};                    // V^-1 b
};

}  // namespace nahir
