// Settled phase error
#include "edges.hpp"
#include "measure.hpp"

#include <algorithm>
#include <cmath>
#include <cstddef>
#include <string>

namespace nahir {

namespace {

// accumulated modulus error from the modulator's reset, one entry more than the sequence
std::vector<double> accumulated_error(const std::vector<int>& sequence, double ratio)
{
    std::vector<double> running(sequence.size() + 1, 0);
    for (std::size_t j = 0; j < sequence.size(); ++j)
        running[j + 1] = running[j] + (sequence[j] - ratio);
    return running;
}

// mean over the second half, clear of the modulator's start-up
double second_half_mean(const std::vector<double>& running)
{
    std::size_t half = running.size() / 2;
    double sum = 0;
    for (std::size_t j = half; j < running.size(); ++j)
        sum += running[j];
    return sum / static_cast<double>(running.size() - half);
}

}

double sequence_mean(const std::vector<int>& sequence, double ratio)
{
    return second_half_mean(accumulated_error(sequence, ratio));
}

namespace {

struct Pair {
    double ref_time;
    std::size_t div_index;
};

std::size_t nearest(const std::vector<double>& edges, double at)
{
    auto upper = std::lower_bound(edges.begin(), edges.end(), at);
    if (upper == edges.begin())
        return 0;
    if (upper == edges.end())
        return edges.size() - 1;
    std::size_t after = static_cast<std::size_t>(upper - edges.begin());
    return (*upper - at < at - edges[after - 1]) ? after : after - 1;
}

// Accumulated modulus error at the run's first pair, and its long-run mean
struct Frame {
    double start = 0;
    double mean = 0;
};

// Without a sequence, every cycle must be at the ratio, so the accumulated error is zero.
Frame integer_frame(const std::vector<int>& moduli, std::size_t first, std::size_t last, double ratio)
{
    for (std::size_t cycle = first; cycle < last; ++cycle)
        if (moduli[cycle] != ratio)
            throw MeasError("the moduli vary (" + std::to_string(moduli[cycle]) + " against a ratio of "
                            + to_text(ratio) + "), so the MASH's own sequence must be given");
    return Frame{0, 0};
}

// Find the run's moduli in the MASH's own sequence, and refer the accumulated error to the
// sequence's long-run mean, so that the frame does not depend on where the run starts.
Frame sequence_frame(const std::vector<int>& sequence, const std::vector<int>& moduli, std::size_t first,
                     std::size_t last, double ratio, std::ostream& log)
{
    const std::size_t shortest = 16;
    const double spread_limit = 0.01;
    std::size_t length = last - first;
    if (length < shortest)
        throw MeasError("too few fdiv cycles (" + std::to_string(length) + ") to find the run in the MASH's sequence");
    if (length > sequence.size())
        throw MeasError("the run has more fdiv cycles (" + std::to_string(length) + ") than the MASH's sequence ("
                        + std::to_string(sequence.size()) + ")");

    std::vector<double> running = accumulated_error(sequence, ratio);
    Frame frame;
    frame.mean = second_half_mean(running);

    // match every cycle of the run
    std::vector<std::size_t> matches;
    for (std::size_t start = 0; start + length <= sequence.size(); ++start) {
        std::size_t i = 0;
        while (i < length && sequence[start + i] == moduli[first + i])
            ++i;
        if (i == length)
            matches.push_back(start);
    }
    if (matches.empty())
        throw MeasError("the run's moduli are not found in the MASH's sequence");

    // The sequence repeats short stretches, so every match must give the same frame.
    double lowest = running[matches.front()];
    double highest = lowest;
    double total = 0;
    for (std::size_t start : matches) {
        lowest = std::min(lowest, running[start]);
        highest = std::max(highest, running[start]);
        total += running[start];
    }
    if (highest - lowest > spread_limit)
        throw MeasError("the run's moduli match the MASH's sequence at " + std::to_string(matches.size())
                        + " places whose accumulated errors differ by " + to_text(highest - lowest) + " cycles");
    frame.start = total / static_cast<double>(matches.size());
    log << "phase: run found at cycle " << matches.front() << " of the MASH's sequence (" << matches.size()
        << " matches), accumulated error " << to_text(frame.start) << " cycles there, long-run mean "
        << to_text(frame.mean) << " cycles\n";
    return frame;
}

}

PhaseResult measure_phase(const Waveform& wave, const PhaseSettings& settings, std::ostream& log)
{
    if (!(settings.ref_period > 0))
        throw MeasError("the reference period must be positive");
    if (!(settings.ratio >= 8 && settings.ratio <= 31))
        throw MeasError("the ratio must lie in the divider's range of 8 to 31");
    if (settings.initial_error == 0)
        throw MeasError("the applied initial error must not be zero, or a loop that never acted would pass");
    if (!(settings.window > 0))
        throw MeasError("the settling window must be positive");
    if (settings.average < 1)
        throw MeasError("the average must cover at least one reference cycle");

    // find the edges
    const std::vector<double>& time = wave.time();
    std::vector<double> ref_edges = rising_edges(time, wave.signal(settings.ref), settings.threshold);
    std::vector<double> div_edges = rising_edges(time, wave.signal(settings.div), settings.threshold);
    log << "phase: " << ref_edges.size() << " edges on " << wave.name_of(settings.ref) << ", "
        << div_edges.size() << " on " << wave.name_of(settings.div) << "\n";
    if (ref_edges.size() < 2)
        throw MeasError("too few rising edges on " + wave.name_of(settings.ref) + " ("
                        + std::to_string(ref_edges.size()) + ")");
    if (div_edges.size() < static_cast<std::size_t>(settings.latency) + 2)
        throw MeasError("too few rising edges on " + wave.name_of(settings.div) + " ("
                        + std::to_string(div_edges.size()) + ")");
    std::vector<int> moduli = cycle_moduli(wave, div_edges, settings.bits, settings.threshold, settings.latency);

    // pair each reference edge with the nearest fdiv edge
    // A reference edge outside the span of fdiv edges is left out because its nearest fdiv edge
    // may lie outside the run.
    std::vector<Pair> pairs;
    for (double ref_time : ref_edges) {
        if (ref_time < div_edges.front() || ref_time > div_edges.back())
            continue;
        std::size_t index = nearest(div_edges, ref_time);
        if (index < static_cast<std::size_t>(settings.latency))
            continue;
        pairs.push_back({ref_time, index});
    }
    std::size_t average = static_cast<std::size_t>(settings.average);
    if (pairs.size() < average + 1)
        throw MeasError("too few reference edges paired with fdiv edges (" + std::to_string(pairs.size()) + ")");

    // take each pair's accumulated modulus error in the MASH's own frame
    double input_period = settings.ref_period / settings.ratio;
    std::size_t first_cycle = pairs.front().div_index;
    std::size_t last_cycle = pairs.back().div_index;
    for (std::size_t cycle = first_cycle; cycle < last_cycle; ++cycle)
        check_modulus(moduli[cycle], div_edges[cycle]);
    Frame frame = settings.sequence.empty()
                      ? integer_frame(moduli, first_cycle, last_cycle, settings.ratio)
                      : sequence_frame(settings.sequence, moduli, first_cycle, last_cycle, settings.ratio, log);

    // remove it from the PFD time error
    std::vector<double> error(pairs.size());
    double accumulated = frame.start - frame.mean;
    std::size_t cycle = first_cycle;
    for (std::size_t k = 0; k < pairs.size(); ++k) {
        for (; cycle < pairs[k].div_index; ++cycle)
            accumulated += moduli[cycle] - settings.ratio;
        error[k] = (div_edges[pairs[k].div_index] - pairs[k].ref_time) - input_period * accumulated;
    }

    // average over reference cycles
    std::vector<double> smooth;
    std::vector<double> smooth_time;
    double sum = 0;
    for (std::size_t k = 0; k < error.size(); ++k) {
        sum += error[k];
        if (k >= average)
            sum -= error[k - average];
        if (k + 1 >= average) {
            smooth.push_back(sum / static_cast<double>(average));
            smooth_time.push_back(pairs[k].ref_time);
        }
    }

    // take the settling window at the end of the run
    double window_start = time.back() - settings.window;
    if (!(smooth_time.front() < window_start))
        throw MeasError("the run is too short for a settling window of " + to_text(settings.window) + " s");
    std::size_t first = static_cast<std::size_t>(
        std::lower_bound(smooth_time.begin(), smooth_time.end(), window_start) - smooth_time.begin());
    std::size_t points = smooth.size() - first;
    if (points < average)
        throw MeasError("too few reference cycles in the settling window (" + std::to_string(points) + ")");

    PhaseResult result;
    result.pairs = static_cast<int>(pairs.size());
    result.window_points = static_cast<int>(points);
    result.e_start = smooth.front();
    double window_sum = 0;
    for (std::size_t i = first; i < smooth.size(); ++i)
        window_sum += smooth[i];
    result.e_end = window_sum / static_cast<double>(points);
    for (std::size_t i = first; i < smooth.size(); ++i)
        result.settled_error = std::max(result.settled_error, std::fabs(smooth[i] - result.e_end));
    result.moved = result.e_start - result.e_end;
    log << "phase: " << pairs.size() << " reference cycles, " << points << " in the settling window\n";

    // fall back to the applied error unless the loop acted on it
    double applied_sign = settings.initial_error > 0 ? 1.0 : -1.0;
    result.acted = result.moved * applied_sign >= 0.75 * std::fabs(settings.initial_error);
    if (!result.acted) {
        log << "phase: e moved " << to_text(result.moved * 1e12) << " ps against an applied "
            << to_text(settings.initial_error * 1e12) << " ps, so the applied error is reported\n";
        result.settled_error = std::fabs(settings.initial_error);
    }
    return result;
}

}
