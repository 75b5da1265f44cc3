// Oscillator and pump tables
#include "blocks.hpp"

#include <algorithm>
#include <cmath>
#include <limits>

namespace nahir {

Monotone::Monotone(const Table& points)
{
    for (auto& [px, py] : points) {
        x.push_back(px);
        y.push_back(py);
    }
    std::size_t n = x.size();
    d.assign(n, 0);
    if (n < 2)
        return;

    // Take secant slopes, then limit them at each point
    std::vector<double> secant(n - 1);
    for (std::size_t i = 0; i + 1 < n; ++i)
        secant[i] = (y[i + 1] - y[i]) / (x[i + 1] - x[i]);
    d[0] = secant[0];
    d[n - 1] = secant[n - 2];
    for (std::size_t i = 1; i + 1 < n; ++i)
        d[i] = (secant[i - 1] * secant[i] <= 0) ? 0 : (secant[i - 1] + secant[i]) / 2;
    for (std::size_t i = 0; i + 1 < n; ++i) {
        if (secant[i] == 0) {
            d[i] = d[i + 1] = 0;
            continue;
        }
        double a = d[i] / secant[i];
        double b = d[i + 1] / secant[i];
        double r = a * a + b * b;
        if (r > 9) {
            double t = 3 / std::sqrt(r);
            d[i] = t * a * secant[i];
            d[i + 1] = t * b * secant[i];
        }
    }
}

double Monotone::operator()(double at) const
{
    if (x.size() == 1 || at <= x.front())
        return y.front();
    if (at >= x.back())
        return y.back();
    std::size_t i = std::upper_bound(x.begin(), x.end(), at) - x.begin() - 1;
    double h = x[i + 1] - x[i];
    double t = (at - x[i]) / h;
    double t2 = t * t;
    double t3 = t2 * t;
    return (2 * t3 - 3 * t2 + 1) * y[i] + (t3 - 2 * t2 + t) * h * d[i] + (-2 * t3 + 3 * t2) * y[i + 1]
           + (t3 - t2) * h * d[i + 1];
}

double Monotone::slope(double at) const
{
    if (x.size() == 1 || at < x.front() || at > x.back())
        return 0;
    std::size_t i = std::min<std::size_t>(std::upper_bound(x.begin(), x.end(), at) - x.begin() - 1,
                                          x.size() - 2);
    double h = x[i + 1] - x[i];
    double t = (at - x[i]) / h;
    double t2 = t * t;
    return (6 * t2 - 6 * t) / h * y[i] + (3 * t2 - 4 * t + 1) * d[i] + (-6 * t2 + 6 * t) / h * y[i + 1]
           + (3 * t2 - 2 * t) * d[i + 1];
}

double Monotone::inverse(double value) const
{
    if (x.size() < 2 || value < y.front() || value > y.back())
        return std::numeric_limits<double>::quiet_NaN();
    double low = x.front();
    double high = x.back();
    for (int i = 0; i < 100 && high - low > 1e-12; ++i) {
        double middle = (low + high) / 2;
        ((*this)(middle) < value ? low : high) = middle;
    }
    return (low + high) / 2;
}

Oscillator::Oscillator(const Parameters& parameters)
    : amp_hi(parameters.amp_hi), hold_v(parameters.hold_v), start_code(parameters.osc_start)
{
    for (auto& [band, curve] : parameters.osc) {
        for (auto& row : curve)
            if (std::fabs(row.first - hold_v) < 1e-3)
                at_hold[band] = row.second;
        if (curve.size() >= 6)
            curves.emplace(band, Monotone(settled(curve, parameters.osc_settled_ratio, hold_v)));
    }
}

// A curve as the settled oscillator follows it: each step between two read points scaled by
// the settled ratio at its middle, from the point at the hold level, which stays as read
Table Oscillator::settled(const Table& read, const Table& ratio, double hold_v)
{
    if (ratio.empty())
        return read;
    Table curve = read;
    std::sort(curve.begin(), curve.end());
    std::size_t hold = 0;
    for (std::size_t i = 0; i < curve.size(); ++i)
        if (std::fabs(curve[i].first - hold_v) < std::fabs(curve[hold].first - hold_v))
            hold = i;
    Table out = curve;
    for (std::size_t i = hold + 1; i < curve.size(); ++i) {
        double middle = (curve[i].first + curve[i - 1].first) / 2;
        out[i].second = out[i - 1].second + (curve[i].second - curve[i - 1].second) * interpolate(ratio, middle);
    }
    for (std::size_t i = hold; i-- > 0;) {
        double middle = (curve[i].first + curve[i + 1].first) / 2;
        out[i].second = out[i + 1].second - (curve[i + 1].second - curve[i].second) * interpolate(ratio, middle);
    }
    return out;
}

bool Oscillator::measured(int band) const
{
    return curves.count(band) != 0;
}

const Monotone& Oscillator::shape_of(int band) const
{
    auto found = curves.find(band);
    if (found != curves.end())
        return found->second;

    // Borrow the nearest measured band's shape
    auto nearest = curves.begin();
    for (auto it = curves.begin(); it != curves.end(); ++it)
        if (std::abs(it->first - band) < std::abs(nearest->first - band))
            nearest = it;
    return nearest->second;
}

double Oscillator::frequency(int band, double vtune) const
{
    band = std::clamp(band, 0, 31);
    if (measured(band))
        return curves.at(band)(vtune);

    // A band without its own curve takes the nearest curve's shape, scaled by (f/f')^3 as the
    // varactor's share of the tank falls with the fixed capacitance
    const Monotone& shape = shape_of(band);
    int from = 0;
    for (auto& [other, curve] : curves)
        if (&curve == &shape)
            from = other;
    double ratio = at_hold.at(band) / at_hold.at(from);
    return at_hold.at(band) + (shape(vtune) - shape(hold_v)) * ratio * ratio * ratio;
}

double Oscillator::gain(int band, double vtune) const
{
    band = std::clamp(band, 0, 31);
    if (measured(band))
        return curves.at(band).slope(vtune);
    const Monotone& shape = shape_of(band);
    int from = 0;
    for (auto& [other, curve] : curves)
        if (&curve == &shape)
            from = other;
    double ratio = at_hold.at(band) / at_hold.at(from);
    return shape.slope(vtune) * ratio * ratio * ratio;
}

double Oscillator::vtune_low(int band) const
{
    return shape_of(band).low();
}

double Oscillator::vtune_high(int band) const
{
    return shape_of(band).high();
}

double Oscillator::vtune_for(int band, double hz) const
{
    double low = vtune_low(band);
    double high = vtune_high(band);
    if (hz < frequency(band, low) || hz > frequency(band, high))
        return std::numeric_limits<double>::quiet_NaN();
    for (int i = 0; i < 100 && high - low > 1e-12; ++i) {
        double middle = (low + high) / 2;
        (frequency(band, middle) < hz ? low : high) = middle;
    }
    return (low + high) / 2;
}

bool Oscillator::amplitude_high(int amp) const
{
    if (!running(amp) || amp_hi.empty())
        return false;
    auto at = amp_hi.upper_bound(amp);
    if (at == amp_hi.begin())
        return at->second != 0;
    return std::prev(at)->second != 0;
}

Pump::Pump(const Parameters& parameters)
    : up_table(parameters.pump_up),
      down_table(parameters.pump_dn),
      q(parameters.pump_q),
      noise_up(parameters.pump_noise_up),
      noise_dn(parameters.pump_noise_dn),
      duty_up(parameters.pump_duty_up),
      duty_dn(parameters.pump_duty_dn),
      white_up(parameters.pump_white_up),
      white_dn(parameters.pump_white_dn),
      scale(parameters.pump_trim),
      vdd(parameters.vdd)
{
}

double Pump::trim_scale(int trim) const
{
    return scale.at(std::clamp(trim, 0, 7)) / scale.at(default_trim);
}

// Past its table each current falls straight to zero at its rail, where the source or sink
// runs out of headroom
double Pump::up(double vcp, int trim) const
{
    double top = up_table.back().first;
    double share = vcp <= top ? 1 : std::clamp((vdd - vcp) / (vdd - top), 0.0, 1.0);
    return interpolate(up_table, vcp) * share * trim_scale(trim);
}

double Pump::down(double vcp, int trim) const
{
    double bottom = down_table.front().first;
    double share = vcp >= bottom ? 1 : std::clamp(vcp / bottom, 0.0, 1.0);
    return interpolate(down_table, vcp) * share * trim_scale(trim);
}

double Pump::correction(double dt, int trim) const
{
    // Past the table, the edges' share of the charge stays what it is at the table's end
    double held = std::clamp(dt, dt_low(), dt_high());
    double pulse = held >= 0 ? interpolate(up_table, q_vcp) * held : interpolate(down_table, q_vcp) * held;
    return (interpolate(q, held) - pulse) * trim_scale(trim);
}

double Pump::charge(double dt, double vcp, int trim) const
{
    double pulse = dt >= 0 ? up(vcp, trim) * dt : down(vcp, trim) * dt;
    return pulse + correction(dt, trim);
}

double Pump::noise(double hz, int trim) const
{
    // Density at the default trim, taken to scale with the current
    double up = duty_up * duty_up * interpolate(noise_up, hz) + duty_up * (1 - duty_up) * white_up;
    double dn = duty_dn * duty_dn * interpolate(noise_dn, hz) + duty_dn * (1 - duty_dn) * white_dn;
    return (up + dn) * trim_scale(trim);
}

}  // namespace nahir
