// Correction sign
#include "edges.hpp"
#include "measure.hpp"

#include <algorithm>

namespace nahir {

namespace {

struct Window {
    double from = 0;
    double to = 0;
};

Window window_of(const Waveform& wave, const SignSettings& settings)
{
    const std::vector<double>& time = wave.time();
    Window window;
    window.from = settings.from_given ? settings.from : time.front();
    window.to = settings.to_given ? settings.to : time.back();
    if (!(window.from >= time.front() && window.to <= time.back() && window.from < window.to))
        throw MeasError("the window " + to_text(window.from) + " to " + to_text(window.to) + " s is not inside "
                        + wave.path());
    return window;
}

// Count the pulses of one run in the window, and give UP's on-time less DN's
double net_on_time(const Waveform& wave, const SignSettings& settings, const Window& window, SignResult& result,
                   std::ostream& log)
{
    const std::vector<double>& time = wave.time();
    const std::vector<double>& up = wave.signal(settings.up);
    const std::vector<double>& dn = wave.signal(settings.dn);
    auto pulses = [&](const std::vector<double>& value) {
        std::vector<double> edges = rising_edges(time, value, settings.threshold);
        return static_cast<int>(std::count_if(edges.begin(), edges.end(), [&](double edge) {
            return edge >= window.from && edge <= window.to;
        }));
    };
    result.up_pulses = pulses(up);
    result.dn_pulses = pulses(dn);
    log << "sign: " << result.up_pulses << " pulses on " << wave.name_of(settings.up) << ", " << result.dn_pulses
        << " on " << wave.name_of(settings.dn) << " in " << wave.path() << "\n";
    if (result.up_pulses < 2)
        throw MeasError("too few rising edges on " + wave.name_of(settings.up) + " ("
                        + std::to_string(result.up_pulses) + ") in " + wave.path());
    if (result.dn_pulses < 2)
        throw MeasError("too few rising edges on " + wave.name_of(settings.dn) + " ("
                        + std::to_string(result.dn_pulses) + ") in " + wave.path());
    return time_above(time, up, settings.threshold, window.from, window.to)
           - time_above(time, dn, settings.threshold, window.from, window.to);
}

void judge(const SignSettings& settings, const std::string& vtune, SignResult& result, std::ostream& log)
{
    bool pump_right = settings.applied_sign * result.up_minus_dn > 0;
    bool vtune_right = settings.applied_sign * result.vtune_change > 0;
    result.correction_sign = (pump_right && vtune_right) ? 1 : -1;
    if (!pump_right)
        log << "sign: the pump's net on-time has the wrong sign\n";
    if (!vtune_right)
        log << "sign: " << vtune << " moves the wrong way\n";
}

}

SignResult measure_sign(const Waveform& wave, const SignSettings& settings, std::ostream& log)
{
    if (settings.applied_sign != 1 && settings.applied_sign != -1)
        throw MeasError("the sign of the applied error must be 1 or -1");
    Window window = window_of(wave, settings);

    // compare the on-times and the control voltage
    SignResult result;
    result.up_minus_dn = net_on_time(wave, settings, window, result, log);
    const std::vector<double>& time = wave.time();
    const std::vector<double>& vtune = wave.signal(settings.vtune);
    result.vtune_change = value_at(time, vtune, window.to) - value_at(time, vtune, window.from);
    judge(settings, wave.name_of(settings.vtune), result, log);
    return result;
}

SignResult measure_sign_pair(const Waveform& stepped, const Waveform& base, const SignSettings& settings,
                             std::ostream& log)
{
    if (settings.applied_sign != 1 && settings.applied_sign != -1)
        throw MeasError("the sign of the applied error must be 1 or -1");
    Window window = window_of(stepped, settings);
    Window base_window = window_of(base, settings);
    if (window.from != base_window.from || window.to != base_window.to)
        throw MeasError("the two runs cover different windows; give --from and --to");
    if (window.to - window.from < ripple_window)
        throw MeasError("the window is shorter than the nanosecond over which vtune is read");

    // take the stepped run less the other, for the on-times and for vtune over the window
    SignResult result;
    SignResult base_result;
    result.up_minus_dn = net_on_time(stepped, settings, window, result, log)
                         - net_on_time(base, settings, window, base_result, log);
    // The step moves one oscillator's phase, so the two runs no longer share vtune's ripple.
    auto vtune_at = [&](const Waveform& wave, double at) {
        return mean_before(wave.time(), wave.signal(settings.vtune), at);
    };
    result.vtune_change = (vtune_at(stepped, window.to) - vtune_at(base, window.to))
                          - (vtune_at(stepped, window.from) - vtune_at(base, window.from));
    judge(settings, stepped.name_of(settings.vtune) + " in the stepped run less the other", result, log);
    return result;
}

}
