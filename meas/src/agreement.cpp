// Model against transistors on a reference step
#include "edges.hpp"
#include "measure.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <sstream>
#include <utility>

namespace nahir {

namespace {

// fdiv's edge where the reference was aligned: the last one before the aligned flag rises
double alignment_edge(const Waveform& wave, const std::vector<double>& div_edges, const std::string& aligned,
                      double threshold)
{
    std::vector<double> flag = rising_edges(wave.time(), wave.signal(aligned), threshold);
    if (flag.empty())
        throw MeasError(wave.name_of(aligned) + " never rises, so the reference was never aligned");
    auto after = std::lower_bound(div_edges.begin(), div_edges.end(), flag.front());
    if (after == div_edges.begin())
        throw MeasError("no fdiv edge before the reference was aligned");
    return *(after - 1);
}

// the same fdiv or reference edge in two runs that are alike up to the step
const double same_time = 1e-12;

std::vector<double> vtune_before(const Waveform& wave, const std::string& vtune, const std::vector<double>& instants)
{
    std::vector<double> values;
    for (double at : instants)
        values.push_back(mean_over(wave.time(), wave.signal(vtune), at - ripple_window, at));
    return values;
}

std::vector<double> edges_after(const std::vector<double>& edges, double from)
{
    std::vector<double> result;
    for (double edge : edges)
        if (edge > from)
            result.push_back(edge);
    return result;
}

double mean(const std::vector<double>& values, std::size_t first, std::size_t last)
{
    double sum = 0;
    for (std::size_t i = first; i <= last; ++i)
        sum += values[i];
    return sum / static_cast<double>(last - first + 1);
}

double relative_difference(double model, double transistor, const std::string& name)
{
    if (transistor == 0)
        throw MeasError("the transistor run's " + name + " is zero, so the model cannot be held to it");
    return std::fabs(model - transistor) / std::fabs(transistor);
}

}

AlignResult measure_align(const Waveform& wave, const AlignSettings& settings, std::ostream& log)
{
    const std::vector<double>& time = wave.time();
    std::vector<double> div_edges = rising_edges(time, wave.signal(settings.div), settings.threshold);
    AlignResult result;
    result.t0 = alignment_edge(wave, div_edges, settings.aligned, settings.threshold);
    result.stop = time.back();
    result.v_c1 = value_at(time, wave.signal(settings.c1), result.t0);
    result.v_vcp = value_at(time, wave.signal(settings.vcp), result.t0);
    result.v_vtune = mean_over(time, wave.signal(settings.vtune), result.t0 - ripple_window, result.t0);
    result.ref_edges = edges_after(rising_edges(time, wave.signal(settings.ref), settings.threshold), result.t0);
    if (result.ref_edges.size() < 2)
        throw MeasError("fewer than two reference edges after the alignment at " + to_text(result.t0) + " s");

    // count the edges that clocked the MASH: its reset is released as fdiv first falls
    const std::vector<double>& div = wave.signal(settings.div);
    double release = -1;
    for (std::size_t i = 1; i < time.size() && release < 0; ++i)
        if (div[i - 1] >= settings.threshold && div[i] < settings.threshold)
            release = time[i];
    if (release < 0)
        throw MeasError("fdiv never falls, so the MASH was never released");
    auto first_clock = std::upper_bound(div_edges.begin(), div_edges.end(), release);
    auto past_t0 = std::upper_bound(div_edges.begin(), div_edges.end(), result.t0);
    int clocks = static_cast<int>(past_t0 - first_clock);

    // check the count against the MASH's own sequence
    std::vector<int> read = cycle_moduli(wave, div_edges, settings.bits, settings.threshold, 0);
    std::size_t first = static_cast<std::size_t>(first_clock - div_edges.begin());
    int checked = 0;
    for (std::size_t c = first; c < read.size(); ++c) {
        std::size_t index = c - first;
        if (index >= settings.sequence.size())
            break;
        if (read[c] != settings.sequence[index])
            throw MeasError("the modulus after fdiv edge " + std::to_string(index + 1) + " of the MASH ("
                            + std::to_string(read[c]) + ") differs from its own sequence ("
                            + std::to_string(settings.sequence[index]) + ")");
        ++checked;
    }
    if (checked < 4)
        throw MeasError("too few MASH cycles in the run to check them against the sequence");
    result.mash_cycles = clocks;

    // Take the oscillator's frequency and the mean of vtune over the whole fdiv cycles from the
    // alignment to the one that ends nearest the stepped reference edge, which the step has not
    // reached yet.
    if (settings.step_edge < 2 || static_cast<std::size_t>(settings.step_edge) > result.ref_edges.size())
        throw MeasError("the stepped reference edge " + std::to_string(settings.step_edge)
                        + " is not among the reference edges after the alignment");
    double stepped = result.ref_edges[settings.step_edge - 1];
    std::size_t from = static_cast<std::size_t>(past_t0 - div_edges.begin()) - 1;
    std::size_t to = from;
    for (std::size_t i = from; i < div_edges.size(); ++i)
        if (std::fabs(div_edges[i] - stepped) < std::fabs(div_edges[to] - stepped))
            to = i;
    if (to <= from)
        throw MeasError("no whole fdiv cycle between the alignment and the stepped reference edge");
    std::vector<int> moduli = cycle_moduli(wave, div_edges, settings.bits, settings.threshold, settings.latency);
    int periods = 0;
    for (std::size_t c = from; c < to; ++c) {
        if (c >= moduli.size() || moduli[c] < 0)
            throw MeasError("the modulus of the fdiv cycle starting at " + to_text(div_edges[c]) + " s is unknown");
        check_modulus(moduli[c], div_edges[c]);
        periods += 2 * moduli[c];
    }
    result.osc_hz = periods / (div_edges[to] - div_edges[from]);
    result.osc_vtune = mean_over(time, wave.signal(settings.vtune), div_edges[from], div_edges[to]);

    log << "align: reference aligned at fdiv edge " << to_text(result.t0) << " s, the MASH's clock " << clocks
        << ", " << checked << " moduli match its sequence\n";
    return result;
}

Response transistor_response(const Waveform& wave, const AgreementSettings& settings)
{
    const std::vector<double>& time = wave.time();
    std::vector<double> div_edges = rising_edges(time, wave.signal(settings.div), settings.threshold);
    Response response;
    response.t0 = alignment_edge(wave, div_edges, settings.aligned, settings.threshold);
    response.ref_time = edges_after(rising_edges(time, wave.signal(settings.ref), settings.threshold), response.t0);
    for (double edge : response.ref_time)
        response.ref_vtune.push_back(mean_over(time, wave.signal(settings.vtune), edge - ripple_window, edge));

    std::vector<int> moduli = cycle_moduli(wave, div_edges, settings.bits, settings.threshold, settings.latency);
    for (std::size_t c = 0; c < moduli.size(); ++c) {
        if (div_edges[c + 1] <= response.t0)
            continue;
        if (moduli[c] < 0)
            throw MeasError("the modulus of the fdiv cycle ending at " + to_text(div_edges[c + 1]) + " s is unknown");
        check_modulus(moduli[c], div_edges[c]);
        response.div_time.push_back(div_edges[c + 1]);
        response.div_modulus.push_back(moduli[c]);
    }
    return response;
}

Response read_model_response(const std::string& path, double t0)
{
    std::ifstream in(path);
    if (!in)
        throw MeasError("cannot read the model's response " + path);
    Response response;
    response.t0 = t0;
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        if (line.find_first_not_of(" \t\r") == std::string::npos || line[line.find_first_not_of(" \t")] == '#')
            continue;
        std::istringstream fields(line);
        std::string kind, rest;
        double at = 0, value = 0;
        bool read = static_cast<bool>(fields >> kind >> at);
        if (read && kind != "ref")
            read = static_cast<bool>(fields >> value);
        if (!read || (fields >> rest) || !std::isfinite(at) || !std::isfinite(value)
            || (kind != "ref" && kind != "fdiv" && kind != "vtune"))
            throw MeasError(path + " line " + std::to_string(number)
                            + " is not 'ref TIME', 'fdiv TIME MODULUS' or 'vtune TIME VOLTS': '" + line + "'");
        if (kind == "ref") {
            response.ref_time.push_back(at);
        } else if (kind == "vtune") {
            response.vtune_time.push_back(at);
            response.vtune_value.push_back(value);
        } else {
            if (value != std::floor(value))
                throw MeasError(path + " line " + std::to_string(number) + " gives a modulus that is not whole");
            check_modulus(static_cast<int>(value), at);
            response.div_time.push_back(at);
            response.div_modulus.push_back(static_cast<int>(value));
        }
    }
    for (std::size_t i = 1; i < response.ref_time.size(); ++i)
        if (response.ref_time[i] <= response.ref_time[i - 1])
            throw MeasError(path + ": the reference edges are not in order");
    for (std::size_t i = 1; i < response.div_time.size(); ++i)
        if (response.div_time[i] <= response.div_time[i - 1])
            throw MeasError(path + ": the fdiv edges are not in order");
    for (std::size_t i = 1; i < response.vtune_time.size(); ++i)
        if (response.vtune_time[i] <= response.vtune_time[i - 1])
            throw MeasError(path + ": the vtune samples are not in order");
    if (!response.div_time.empty() && response.div_time.front() <= t0)
        throw MeasError(path + ": an fdiv edge lies before the alignment");
    if (response.vtune_time.size() < 2 || response.vtune_time.front() > t0 + same_time)
        throw MeasError(path + ": vtune is not sampled from the alignment on");
    return response;
}

std::pair<Response, Response> model_pair(const std::string& stepped_path, const std::string& base_path, double t0)
{
    Response with_step = read_model_response(stepped_path, t0);
    Response without = read_model_response(base_path, t0);

    // Read vtune as on the transistor runs, from the model's start when the window reaches
    // back past it
    std::size_t edges = std::min(with_step.ref_time.size(), without.ref_time.size());
    with_step.ref_time.resize(edges);
    without.ref_time.resize(edges);
    for (std::size_t k = 0; k < edges; ++k) {
        double at = std::min(with_step.ref_time[k], without.ref_time[k]);
        for (Response* response : {&with_step, &without}) {
            if (at > response->vtune_time.back())
                throw MeasError("the model's vtune ends before the reference edge at " + to_text(at) + " s");
            response->ref_vtune.push_back(mean_before(response->vtune_time, response->vtune_value, at));
        }
    }
    return {with_step, without};
}

std::pair<Response, Response> transistor_pair(const Waveform& stepped, const Waveform& base,
                                              const AgreementSettings& settings)
{
    Response with_step = transistor_response(stepped, settings);
    Response without = transistor_response(base, settings);
    if (std::fabs(with_step.t0 - without.t0) > same_time)
        throw MeasError("the two runs were aligned at different fdiv edges (" + to_text(with_step.t0) + " and "
                        + to_text(without.t0) + " s)");

    // Read vtune in both runs before the earlier of their two edges, so that both means cover
    // the same stretch of the ripple and neither holds the stepped pulse's start.
    std::size_t edges = std::min(with_step.ref_time.size(), without.ref_time.size());
    std::vector<double> instants(edges);
    for (std::size_t k = 0; k < edges; ++k)
        instants[k] = std::min(with_step.ref_time[k], without.ref_time[k]);
    with_step.ref_time.resize(edges);
    without.ref_time.resize(edges);
    with_step.ref_vtune = vtune_before(stepped, settings.vtune, instants);
    without.ref_vtune = vtune_before(base, settings.vtune, instants);
    return {with_step, without};
}

// Step figures of the stepped response less the one without the step. The step reaches the
// reference at its edge step_edge, so the edges up to it show the pair alike and the later ones
// the step's response.
StepFigures step_difference(const Response& stepped, const Response& base, int step_edge, const std::string& source)
{
    if (step_edge < 1)
        throw MeasError("the step edge must be 1 or more");
    std::size_t step = static_cast<std::size_t>(step_edge) - 1;
    std::size_t edges = std::min(stepped.ref_time.size(), base.ref_time.size());
    if (edges < step + 5)
        throw MeasError(source + " has " + std::to_string(edges) + " reference edges in both runs, fewer than the step's "
                        + std::to_string(step + 5));
    if (std::fabs(stepped.t0 - base.t0) > same_time)
        throw MeasError(source + " starts its two runs at different times");

    // check that the reference moves at the step and not before
    StepFigures figures;
    for (std::size_t k = 0; k < step; ++k)
        if (std::fabs(stepped.ref_time[k] - base.ref_time[k]) > same_time)
            throw MeasError(source + ": reference edge " + std::to_string(k + 1) + " differs between the two runs ("
                            + to_text(stepped.ref_time[k]) + " and " + to_text(base.ref_time[k]) + " s) before the step");
    for (std::size_t k = step; k < edges; ++k)
        figures.applied += (stepped.ref_time[k] - base.ref_time[k]) / static_cast<double>(edges - step);
    if (std::fabs(figures.applied) < same_time)
        throw MeasError(source + ": the reference does not move between the two runs from edge "
                        + std::to_string(step_edge) + " on");

    // difference of vtune, placed at the earlier edge of each pair
    std::vector<double> time(edges);
    std::vector<double> change(edges);
    for (std::size_t k = 0; k < edges; ++k) {
        time[k] = std::min(stepped.ref_time[k], base.ref_time[k]);
        change[k] = stepped.ref_vtune[k] - base.ref_vtune[k];
    }

    // proportional step: two edges after the step against the edges up to it
    figures.proportional = mean(change, step + 1, step + 2) - mean(change, 0, step);

    // integral slope: a straight line through the edges after the step
    double sum_t = 0, sum_v = 0, sum_tt = 0, sum_tv = 0, count = 0;
    for (std::size_t i = step + 1; i < edges; ++i) {
        double t = time[i] - time[step];
        sum_t += t;
        sum_v += change[i];
        sum_tt += t * t;
        sum_tv += t * change[i];
        count += 1;
    }
    figures.slope = (count * sum_tv - sum_t * sum_v) / (count * sum_tt - sum_t * sum_t);

    // Frequency deviation: each fdiv cycle's frequency in the stepped run less the same cycle's in
    // the other, after the step against before it. The MASH's swing can put fdiv behind the
    // stepped edge, so no cycle may end before it.
    std::size_t cycles = std::min(stepped.div_time.size(), base.div_time.size());
    double before = 0, after = 0;
    int before_count = 0, after_count = 0;
    double stepped_start = stepped.t0, base_start = base.t0;
    for (std::size_t i = 0; i < cycles; ++i) {
        if (stepped.div_modulus[i] != base.div_modulus[i])
            throw MeasError(source + ": fdiv cycle " + std::to_string(i + 1) + " after the alignment has modulus "
                            + std::to_string(stepped.div_modulus[i]) + " in the stepped run and "
                            + std::to_string(base.div_modulus[i]) + " in the other");
        double end = std::min(stepped.div_time[i], base.div_time[i]);
        if (end <= time[step] && std::fabs(stepped.div_time[i] - base.div_time[i]) > same_time)
            throw MeasError(source + ": the fdiv edge at " + to_text(base.div_time[i])
                            + " s differs between the two runs before the step");
        double deviation = 2.0 * stepped.div_modulus[i] / (stepped.div_time[i] - stepped_start)
                           - 2.0 * base.div_modulus[i] / (base.div_time[i] - base_start);
        if (end <= time[step]) {
            before += deviation;
            ++before_count;
        } else if (end > time[step + 1]) {
            after += deviation;
            ++after_count;
        }
        stepped_start = stepped.div_time[i];
        base_start = base.div_time[i];
    }
    if (after_count < 2)
        throw MeasError(source + " has too few fdiv cycles after the step");
    figures.frequency = after / after_count - (before_count > 0 ? before / before_count : 0.0);
    return figures;
}

AgreementResult compare_step(const StepFigures& model, const StepFigures& transistor)
{
    AgreementResult result;
    result.model = model;
    result.transistor = transistor;
    result.proportional = relative_difference(model.proportional, transistor.proportional, "proportional step");
    result.slope = relative_difference(model.slope, transistor.slope, "integral slope");
    result.frequency = relative_difference(model.frequency, transistor.frequency, "frequency deviation");
    if (std::fabs(model.applied - transistor.applied) > same_time)
        throw MeasError("the model's step (" + to_text(model.applied) + " s) is not the transistor runs' ("
                        + to_text(transistor.applied) + " s)");
    result.worst = std::max({result.proportional, result.slope, result.frequency});
    return result;
}

}
