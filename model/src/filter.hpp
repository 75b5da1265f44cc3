// Third-order loop filter
#pragma once

#include "params.hpp"

#include <vector>

namespace nahir {

// Node voltages C1 (behind R1), vcp and vtune, the nodes of the oscillator's load branches on
// vtune, and the lagged copies of vtune on their way to the tank. A state without the branch
// nodes or the copies is taken as settled, with each of them at vtune.
struct FilterState {
    FilterState() = default;
    FilterState(double vc1, double vcp, double vtune) : vc1(vc1), vcp(vcp), vtune(vtune) {}

    double vc1 = 0;
    double vcp = 0;
    double vtune = 0;
    std::vector<double> branch;
    std::vector<double> lag;
};

// Exact response of the filter to a constant pump current, through the modes of
// x' = A x + b I. A = C^-1 G is similar to a symmetric matrix, so its modes are real. The nodes
// are C1, vcp, vtune and one behind each branch of the oscillator's load, whose capacitor
// reaches vtune through tau / cap.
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

    // The state with every branch node and lagged copy at vtune, and with the lagged copies
    // alone at vtune
    FilterState settle(FilterState state) const;
    FilterState settle_lags(FilterState state) const;

    // A charge delivered at once into the vcp node
    FilterState inject(const FilterState& state, double charge) const;

    double total_capacitance() const;
    const FilterParts& parts() const { return part; }
    const std::vector<double>& rates() const { return lambda; }

private:
    std::vector<double> modal(const FilterState& state) const;
    double node_start(const FilterState& state, std::size_t node) const;
    double lag_start(const FilterState& state, std::size_t i) const;
    double lag_after(std::size_t i, double start, const std::vector<double>& z, double current,
                     double duration) const;

    FilterParts part;
    double immediate = 1;
    std::vector<VtuneLag> lag;
    std::size_t nodes = 3;
    std::vector<double> lambda;
    std::vector<std::vector<double>> to_node;   // V = C^-1/2 Q
    std::vector<std::vector<double>> to_mode;   // V^-1 = Q^T C^1/2
    std::vector<double> input;                  // V^-1 b
};

}  // namespace nahir
