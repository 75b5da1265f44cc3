// Oscillator frequency over time
#include "edges.hpp"
#include "measure.hpp"

#include <cmath>

namespace nahir {

std::vector<FrequencyPoint> measure_frequency(const Waveform& wave, const FrequencySettings& settings)
{
    if (settings.signal.empty() || settings.signal.size() > 2)
        throw MeasError("the frequency needs one signal or the two sides of a differential one");
    if (!(settings.window > 0))
        throw MeasError("the frequency needs a window longer than zero");

    const std::vector<double>& time = wave.time();
    std::vector<double> value = settings.signal.size() == 2
                                    ? difference(wave.signal(settings.signal[0]), wave.signal(settings.signal[1]))
                                    : wave.signal(settings.signal[0]);
    double threshold = settings.signal.size() == 2 ? 0.0 : settings.threshold;
    std::vector<double> crossings = rising_edges(time, value, threshold);

    // count whole periods between the first and the last crossing of each window
    std::vector<FrequencyPoint> points;
    double end = settings.to > 0 ? settings.to : time.back();
    std::size_t first = 0;
    for (double start = settings.from; start + settings.window <= end * (1 + 1e-12); start += settings.window) {
        while (first < crossings.size() && crossings[first] < start)
            ++first;
        std::size_t last = first;
        while (last + 1 < crossings.size() && crossings[last + 1] <= start + settings.window)
            ++last;
        if (last >= crossings.size() || last < first + 2)
            throw MeasError("fewer than three crossings of the signal from " + to_text(start) + " s to "
                            + to_text(start + settings.window) + " s");
        FrequencyPoint point;
        point.time = 0.5 * (crossings[first] + crossings[last]);
        point.hz = static_cast<double>(last - first) / (crossings[last] - crossings[first]);
        points.push_back(point);
    }
    if (points.empty())
        throw MeasError("the run is shorter than one window of " + to_text(settings.window) + " s");
    return points;
}

}
