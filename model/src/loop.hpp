// NAHIR loop model
#pragma once

#include "params.hpp"

#include <cstdint>
#include <functional>
#include <memory>
#include <vector>

namespace nahir {

enum class Mode { fractional = 0, integer = 1, band_hold = 2 };

enum class Rail { low, high };

// SPI register addresses
namespace reg {
constexpr int control = 0x00;
constexpr int mode = 0x01;
constexpr int nint = 0x02;
constexpr int frac_high = 0x03;
constexpr int frac_mid = 0x04;
constexpr int frac_low = 0x05;
constexpr int trim = 0x06;
constexpr int band_stored = 0x07;
constexpr int amp_stored = 0x08;
constexpr int status = 0x10;
constexpr int band = 0x11;
constexpr int amp = 0x12;
constexpr int state = 0x13;
}  // namespace reg

// Loop state at one instant. Times in seconds, voltages in volts.
struct Status {
    double time = 0;
    double vc1 = 0;
    double vcp = 0;
    double vtune = 0;
    double fvco = 0;

    // Logic outputs, read directly rather than over SPI
    bool lock = false;
    bool search_fail = false;
    bool amp_fail = false;
    bool codes_stale = false;
    int band = 0;
    int amp = 0;
    int trim = 0;
    int modulus = 0;
    bool hold = false;
    bool bias_en = false;
    bool cp_en = false;
    bool fcnt_gate = false;
    bool late = false;
    bool fdiv_lost = false;
    int reruns = 0;

    // late flags that the logic has read and cleared since time 0
    std::int64_t late_reads = 0;

    // vtune as vtmon sees it through its response, and vtmon's two flags
    double monitored = 0;
    bool vtune_low = false;
    bool vtune_high = false;

    // Phase error e of the architecture's Verification section, mean of the last 8 reference
    // cycles, positive when fdiv is late; NaN while the frame is not yet known
    double phase_error = 0;

    std::int64_t ref_cycles = 0;
    std::int64_t fdiv_cycles = 0;
};

// One reference cycle of a run, recorded when tracing is on. error is the last cycle's e and
// error_time the reference edge that it belongs to.
struct TracePoint {
    double time = 0;
    double vtune = 0;
    double vcp = 0;
    double fvco = 0;
    double pfd_error = 0;
    double error = 0;
    double error_time = 0;
    double phase_error = 0;
    int modulus = 0;
    int band = 0;
    bool lock = false;
};

// Register values for one setting of the loop
struct Setting {
    Mode mode = Mode::fractional;
    double ndiv = 27.9;
    bool dither = true;
    int trim = 4;
    int band_stored = 16;
    int amp_stored = 16;
};

// NINT and FRAC of a total division N (N = 2 (NINT + FRAC / 2^20))
int nint_of(double ndiv);
std::uint32_t frac_of(double ndiv);

// Controls that replace the sequencer, for tests and for runs started in lock
struct Preset {
    Mode mode = Mode::fractional;
    double ndiv = 27.9;
    bool dither = true;
    int band = 16;
    int amp = 16;
    int trim = 4;
    bool bias_en = true;
    double vtune = 0.6;
    double vcp = -1;   // negative: equal to vtune
    double vc1 = -1;   // negative: equal to vtune
    std::uint32_t seed = 1;

    // fdiv edges that the MASH has seen since its reset when the run starts, the last one at
    // start_time
    int mash_cycles = 0;
    double start_time = 0;
};

class Loop {
public:
    // Loop around the Verilated rtl/nahir_logic.sv. Time starts at 0 with por_n and rst_n low.
    explicit Loop(const Parameters& parameters);

    // Loop around the MASH alone, with band, amp, trim and the pump fixed from the preset, the
    // filter charged to the preset's vtune and the pump enabled
    Loop(const Parameters& parameters, const Preset& preset);

    ~Loop();
    Loop(const Loop&) = delete;
    Loop& operator=(const Loop&) = delete;

    const Parameters& parameters() const;
    bool sequenced() const;

    // Oscillator
    void set_temperature_offset(double kelvin);
    void set_frequency_offset(double hz);
    void hold_oscillator_at_rail(Rail rail);
    void hold_oscillator_frequency(double hz);
    void release_oscillator();
    void stop_fdiv(bool stopped);

    // PFD
    void inject_late();

    // SPI frames at sclk_hz, run in simulated time while the loop goes on
    void spi_write(int address, int data);
    int spi_read(int address);
    void configure(const Setting& setting);
    void start();
    double sclk_hz = 10e6;

    // Resets
    void set_por_n(bool level);
    void set_rst_n(bool level);
    void pulse_por_n(double width = 100e-9);
    void pulse_rst_n(double width = 100e-9);

    // Delays every later reference edge by cycles reference periods
    void step_reference_phase(double cycles);

    // Rising reference edges at these times from now on, in place of the free-running reference
    void set_reference_edges(const std::vector<double>& rising);

    // MASH seed that rtl/nahir_logic.sv uses, for the phase error's frame
    void set_mash_seed(std::uint32_t seed);

    // Runs to time; progress is called every interval and stops the run by returning false
    using Progress = std::function<bool(const Status&)>;
    void run_until(double time, const Progress& progress = {}, double interval = 1e-6);
    void run_for(double duration, const Progress& progress = {}, double interval = 1e-6);

    Status status() const;

    // Per reference cycle record, cleared when tracing starts
    void trace(bool on);
    const std::vector<TracePoint>& trace_points() const;

    // Times of the fdiv rising edges, and the modulus of the cycle that each one ends,
    // recorded while tracing
    const std::vector<double>& fdiv_edges() const;
    const std::vector<int>& fdiv_edge_moduli() const;

    // Modulus of every fdiv cycle since the loop was released
    const std::vector<int>& moduli() const;

private:
    struct Engine;
    std::unique_ptr<Engine> engine;
};

}  // namespace nahir
