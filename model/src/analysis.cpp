// Loop figures at a lock point
#include "analysis.hpp"

#include "logic.hpp"
#include "loop.hpp"
#include "noise.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace nahir {

namespace {

constexpr double boltzmann = 1.380649e-23;
constexpr std::size_t mash_run = 65536 + 2048;
constexpr std::size_t gain_run = 16384 + 2048;
constexpr std::size_t mash_start_up = 2048;
constexpr std::size_t welch_segment = 8192;

double mean_charge(const Pump& pump, int trim, double vcp, const std::vector<double>& spread, double dt)
{
    double sum = 0;
    for (double s : spread)
        sum += pump.charge(dt + s, vcp, trim);
    return sum / spread.size();
}

double balance_of(const Pump& pump, int trim, double vcp, const std::vector<double>& spread)
{
    double low = -3e-9;
    double high = 3e-9;
    if (mean_charge(pump, trim, vcp, spread, low) > 0 || mean_charge(pump, trim, vcp, spread, high) < 0)
        throw std::runtime_error("the pump's charge does not balance within 3 ns");
    for (int i = 0; i < 48; ++i) {
        double middle = (low + high) / 2;
        (mean_charge(pump, trim, vcp, spread, middle) < 0 ? low : high) = middle;
    }
    return (low + high) / 2;
}

}  // namespace

std::vector<double> accumulated_error(const std::vector<int>& moduli, double half_ndiv)
{
    std::vector<double> s(moduli.size());
    double sum = 0;
    for (std::size_t k = 0; k < moduli.size(); ++k) {
        s[k] = sum;
        sum += moduli[k] - half_ndiv;
    }
    double mean = 0;
    for (double v : s)
        mean += v;
    mean /= s.size();
    for (double& v : s)
        v -= mean;
    return s;
}

MashNoise mash_noise(const Pump& pump, int trim, double vcp, const std::vector<int>& moduli, double half_ndiv,
                     double ref_hz)
{
    double input_period = 1 / (ref_hz * half_ndiv);
    auto s = accumulated_error(moduli, half_ndiv);
    std::vector<double> spread(s.size());
    for (std::size_t k = 0; k < s.size(); ++k)
        spread[k] = input_period * s[k];
    return spread_noise(pump, trim, vcp, spread, ref_hz);
}

MashNoise spread_noise(const Pump& pump, int trim, double vcp, const std::vector<double>& spread, double ref_hz,
                       bool with_spectra)
{
    MashNoise result;
    double ref_period = 1 / ref_hz;
    result.balance = balance_of(pump, trim, vcp, spread);

    // Take the mean charge's gain for a slow shift of the whole spread
    const double shift = 20e-12;
    result.charge_gain = (mean_charge(pump, trim, vcp, spread, result.balance + shift)
                          - mean_charge(pump, trim, vcp, spread, result.balance - shift))
                         / (2 * shift);
    if (!with_spectra)
        return result;

    // Split each cycle's mean current into its straight part and the rest
    std::vector<double> total(spread.size());
    std::vector<double> straight(spread.size());
    std::vector<double> rest(spread.size());
    for (std::size_t k = 0; k < spread.size(); ++k) {
        double charge = pump.charge(result.balance + spread[k], vcp, trim);
        total[k] = charge / ref_period;
        straight[k] = result.charge_gain * spread[k] / ref_period;
        rest[k] = total[k] - straight[k];
    }
    // The straight part rises as f^4, so a window with low sidelobes keeps its leakage out of
    // the loop band
    result.rate = ref_hz;
    result.segment = welch_segment;
    result.total = welch(total, ref_hz, welch_segment, Window::blackman_harris);
    result.linear = welch(straight, ref_hz, welch_segment, Window::blackman_harris);
    result.folded = welch(rest, ref_hz, welch_segment, Window::blackman_harris);
    return result;
}

double local_charge_gain(const Pump& pump, int trim, double vcp, double dt)
{
    const double shift = 20e-12;
    return (pump.charge(dt + shift, vcp, trim) - pump.charge(dt - shift, vcp, trim)) / (2 * shift);
}

double integer_balance(const Pump& pump, int trim, double vcp)
{
    return balance_of(pump, trim, vcp, {0.0});
}

OutputNoise output_noise(const Parameters& parameters, const LinearLoop& loop, double fvco, int trim,
                         const MashNoise* mash, double hz)
{
    Pump pump(parameters);
    double kt4 = 4 * boltzmann * (parameters.temp_c + 273.15);
    double in_band = std::norm(loop.closed_loop(hz));
    double from_pump = std::norm(loop.pump_to_output(hz));
    OutputNoise n;

    n.oscillator = timing_density(phase_noise_dbc(parameters.osc_pn, hz), fvco) * std::norm(loop.error(hz));
    n.reference = timing_density(phase_noise_dbc(parameters.ref_pn, hz), parameters.ref_hz) * in_band;
    n.pump = pump.noise(hz, trim) * from_pump;
    n.filter = kt4 * parameters.filter.r1 * std::norm(loop.r1_to_output(hz))
               + kt4 * parameters.filter.r3 * std::norm(loop.r3_to_output(hz));
    if (mash) {
        n.mash = density_at(mash->total, mash->rate, mash->segment, hz) * from_pump;
        n.mash_linear = density_at(mash->linear, mash->rate, mash->segment, hz) * from_pump;
        n.mash_folded = density_at(mash->folded, mash->rate, mash->segment, hz) * from_pump;
    }

    // The PFD's and divider's edges stand beside the reference's, and the /2 and buffer follow the loop
    n.pfd = interpolate(parameters.pfd_timing, hz) * in_band;
    n.divider = interpolate(parameters.mmd_timing, hz) * in_band;
    n.div2 = interpolate(parameters.div2_timing, hz);
    n.obuf = interpolate(parameters.obuf_timing, hz);

    n.total = n.oscillator + n.reference + n.pump + n.filter + n.mash + n.pfd + n.divider + n.div2 + n.obuf;
    return n;
}

Jitter jitter_estimate(const Parameters& parameters, const LinearLoop& loop, double fvco, int trim,
                       const MashNoise* mash, double low, double high)
{
    auto rms = [&](double OutputNoise::*part) {
        return std::sqrt(integrate([&](double f) { return output_noise(parameters, loop, fvco, trim, mash, f).*part; },
                                   low, high));
    };
    Jitter j;
    j.oscillator = rms(&OutputNoise::oscillator);
    j.reference = rms(&OutputNoise::reference);
    j.pump = rms(&OutputNoise::pump);
    j.filter = rms(&OutputNoise::filter);
    j.mash = rms(&OutputNoise::mash);
    j.mash_linear = rms(&OutputNoise::mash_linear);
    j.mash_folded = rms(&OutputNoise::mash_folded);
    j.pfd = rms(&OutputNoise::pfd);
    j.divider = rms(&OutputNoise::divider);
    j.div2 = rms(&OutputNoise::div2);
    j.obuf = rms(&OutputNoise::obuf);
    j.in_band = std::sqrt(j.reference * j.reference + j.pfd * j.pfd + j.divider * j.divider + j.pump * j.pump);
    j.total = rms(&OutputNoise::total);
    return j;
}

Linearised linearise(const Parameters& parameters, const LockPoint& point, bool with_noise)
{
    Oscillator oscillator(parameters);
    Pump pump(parameters);
    Linearised result;
    result.fractional = point.fractional;
    result.fvco = oscillator.frequency(point.band, point.vtune);

    double charge_gain;
    if (point.fractional) {
        MashInputs inputs;
        inputs.integer_mode = false;
        inputs.dither = point.dither;
        inputs.nint = nint_of(point.ndiv);
        inputs.frac = frac_of(point.ndiv);
        inputs.seed = point.seed;
        auto moduli = mash_sequence(inputs, with_noise ? mash_run : gain_run);
        moduli.erase(moduli.begin(), moduli.begin() + mash_start_up);
        double exact_half = mash_mean_modulus(inputs);
        double input_period = 1 / (parameters.ref_hz * exact_half);
        auto s = accumulated_error(moduli, exact_half);
        std::vector<double> spread(s.size());
        for (std::size_t k = 0; k < s.size(); ++k)
            spread[k] = input_period * s[k];
        result.mash = spread_noise(pump, point.trim, point.vtune, spread, parameters.ref_hz, with_noise);
        charge_gain = result.mash.charge_gain;
    } else {
        double balance = integer_balance(pump, point.trim, point.vtune);
        charge_gain = local_charge_gain(pump, point.trim, point.vtune, balance);
    }

    result.loop.filter = parameters.filter;
    result.loop.charge_gain = charge_gain;
    result.loop.kvco = oscillator.gain(point.band, point.vtune);
    result.loop.immediate = parameters.osc_vtune_immediate;
    result.loop.lags = parameters.osc_vtune_lag;
    result.loop.ndiv = point.ndiv;
    result.loop.ref_hz = parameters.ref_hz;
    return result;
}

int nearest_band(const Parameters& parameters, double hz)
{
    Oscillator oscillator(parameters);
    int best = 0;
    for (int band = 1; band < 32; ++band)
        if (std::fabs(oscillator.frequency(band, parameters.hold_v) - hz)
            < std::fabs(oscillator.frequency(best, parameters.hold_v) - hz))
            best = band;
    return best;
}

double band_step(const Parameters& parameters, int band)
{
    Oscillator oscillator(parameters);
    int low = std::max(band - 1, 0);
    int high = std::min(band + 1, 31);
    return std::fabs(oscillator.frequency(high, parameters.hold_v) - oscillator.frequency(low, parameters.hold_v))
           / (high - low);
}

double landing_range(const Parameters& parameters, int band)
{
    if (!parameters.has_osc_residue)
        throw std::runtime_error(parameters.source + ": the landing range needs the key 'osc_residue', which the "
                                                     "block runs write");
    double count = parameters.fcnt_div * parameters.ref_hz / 512;
    return band_step(parameters, band) / 2 + count + parameters.osc_residue;
}

}  // namespace nahir
