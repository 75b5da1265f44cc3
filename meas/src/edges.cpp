// Edges and integrals of sampled signals
#include "edges.hpp"
#include "measure.hpp"

#include <algorithm>
#include <cstddef>

namespace nahir {

namespace {

double crossing(double t0, double v0, double t1, double v1, double threshold)
{
    if (v1 == v0)
        return t1;
    return t0 + (threshold - v0) / (v1 - v0) * (t1 - t0);
}

// index of the segment that holds the given time
std::size_t segment(const std::vector<double>& time, double at)
{
    auto upper = std::upper_bound(time.begin(), time.end(), at);
    std::size_t index = static_cast<std::size_t>(upper - time.begin());
    if (index == 0)
        return 0;
    return std::min(index - 1, time.size() - 2);
}

}

std::vector<double> rising_edges(const std::vector<double>& time, const std::vector<double>& value, double threshold)
{
    std::vector<double> edges;
    for (std::size_t i = 1; i < time.size(); ++i)
        if (value[i - 1] < threshold && value[i] >= threshold)
            edges.push_back(crossing(time[i - 1], value[i - 1], time[i], value[i], threshold));
    return edges;
}

double value_at(const std::vector<double>& time, const std::vector<double>& value, double at)
{
    std::size_t i = segment(time, at);
    double fraction = (at - time[i]) / (time[i + 1] - time[i]);
    return value[i] + fraction * (value[i + 1] - value[i]);
}

double mean_over(const std::vector<double>& time, const std::vector<double>& value, double from, double to)
{
    if (!(to > from))
        throw MeasError("a mean needs a window that ends after it starts");
    double area = 0;
    double previous = from;
    double last = value_at(time, value, from);
    for (std::size_t i = segment(time, from) + 1; i < time.size() && time[i] < to; ++i) {
        area += 0.5 * (last + value[i]) * (time[i] - previous);
        previous = time[i];
        last = value[i];
    }
    area += 0.5 * (last + value_at(time, value, to)) * (to - previous);
    return area / (to - from);
}

double mean_before(const std::vector<double>& time, const std::vector<double>& value, double at)
{
    double from = std::max(at - ripple_window, time.front());
    return at > from ? mean_over(time, value, from, at) : value_at(time, value, at);
}

double time_above(const std::vector<double>& time, const std::vector<double>& value, double threshold,
                  double from, double to)
{
    double total = 0;
    for (std::size_t i = segment(time, from); i + 1 < time.size() && time[i] < to; ++i) {
        double t0 = std::max(time[i], from);
        double t1 = std::min(time[i + 1], to);
        if (t1 <= t0)
            continue;
        double v0 = value_at(time, value, t0);
        double v1 = value_at(time, value, t1);

        // add the part of the segment above the threshold
        if (v0 >= threshold && v1 >= threshold)
            total += t1 - t0;
        else if (v0 >= threshold)
            total += crossing(t0, v0, t1, v1, threshold) - t0;
        else if (v1 >= threshold)
            total += t1 - crossing(t0, v0, t1, v1, threshold);
    }
    return total;
}

double mean_product(const std::vector<double>& time, const std::vector<double>& first,
                    const std::vector<double>& second, double from, double to)
{
    double integral = 0;
    for (std::size_t i = segment(time, from); i + 1 < time.size() && time[i] < to; ++i) {
        double t0 = std::max(time[i], from);
        double t1 = std::min(time[i + 1], to);
        if (t1 <= t0)
            continue;
        double a0 = value_at(time, first, t0);
        double a1 = value_at(time, first, t1);
        double b0 = value_at(time, second, t0);
        double b1 = value_at(time, second, t1);

        // integrate the product of two linear pieces exactly
        integral += (t1 - t0) * (2 * a0 * b0 + a0 * b1 + a1 * b0 + 2 * a1 * b1) / 6;
    }
    return integral / (to - from);
}

std::vector<double> difference(const std::vector<double>& first, const std::vector<double>& second)
{
    std::vector<double> result(first.size());
    for (std::size_t i = 0; i < first.size(); ++i)
        result[i] = first[i] - second[i];
    return result;
}

}
