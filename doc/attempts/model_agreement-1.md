# model_agreement, attempt 1

Run: `signoff sim signoff/nahir.toml loop --corner tt` on the schematics, with the transistor
run's reference aligned to fdiv after the MASH's start-up and stepped by 100 ps two edges later,
and the model started from the run's state at the alignment (filter nodes, MASH clock count,
reference edges). The model's parameters came from the block runs of the same bench.

| figure | transistors | model | difference |
|---|---|---|---|
| proportional step of vtune (mV) | -18.7 | -7.6 | 59 % |
| integral slope of vtune (mV/us) | -591 | -342 | 42 % |
| frequency deviation (MHz) | -2.21 | -1.26 | 43 % |

The two runs see the same MASH sequence and the same moduli, cycle by cycle. Two faults of
the comparison showed in the waveforms:

- The model's fdiv edges ran ahead of the transistor run's by 11 ps a cycle, because its
  tuning curve was measured at amp code 16 while the run uses the amp code that the
  oscillator bench calibrates (9 at tt), and the frequency moves by a few MHz over those codes.
- Over the ten cycles after the alignment the filter lost about 350 fC (C1 -0.7 mV, vcp
  -80 mV, vtune -46 mV), while the PFD's net on-time (-1151 ps) accounts for about 85 fC. The
  pump and its bias start from zero at the start of the 100 ns run, and their amplifiers and
  decoupling draw charge through the pump while they settle. The model has no such start.

The next attempt takes the model's curve at the run's amp code, and starts the pump and its
bias from their own operating point with the pump enabled and vcp at the lock voltage.
