// NAHIR loop model
#include "loop.hpp"

#include "blocks.hpp"
#include "filter.hpp"
#include "logic.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <deque>
#include <limits>
#include <map>
#include <stdexcept>

namespace nahir {

namespace {

constexpr double never = std::numeric_limits<double>::infinity();
constexpr double unknown = std::numeric_limits<double>::quiet_NaN();
constexpr std::size_t frame_run = 32768;
constexpr std::size_t frame_match = 256;
constexpr std::size_t frame_search = 64;

enum class Pin { csb, sclk, mosi, sample };

struct PinEvent {
    double time;
    Pin pin;
    bool level;
};

enum class Override { none, vtune, frequency };

// Gauss-Legendre nodes and weights on [0, 1]
constexpr double gauss_node[3] = {0.1127016653792583, 0.5, 0.8872983346207417};
constexpr double gauss_weight[3] = {0.2777777777777778, 0.4444444444444444, 0.2777777777777778};

}  // namespace

int nint_of(double ndiv)
{
    return static_cast<int>(std::floor(ndiv / 2 + 1e-12));
}

std::uint32_t frac_of(double ndiv)
{
    double half = ndiv / 2;
    double frac = std::round((half - nint_of(ndiv)) * 1048576.0);
    return static_cast<std::uint32_t>(std::clamp(frac, 0.0, 1048575.0));
}

struct Loop::Engine {
    Engine(const Parameters& parameters)
        : p(parameters), oscillator(parameters), pump(parameters),
          filter(parameters.filter, parameters.osc_vtune_immediate, parameters.osc_vtune_lag),
          ref_period(1 / parameters.ref_hz)
    {
        hold_nodes();
        monitored = p.hold_v;
        moduli_in_flight.assign(p.mmd_latency, 16);
        registers = {{reg::mode, 0x04}, {reg::nint, 14}, {reg::frac_high, 0}, {reg::frac_mid, 0},
                     {reg::frac_low, 0}, {reg::trim, 4}, {reg::band_stored, 16}, {reg::amp_stored, 16}};
    }

    Parameters p;
    Oscillator oscillator;
    Pump pump;
    LoopFilter filter;
    std::unique_ptr<Logic> logic;
    LogicPins pins;
    bool sequenced = false;

    double now = 0;
    FilterState node;
    double ref_period;

    // Reference
    double ref_origin = 0;
    std::int64_t ref_half = 0;
    std::int64_t ref_cycles = 0;
    bool explicit_reference = false;
    std::deque<double> explicit_edges;
    double explicit_fall = never;

    // Oscillator and divider
    double osc_phase = 0;
    double osc_total = 0;
    int cycle_modulus = 16;
    std::deque<int> moduli_in_flight;
    bool fdiv_stopped = false;
    double frequency_offset = 0;
    double temperature_offset = 0;
    Override override_kind = Override::none;
    double override_value = 0;
    std::int64_t fdiv_cycles = 0;

    // Band-search counter
    bool gate = false;
    double gate_start = 0;
    int count = 0;

    // PFD
    bool up = false;
    bool dn = false;
    double up_since = 0;
    double dn_since = 0;
    double reset_at = never;
    std::int64_t dn_edge = 0;
    bool up_late_checked = false;
    bool dn_late_checked = false;
    bool late = false;
    bool late_clear_was = false;
    std::int64_t late_reads = 0;

    // Window monitor
    double monitored = 0;

    // SPI
    std::deque<PinEvent> spi;
    double spi_free = 0;
    int miso_word = 0;
    std::map<int, int> registers;

    // Phase error frame
    bool released = false;
    std::vector<int> release_moduli;
    std::vector<std::int64_t> release_edges;
    std::vector<int> reference_moduli;
    bool frame_known = false;
    bool frame_failed = false;
    std::size_t frame_offset = 0;
    double frame_mean = 0;
    double half_ndiv = 14;
    double accumulated = 0;
    std::map<std::int64_t, double> accumulated_at;
    std::deque<double> recent_errors;
    double last_pfd_error = unknown;
    double last_error = unknown;
    double last_error_time = 0;
    std::uint32_t mash_seed = 1;
    bool mash_integer = false;
    bool mash_dither = true;

    // Records
    bool tracing = false;
    std::vector<TracePoint> points;
    std::vector<double> edges;
    std::vector<int> edge_moduli;

    // Oscillator

    void hold_nodes() { node = filter.settle({p.hold_v, p.hold_v, p.hold_v}); }

    // The voltage that the tank sees, after the lags between vtune and the varactors
    double tank() const { return pins.hold ? p.hold_v : filter.tank(node); }

    double frequency(double voltage) const
    {
        if (!oscillator.running(pins.amp))
            return 0;
        if (override_kind == Override::frequency)
            return override_value;
        double v = voltage;
        if (override_kind == Override::vtune)
            v = override_value;
        double hz = oscillator.frequency(pins.band, v) + frequency_offset;
        if (temperature_offset != 0)
            hz += p.osc_tempco * temperature_offset;
        return std::max(hz, 0.0);
    }

    bool divider_running() const { return !fdiv_stopped && oscillator.running(pins.amp); }

    // Oscillator cycles over the next tau under a constant pump current
    double phase_gain(double current, double tau) const
    {
        if (pins.hold || override_kind != Override::none)
            return frequency(tank()) * tau;
        double sum = 0;
        for (int i = 0; i < 3; ++i)
            sum += gauss_weight[i] * frequency(filter.tank_at(node, current, gauss_node[i] * tau));
        return sum * tau;
    }

    double frequency_after(double current, double tau) const
    {
        if (pins.hold)
            return frequency(p.hold_v);
        return frequency(filter.tank_at(node, current, tau));
    }

    // Pump

    // Current reaches the filter only with the bias and the switches enabled and the loop released
    bool pumping() const { return pins.bias_en && pins.cp_en && !pins.hold; }

    double pump_current() const
    {
        if (!pumping())
            return 0;
        if (up && !dn)
            return pump.up(node.vcp, pins.trim);
        if (dn && !up)
            return -pump.down(node.vcp, pins.trim);
        return 0;
    }

    // Logic

    int counter_value() const
    {
        if (!gate)
            return count;
        double div = p.fcnt_div;
        return static_cast<int>(std::floor(osc_total / div) - std::floor(gate_start / div)) & 0x7FF;
    }

    void evaluate()
    {
        pins.late = late;
        pins.fcnt_count = counter_value();
        pins.amp_hi = oscillator.amplitude_high(pins.amp);
        logic->eval(pins);

        // The comparator follows the amp code at once
        bool amp_hi = oscillator.amplitude_high(pins.amp);
        if (amp_hi != pins.amp_hi) {
            pins.amp_hi = amp_hi;
            logic->eval(pins);
        }
        settle_outputs();
    }

    void settle_outputs()
    {
        // Clear late on the rising edge of late_clear, unless a pulse still holds it set
        if (pins.late_clear && !late_clear_was) {
            late = late_condition();
            ++late_reads;
        }
        late_clear_was = pins.late_clear;

        // Count while the gate is high
        if (pins.fcnt_clear) {
            count = 0;
            gate = false;
        }
        if (pins.fcnt_gate && !gate && !pins.fcnt_clear) {
            gate = true;
            gate_start = osc_total;
        } else if (!pins.fcnt_gate && gate) {
            count = counter_value();
            gate = false;
        }

        if (pins.hold)
            hold_nodes();

        // Start the phase error's frame at release
        bool releasing = pins.cp_en && !pins.hold;
        if (releasing && !released)
            release();
        if (!releasing && released && sequenced) {
            released = false;
            frame_known = false;
            recent_errors.clear();
            last_error = unknown;
        }
    }

    bool late_condition() const
    {
        double threshold = p.pfd_late;
        return (up && now - up_since >= threshold) || (dn && now - dn_since >= threshold);
    }

    // Phase error

    void release()
    {
        released = true;
        release_moduli.clear();
        release_edges.clear();
        recent_errors.clear();
        accumulated_at.clear();
        frame_known = false;
        frame_failed = false;

        int nint = registers[reg::nint] & 0x1F;
        std::uint32_t frac = (static_cast<std::uint32_t>(registers[reg::frac_high] & 0x0F) << 16)
                             | (static_cast<std::uint32_t>(registers[reg::frac_mid] & 0xFF) << 8)
                             | static_cast<std::uint32_t>(registers[reg::frac_low] & 0xFF);
        int mode = registers[reg::mode] & 0x03;
        if (sequenced) {
            mash_integer = (mode == 1);
            mash_dither = (registers[reg::mode] & 0x04) != 0;
        }
        MashInputs inputs;
        inputs.integer_mode = mash_integer;
        inputs.dither = mash_dither;
        inputs.nint = nint;
        inputs.frac = frac;
        inputs.seed = mash_seed;
        half_ndiv = mash_mean_modulus(inputs);
        reference_moduli = mash_sequence(inputs, frame_run);

        // Long-run mean of the accumulated modulus error, over the second half of the run
        // to stay clear of the MASH's start-up
        double sum = 0;
        double total = 0;
        std::size_t half = reference_moduli.size() / 2;
        for (std::size_t k = 0; k < reference_moduli.size(); ++k) {
            if (k >= half)
                total += sum;
            sum += reference_moduli[k] - half_ndiv;
        }
        frame_mean = total / (reference_moduli.size() - half);
    }

    // Align the loop's moduli since release with the MASH's own run from reset
    void find_frame()
    {
        if (frame_known || frame_failed || release_moduli.size() < frame_search + frame_match)
            return;
        for (std::size_t offset = 0; offset < frame_search; ++offset) {
            bool match = true;
            for (std::size_t i = 0; i < frame_match && match; ++i)
                match = release_moduli[offset + i] == reference_moduli[i];
            if (match) {
                frame_known = true;
                frame_offset = offset;
                accumulated = 0;
                accumulated_at.clear();
                for (std::size_t i = offset; i < release_moduli.size(); ++i) {
                    accumulated_at[release_edges[i]] = accumulated;
                    accumulated += release_moduli[i] - half_ndiv;
                }
                return;
            }
        }
        frame_failed = true;
        std::fprintf(stderr, "note: the loop's moduli after release do not follow rtl/mash.sv with seed 0x%06x, "
                             "so the phase error stays undefined\n", static_cast<unsigned>(mash_seed));
    }

    void record_cycle(int modulus)
    {
        if (!released)
            return;
        release_moduli.push_back(modulus);
        release_edges.push_back(fdiv_cycles);
        if (!frame_known) {
            find_frame();
            return;
        }

        // Keep checking the loop's moduli against the MASH's own run
        std::size_t index = release_moduli.size() - 1 - frame_offset;
        if (index < reference_moduli.size() && reference_moduli[index] != modulus) {
            frame_known = false;
            frame_failed = true;
            std::fprintf(stderr, "note: the loop's modulus left the MASH's own sequence at cycle %zu after "
                                 "release, so the phase error stays undefined\n", index);
            return;
        }
        accumulated_at[fdiv_cycles] = accumulated;
        accumulated += modulus - half_ndiv;
        if (accumulated_at.size() > 64)
            accumulated_at.erase(accumulated_at.begin());
    }

    void record_pfd_error(double dt, double ref_time, std::int64_t edge)
    {
        last_pfd_error = dt;
        if (!released || !frame_known)
            return;
        auto found = accumulated_at.find(edge);
        if (found == accumulated_at.end())
            return;
        double input_period = ref_period / half_ndiv;
        double error = dt - input_period * (found->second - frame_mean);
        recent_errors.push_back(error);
        if (recent_errors.size() > 8)
            recent_errors.pop_front();
        last_error = error;
        last_error_time = ref_time;
    }

    double phase_error() const
    {
        if (!frame_known || recent_errors.size() < 8)
            return unknown;
        double sum = 0;
        for (double e : recent_errors)
            sum += e;
        return sum / recent_errors.size();
    }

    // Events

    double next_ref_time() const
    {
        if (explicit_reference) {
            double rise = explicit_edges.empty() ? never : explicit_edges.front();
            return std::min(rise, explicit_fall);
        }
        return ref_origin + ref_half * ref_period / 2;
    }

    double next_late_check() const
    {
        double at = never;
        if (up && !up_late_checked)
            at = std::min(at, up_since + p.pfd_late);
        if (dn && !dn_late_checked)
            at = std::min(at, dn_since + p.pfd_late);
        return at;
    }

    void reference_edge()
    {
        bool rising;
        if (explicit_reference) {
            if (!explicit_edges.empty() && explicit_edges.front() <= explicit_fall) {
                double rise = explicit_edges.front();
                explicit_edges.pop_front();
                explicit_fall = explicit_edges.empty() ? rise + ref_period / 2
                                                       : (rise + explicit_edges.front()) / 2;
                rising = true;
            } else {
                explicit_fall = never;
                rising = false;
            }
        } else {
            rising = (ref_half % 2) == 0;
            ++ref_half;
        }

        pins.ref_clk = rising;
        if (rising) {
            ++ref_cycles;
            if (!up) {
                up = true;
                up_since = now;
                up_late_checked = false;
            }
            if (dn && reset_at == never)
                reset_at = now + p.pfd_reset;
            if (tracing)
                record_point();
        }
        evaluate();
    }

    void fdiv_edge(bool rising)
    {
        pins.fdiv = rising;
        if (rising) {
            ++fdiv_cycles;
            osc_phase -= 2.0 * cycle_modulus;
            if (!dn) {
                dn = true;
                dn_since = now;
                dn_edge = fdiv_cycles;
                dn_late_checked = false;
            }
            if (up && reset_at == never)
                reset_at = now + p.pfd_reset;
            if (tracing) {
                edges.push_back(now);
                edge_moduli.push_back(cycle_modulus);
            }
        }
        evaluate();

        // Pass the modulus through the divider's latency
        if (rising) {
            moduli_in_flight.push_back(pins.modulus);
            cycle_modulus = moduli_in_flight.front();
            moduli_in_flight.pop_front();
            record_cycle(cycle_modulus);
        }
    }

    void pfd_reset()
    {
        double dt = dn_since - up_since;
        up = false;
        dn = false;
        reset_at = never;
        if (pumping())
            node = filter.inject(node, pump.correction(dt, pins.trim));
        record_pfd_error(dt, up_since, dn_edge);
    }

    void late_check()
    {
        if (up && !up_late_checked && now >= up_since + p.pfd_late) {
            up_late_checked = true;
            late = true;
        }
        if (dn && !dn_late_checked && now >= dn_since + p.pfd_late) {
            dn_late_checked = true;
            late = true;
        }
        evaluate();
    }

    void pin_event(const PinEvent& event)
    {
        switch (event.pin) {
        case Pin::csb: pins.csb = event.level; break;
        case Pin::sclk: pins.sclk = event.level; break;
        case Pin::mosi: pins.mosi = event.level; break;
        case Pin::sample: miso_word = (miso_word << 1) | (pins.miso ? 1 : 0); return;
        }
        evaluate();
    }

    void record_point()
    {
        TracePoint point;
        point.time = now;
        point.vtune = pins.hold ? p.hold_v : node.vtune;
        point.vcp = node.vcp;
        point.fvco = frequency(tank());
        point.pfd_error = last_pfd_error;
        point.error = frame_known ? last_error : unknown;
        point.error_time = last_error_time;
        point.phase_error = phase_error();
        point.modulus = cycle_modulus;
        point.band = pins.band;
        point.lock = pins.lock;
        points.push_back(point);
    }

    // Time

    // Moves the loop to the next event no later than limit, and handles what falls due
    void step(double limit)
    {
        double t_ref = next_ref_time();
        double t_spi = spi.empty() ? never : spi.front().time;
        double t_late = next_late_check();
        double target = std::min({limit, t_ref, t_spi, t_late, reset_at});
        double tau = std::max(target - now, 0.0);
        double current = pump_current();

        // Find an fdiv edge inside the step
        bool edge = false;
        bool edge_rising = false;
        if (divider_running() && tau > 0) {
            double goal = pins.fdiv ? 1.0 * cycle_modulus : 2.0 * cycle_modulus;
            double gained = phase_gain(current, tau);
            if (osc_phase + gained >= goal) {
                double f0 = frequency_after(current, 0);
                double t = f0 > 0 ? std::clamp((goal - osc_phase) / f0, 0.0, tau) : tau;
                for (int i = 0; i < 8; ++i) {
                    double miss = osc_phase + phase_gain(current, t) - goal;
                    double rate = frequency_after(current, t);
                    if (rate <= 0)
                        break;
                    double next = std::clamp(t - miss / rate, 0.0, tau);
                    bool done = std::fabs(next - t) < 1e-17;
                    t = next;
                    if (done)
                        break;
                }
                tau = t;
                gained = goal - osc_phase;
                edge = true;
                edge_rising = !pins.fdiv;
            }
            osc_phase += gained;
            osc_total += gained;
        }

        // Move the filter and the time, with the lags settled while the oscillator is held
        if (pins.hold)
            hold_nodes();
        else if (tau > 0)
            node = filter.advance(node, current, tau);
        if (override_kind != Override::none)
            node = filter.settle_lags(node);
        double moved = edge ? tau : target - now;
        now = edge ? now + tau : target;
        if (monitor(moved) && !edge)
            evaluate();

        if (edge) {
            fdiv_edge(edge_rising);
            return;
        }

        // Handle what falls due, in a fixed order
        while (!spi.empty() && spi.front().time <= now) {
            PinEvent event = spi.front();
            spi.pop_front();
            pin_event(event);
        }
        if (next_ref_time() <= now)
            reference_edge();
        if (reset_at <= now)
            pfd_reset();
        if (next_late_check() <= now)
            late_check();
    }

    // Follows vtune through vtmon's response and sets its two flags with their hysteresis; true
    // when a flag changed
    bool monitor(double moved)
    {
        double vtune = pins.hold ? p.hold_v : node.vtune;
        if (moved > 0)
            monitored = vtune + (monitored - vtune) * std::exp(-moved / p.vtmon_response);
        bool low = pins.vtune_low ? monitored <= p.vtmon_low_clear : monitored < p.vtmon_low_set;
        bool high = pins.vtune_high ? monitored >= p.vtmon_high_clear : monitored > p.vtmon_high_set;
        if (low == pins.vtune_low && high == pins.vtune_high)
            return false;
        pins.vtune_low = low;
        pins.vtune_high = high;
        return true;
    }

    Status status() const
    {
        Status s;
        s.time = now;
        s.vc1 = node.vc1;
        s.vcp = node.vcp;
        s.vtune = pins.hold ? p.hold_v : node.vtune;
        s.fvco = frequency(tank());
        s.lock = pins.lock;
        s.search_fail = pins.search_fail;
        s.amp_fail = pins.amp_fail;
        s.codes_stale = pins.codes_stale;
        s.band = pins.band;
        s.amp = pins.amp;
        s.trim = pins.trim;
        s.modulus = cycle_modulus;
        s.hold = pins.hold;
        s.bias_en = pins.bias_en;
        s.cp_en = pins.cp_en;
        s.fcnt_gate = pins.fcnt_gate;
        s.late = late;
        s.late_reads = late_reads;
        s.monitored = monitored;
        s.vtune_low = pins.vtune_low;
        s.vtune_high = pins.vtune_high;
        s.fdiv_lost = pins.fdiv_lost;
        s.reruns = pins.reruns;
        s.phase_error = phase_error();
        s.ref_cycles = ref_cycles;
        s.fdiv_cycles = fdiv_cycles;
        return s;
    }
};

Loop::Loop(const Parameters& parameters) : engine(std::make_unique<Engine>(parameters))
{
    engine->logic = make_sequenced_logic();
    if (!engine->logic)
        throw std::runtime_error("this build of the model has no rtl/nahir_logic.sv; "
                                 "only preset runs are available");
    engine->sequenced = true;
    engine->mash_seed = sequenced_mash_seed();

    // Verilated flops see an asynchronous reset only on its falling edge, and the reset
    // synchronisers start at zero. Clock them high first, so that every reset falls.
    engine->pins.por_n = true;
    engine->pins.rst_n = true;
    for (int i = 0; i < 4; ++i)
        for (bool level : {true, false}) {
            engine->pins.fdiv = level;
            engine->pins.ref_clk = level;
            engine->pins.sclk = level;
            engine->logic->eval(engine->pins);
        }
    engine->pins.por_n = false;
    engine->pins.rst_n = false;
    engine->evaluate();
}

Loop::Loop(const Parameters& parameters, const Preset& preset)
    : engine(std::make_unique<Engine>(parameters))
{
    Engine& e = *engine;
    MashInputs inputs;
    inputs.integer_mode = preset.mode == Mode::integer;
    inputs.dither = preset.dither;
    inputs.nint = nint_of(preset.ndiv);
    inputs.frac = inputs.integer_mode ? 0 : frac_of(preset.ndiv);
    inputs.seed = preset.seed;
    e.logic = make_mash_logic(inputs, preset.band, preset.amp, preset.trim, preset.bias_en);
    e.mash_seed = preset.seed;
    e.mash_integer = inputs.integer_mode;
    e.mash_dither = inputs.dither;
    e.registers[reg::nint] = inputs.nint;
    e.registers[reg::frac_high] = (inputs.frac >> 16) & 0x0F;
    e.registers[reg::frac_mid] = (inputs.frac >> 8) & 0xFF;
    e.registers[reg::frac_low] = inputs.frac & 0xFF;
    e.registers[reg::trim] = preset.trim;

    // Charge the filter and leave reset
    double vtune = preset.vtune;
    e.node.vtune = vtune;
    e.node.vcp = preset.vcp < 0 ? vtune : preset.vcp;
    e.node.vc1 = preset.vc1 < 0 ? vtune : preset.vc1;
    e.node = e.filter.settle(e.node);
    e.now = preset.start_time;
    e.ref_origin = preset.start_time + (preset.mash_cycles > 0 ? 0 : e.ref_period);
    e.pins.por_n = true;
    e.pins.rst_n = true;
    e.logic->eval(e.pins);
    e.pins.rst_n = false;
    e.logic->eval(e.pins);
    e.pins.rst_n = true;
    e.evaluate();

    // Clock the MASH up to the starting edge, which falls at the start time
    for (int i = 0; i + 1 < preset.mash_cycles; ++i) {
        e.pins.fdiv = true;
        e.logic->eval(e.pins);
        ++e.fdiv_cycles;
        e.moduli_in_flight.push_back(e.pins.modulus);
        e.cycle_modulus = e.moduli_in_flight.front();
        e.moduli_in_flight.pop_front();
        e.record_cycle(e.cycle_modulus);
        e.pins.fdiv = false;
        e.logic->eval(e.pins);
    }
    if (preset.mash_cycles > 0)
        e.fdiv_edge(true);
    e.osc_phase = 0;
}

Loop::~Loop() = default;

const Parameters& Loop::parameters() const
{
    return engine->p;
}

bool Loop::sequenced() const
{
    return engine->sequenced;
}

void Loop::set_temperature_offset(double kelvin)
{
    if (!engine->p.has_osc_tempco && kelvin != 0)
        throw std::runtime_error(engine->p.source + ": a temperature offset needs the key osc_tempco");
    engine->temperature_offset = kelvin;
}

void Loop::set_frequency_offset(double hz)
{
    engine->frequency_offset = hz;
}

void Loop::hold_oscillator_at_rail(Rail rail)
{
    Engine& e = *engine;
    e.override_kind = Override::vtune;
    e.override_value = rail == Rail::low ? e.oscillator.vtune_low(e.pins.band)
                                         : e.oscillator.vtune_high(e.pins.band);
}

void Loop::hold_oscillator_frequency(double hz)
{
    engine->override_kind = Override::frequency;
    engine->override_value = hz;
}

void Loop::release_oscillator()
{
    engine->override_kind = Override::none;
    engine->node = engine->filter.settle(engine->node);
}

void Loop::stop_fdiv(bool stopped)
{
    engine->fdiv_stopped = stopped;
}

void Loop::inject_late()
{
    engine->late = true;
    engine->evaluate();
}

void Loop::spi_write(int address, int data)
{
    Engine& e = *engine;
    int frame = 0x8000 | ((address & 0x7F) << 8) | (data & 0xFF);
    double half = 1 / (2 * sclk_hz);
    double t = std::max(e.now, e.spi_free);

    // Shift out the frame, data set up half a clock ahead of each rising sclk
    e.spi.push_back({t, Pin::csb, false});
    for (int bit = 15; bit >= 0; --bit) {
        e.spi.push_back({t, Pin::mosi, ((frame >> bit) & 1) != 0});
        e.spi.push_back({t + half, Pin::sclk, true});
        e.spi.push_back({t + 2 * half, Pin::sclk, false});
        t += 2 * half;
    }
    e.spi.push_back({t + half, Pin::csb, true});
    e.spi_free = t + 2 * half;
    if (address != reg::control)
        e.registers[address] = data & 0xFF;
    run_until(e.spi_free);
}

int Loop::spi_read(int address)
{
    Engine& e = *engine;
    int frame = ((address & 0x7F) << 8);
    double half = 1 / (2 * sclk_hz);
    double t = std::max(e.now, e.spi_free);

    // Sample miso on the rising sclk of the data bits
    e.spi.push_back({t, Pin::csb, false});
    for (int bit = 15; bit >= 0; --bit) {
        e.spi.push_back({t, Pin::mosi, ((frame >> bit) & 1) != 0});
        if (bit < 8)
            e.spi.push_back({t + half, Pin::sample, false});
        e.spi.push_back({t + half, Pin::sclk, true});
        e.spi.push_back({t + 2 * half, Pin::sclk, false});
        t += 2 * half;
    }
    e.spi.push_back({t + half, Pin::csb, true});
    e.spi_free = t + 2 * half;
    e.miso_word = 0;
    run_until(e.spi_free);
    return e.miso_word & 0xFF;
}

void Loop::configure(const Setting& setting)
{
    std::uint32_t frac = frac_of(setting.ndiv);
    spi_write(reg::mode, static_cast<int>(setting.mode) | (setting.dither ? 0x04 : 0));
    spi_write(reg::nint, nint_of(setting.ndiv));
    spi_write(reg::frac_high, (frac >> 16) & 0x0F);
    spi_write(reg::frac_mid, (frac >> 8) & 0xFF);
    spi_write(reg::frac_low, frac & 0xFF);
    spi_write(reg::trim, setting.trim);
    spi_write(reg::band_stored, setting.band_stored);
    spi_write(reg::amp_stored, setting.amp_stored);
}

void Loop::start()
{
    spi_write(reg::control, 1);
}

void Loop::set_por_n(bool level)
{
    Engine& e = *engine;
    e.pins.por_n = level;
    if (!level)
        e.registers = {{reg::mode, 0x04}, {reg::nint, 14}, {reg::frac_high, 0}, {reg::frac_mid, 0},
                       {reg::frac_low, 0}, {reg::trim, 4}, {reg::band_stored, 16}, {reg::amp_stored, 16}};
    e.evaluate();
}

void Loop::set_rst_n(bool level)
{
    engine->pins.rst_n = level;
    engine->evaluate();
}

void Loop::pulse_por_n(double width)
{
    set_por_n(false);
    run_for(width);
    set_por_n(true);
}

void Loop::pulse_rst_n(double width)
{
    set_rst_n(false);
    run_for(width);
    set_rst_n(true);
}

void Loop::step_reference_phase(double cycles)
{
    Engine& e = *engine;
    double shift = cycles * e.ref_period;
    if (e.explicit_reference) {
        for (double& edge : e.explicit_edges)
            edge += shift;
        if (e.explicit_fall != never)
            e.explicit_fall += shift;
    } else {
        e.ref_origin += shift;
    }
}

void Loop::set_reference_edges(const std::vector<double>& rising)
{
    Engine& e = *engine;
    e.explicit_reference = true;
    e.explicit_edges.assign(rising.begin(), rising.end());
    std::sort(e.explicit_edges.begin(), e.explicit_edges.end());
    while (!e.explicit_edges.empty() && e.explicit_edges.front() < e.now)
        e.explicit_edges.pop_front();
    e.explicit_fall = never;
    if (e.explicit_edges.empty())
        return;

    // An fdiv edge at the start with no reference edge within half a period came late,
    // so the PFD's UP pulse began one period before the first listed edge
    double first = e.explicit_edges.front();
    if (e.dn && first - e.now > e.ref_period / 2) {
        e.up = true;
        e.up_since = first - e.ref_period;
        e.up_late_checked = e.now - e.up_since >= e.p.pfd_late;
        e.reset_at = e.now + e.p.pfd_reset;
    }
}

void Loop::set_mash_seed(std::uint32_t seed)
{
    engine->mash_seed = seed;
}

void Loop::run_until(double time, const Progress& progress, double interval)
{
    Engine& e = *engine;
    double next_report = e.now + interval;
    while (e.now < time) {
        e.step(progress ? std::min(time, next_report) : time);
        if (progress && e.now >= next_report) {
            next_report += interval;
            if (!progress(e.status()))
                return;
        }
    }
}

void Loop::run_for(double duration, const Progress& progress, double interval)
{
    run_until(engine->now + duration, progress, interval);
}

Status Loop::status() const
{
    return engine->status();
}

void Loop::trace(bool on)
{
    engine->tracing = on;
    if (on) {
        engine->points.clear();
        engine->edges.clear();
        engine->edge_moduli.clear();
    }
}

const std::vector<TracePoint>& Loop::trace_points() const
{
    return engine->points;
}

const std::vector<double>& Loop::fdiv_edges() const
{
    return engine->edges;
}

const std::vector<int>& Loop::fdiv_edge_moduli() const
{
    return engine->edge_moduli;
}

const std::vector<int>& Loop::moduli() const
{
    return engine->release_moduli;
}

}  // namespace nahir
