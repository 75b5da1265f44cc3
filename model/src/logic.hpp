// Verilated logic behind one pin interface
#pragma once

#include <cstdint>
#include <memory>
#include <vector>

namespace nahir {

struct LogicPins {
    // Inputs
    bool fdiv = false;
    bool ref_clk = false;
    bool por_n = false;
    bool rst_n = false;
    bool sclk = false;
    bool csb = true;
    bool mosi = false;
    bool late = false;
    bool amp_hi = false;
    int fcnt_count = 0;
    bool vtune_low = false;
    bool vtune_high = false;

    // Outputs
    bool miso = false;
    int modulus = 16;
    int band = 16;
    int amp = 16;
    int trim = 4;
    bool hold = false;
    bool bias_en = false;
    bool cp_en = false;
    bool late_clear = false;
    bool fcnt_gate = false;
    bool fcnt_clear = false;
    bool lock = false;
    bool search_fail = false;
    bool amp_fail = false;
    bool codes_stale = false;
    bool fdiv_lost = false;
    int reruns = 0;
};

class Logic {
public:
    virtual ~Logic() = default;
    virtual void eval(LogicPins& pins) = 0;
};

struct MashInputs {
    bool integer_mode = false;
    bool dither = true;
    int nint = 14;
    std::uint32_t frac = 0;
    std::uint32_t seed = 1;
};

// rtl/nahir_logic.sv; null when the build has no such top
std::unique_ptr<Logic> make_sequenced_logic();
bool have_sequenced_logic();
std::uint32_t sequenced_mash_seed();

// rtl/mash.sv with the other outputs fixed, for runs without the sequencer
std::unique_ptr<Logic> make_mash_logic(const MashInputs& inputs, int band, int amp, int trim,
                                       bool bias_en = true);

// Long-run mean modulus; the LSB dither adds half an LSB of FRAC
double mash_mean_modulus(const MashInputs& inputs);

// Moduli of the MASH alone, one per fdiv edge after its reset
std::vector<int> mash_sequence(const MashInputs& inputs, std::size_t count);

}  // namespace nahir
