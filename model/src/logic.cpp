// Verilated logic behind one pin interface
#include "logic.hpp"

#include "Vmash.h"
#include "verilated.h"
#ifdef NAHIR_HAVE_LOGIC
#include "Vnahir_logic.h"
#endif

namespace nahir {

namespace {

class MashLogic : public Logic {
public:
    MashLogic(const MashInputs& inputs, int band, int amp, int trim, bool bias_en)
        : context(std::make_unique<VerilatedContext>()), mash(std::make_unique<Vmash>(context.get())),
          band(band), amp(amp), trim(trim), bias_en(bias_en)
    {
        mash->integer_mode = inputs.integer_mode;
        mash->dither_enable = inputs.dither;
        mash->nint = inputs.nint & 0x1F;
        mash->frac = inputs.frac & 0xFFFFF;
        mash->seed = inputs.seed & 0x7FFFFF;
    }

    ~MashLogic() override { mash->final(); }

    void eval(LogicPins& pins) override
    {
        mash->fdiv = pins.fdiv;
        mash->rst_n = pins.rst_n && pins.por_n;
        mash->eval();
        pins.modulus = mash->modulus;
        pins.band = band;
        pins.amp = amp;
        pins.trim = trim;
        pins.hold = false;
        pins.bias_en = bias_en;
        pins.cp_en = true;
        pins.miso = false;
        pins.late_clear = false;
        pins.fcnt_gate = false;
        pins.fcnt_clear = false;
        pins.lock = false;
        pins.search_fail = false;
        pins.amp_fail = false;
        pins.codes_stale = false;
        pins.fdiv_lost = false;
        pins.reruns = 0;
    }

private:
    std::unique_ptr<VerilatedContext> context;
    std::unique_ptr<Vmash> mash;
    int band;
    int amp;
    int trim;
    bool bias_en;
};

#ifdef NAHIR_HAVE_LOGIC
class SequencedLogic : public Logic {
public:
    SequencedLogic()
        : context(std::make_unique<VerilatedContext>()),
          top(std::make_unique<Vnahir_logic>(context.get()))
    {
    }

    ~SequencedLogic() override { top->final(); }

    void eval(LogicPins& pins) override
    {
        top->fdiv = pins.fdiv;
        top->ref_clk = pins.ref_clk;
        top->por_n = pins.por_n;
        top->rst_n = pins.rst_n;
        top->sclk = pins.sclk;
        top->csb = pins.csb;
        top->mosi = pins.mosi;
        top->late = pins.late;
        top->amp_hi = pins.amp_hi;
        top->fcnt_count = pins.fcnt_count & 0x7FF;
        top->vtune_low = pins.vtune_low;
        top->vtune_high = pins.vtune_high;
        top->eval();
        pins.miso = top->miso;
        pins.modulus = top->modulus;
        pins.band = top->band;
        pins.amp = top->amp;
        pins.trim = top->trim;
        pins.hold = top->hold;
        pins.bias_en = top->bias_en;
        pins.cp_en = top->cp_en;
        pins.late_clear = top->late_clear;
        pins.fcnt_gate = top->fcnt_gate;
        pins.fcnt_clear = top->fcnt_clear;
        pins.lock = top->lock;
        pins.search_fail = top->search_fail;
        pins.amp_fail = top->amp_fail;
        pins.codes_stale = top->codes_stale;
        pins.fdiv_lost = top->fdiv_lost;
        pins.reruns = top->reruns;
    }

private:
    std::unique_ptr<VerilatedContext> context;
    std::unique_ptr<Vnahir_logic> top;
};
#endif

}  // namespace

std::unique_ptr<Logic> make_sequenced_logic()
{
#ifdef NAHIR_HAVE_LOGIC
    return std::make_unique<SequencedLogic>();
#else
    return nullptr;
#endif
}

bool have_sequenced_logic()
{
#ifdef NAHIR_HAVE_LOGIC
    return true;
#else
    return false;
#endif
}

std::uint32_t sequenced_mash_seed()
{
#ifdef NAHIR_HAVE_LOGIC
    return NAHIR_MASH_SEED;
#else
    return 1;
#endif
}

std::unique_ptr<Logic> make_mash_logic(const MashInputs& inputs, int band, int amp, int trim,
                                       bool bias_en)
{
    return std::make_unique<MashLogic>(inputs, band, amp, trim, bias_en);
}

double mash_mean_modulus(const MashInputs& inputs)
{
    if (inputs.integer_mode)
        return inputs.nint;
    return inputs.nint + ((inputs.frac & 0xFFFFF) + (inputs.dither ? 0.5 : 0.0)) / 1048576.0;
}

std::vector<int> mash_sequence(const MashInputs& inputs, std::size_t count)
{
    MashLogic logic(inputs, 0, 0, 0, true);
    LogicPins pins;

    // Reset on a falling edge, then clock
    pins.por_n = true;
    pins.rst_n = true;
    logic.eval(pins);
    pins.rst_n = false;
    logic.eval(pins);
    pins.rst_n = true;
    logic.eval(pins);

    std::vector<int> moduli;
    moduli.reserve(count);
    for (std::size_t i = 0; i < count; ++i) {
        pins.fdiv = true;
        logic.eval(pins);
        moduli.push_back(pins.modulus);
        pins.fdiv = false;
        logic.eval(pins);
    }
    return moduli;
}

}  // namespace nahir
