# NAHIR

NAHIR is a fractional-N sampling-clock PLL for a 2.1 GS/s data converter on IHP SG13G2. It
multiplies a 150 MHz reference by N = 27.33 to 28.67 with an npn13G2 LC oscillator at 4.1 to
4.3 GHz, halves that in a CML divider, and drives the converter's clock input at 2.05 to
2.15 GHz. A loop-filter switch (LFS) between the charge pump and the filter opens while the
pump's UP and DN currents overlap during the PFD reset, so the reset glitch and the pump's
mismatch current never reach the control node.

```
 ref 150M ─►┌─────┐ up/dn ┌──────────────┐ vcp  ┌──────┐ vtune ┌───────────────┐ 4.2G ┌──────┐ 2.1G ┌──────┐
            │ pfd ├──────►│ cpsw (+LFS)  ├─────►│  lf  ├──────►│ vco_core+tail ├─────►│ div2 ├──┬──►│ obuf ├─► converter
       ┌───►└──┬──┘ late  └──────▲───────┘      └──▲───┘       └──▲────────▲───┘      └──────┘  │   └──────┘
       │ fdiv  │          ibias  │ cpbias (trim) hold│        band│    amp │ ampdet ◄─ tank      │
       │    ┌──┴──────────────────────────────────────────────────────────────────────┐         │
       └────┤ mmd: 2 CML 2/3 cells ─ cml2cmos ─┬─ 2 CMOS 2/3 cells + extended range   │◄────────┘
            └───────────▲──────────────────────┴─► fcnt (band-search counter, fvco/8) ┘
                        │ modulus 10..18
                        └──────────────────────── MASH 1-1-1 (SystemVerilog, clocked by fdiv)
```

## Results

Every figure below is from a simulation of the schematics (no block is drawn yet) or from the
C++ model with parameters from block simulations of the schematics at the same corner, and
names the bench, the corner and the run that made it. "CI's run" is the `.ci/run` of commit
e821278 on a clean clone (55.3 minutes on 8 cores), whose `signoff run` judged every row at tt,
ss and ff and ended SIGNOFF OPEN: everything that failed is on the list of open items. "By
hand" is `signoff sim signoff/nahir.toml BENCH --corner CORNER` on the same schematics. What is not met or not built is listed in signoff/pending, which
CI prints. Jitter is an estimate.

| row of the specification | limit | figure | run and source |
|---|---|---|---|
| range_low, range_high | 4.1 GHz covered, 4.3 GHz covered | 3.853 to 4.603 GHz (tt), 3.688 to 4.437 GHz (ss), 4.034 to 4.782 GHz (ff) | CI's run, osc bench at each corner, schematic |
| band_overlap | at least 30 % | 97 % (tt), 77.8 % (ss), 116.3 % (ff) | CI's run, osc bench, schematic |
| bandwidth_low, bandwidth_high | 0.7 to 1.3 MHz | 0.892 to 1.165 MHz (tt), 0.983 to 1.273 MHz (ss), 0.771 to 1.174 MHz (ff) | CI's run, model bench: model over N swept in steps of 0.04 at both ends and the middle of the range, with the lock point also at both ends of the landing range |
| peaking | at most 1.5 dB | 1.08 dB (tt), 0.99 dB (ss), 1.36 dB (ff) | CI's run, model bench, the same sweep |
| jitter, 10 kHz to 75 MHz, fractional mode | at most 1.5 ps | 0.82 ps (tt), 0.96 ps (ss), 0.80 ps (ff), estimates; the pump's noise still dominates | CI's run, model bench at N = 27.9 (the same as `make model` on model/params/tt, ss and ff.params): the model's noise by source from .noise, the impulse sensitivity function and the measured Q(dt), with the assumed crystal reference |
| lock_time, from reset | at most 40 us | 30.7 us (tt), 32.7 us (ss), 29.7 us (ff) | CI's run, model bench: the model with the Verilated logic, from reset through the whole sequence to a phase error under 10 ps |
| frac_spur (stretch) | at most -40 dBc | -70.7 dBc (tt), -71.2 dBc (ss), -63.7 dBc (ff) at N = 27.9 | CI's run, model bench |
| lock_tt, lock | at most 10 ps | 2.64 ps (tt), 13.31 ps (ss), 4.93 ps (ff); unmet at ss, listed | CI's run and the runs by hand, loop bench, settling run (3 us): oscillator with its /2 and the MMD behavioural, fitted to the oscillator bench at the corner; PFD, pump, bias and filter as schematic transistors; MASH as RTL |
| lock_count | 0 | 0 at tt, ss and ff | CI's run, loop bench, 100 ns transistor run at each corner, every analog block as schematic transistors |
| lock_sign | 1 | 1 at tt and ff, -1 at ss: the pump's net charge opposes the step (UP less DN -1064 ps) but vtune rises by 3.4 mV while vcp relaxes toward C1 after the start-up; unmet, listed | the same runs, from the reference's alignment on |
| power at tt | at most 100 mW | 49.8 mW | the same run at tt, the three supplies (the logic's buffers beside it draw 3.4 uW) |
| model_agreement | at most 20 % | 15.2 % (tt), 10.6 % (ss), 39.6 % (ff); unmet at ff, listed | the same runs: the model from the transistor run's state at the alignment, at the run's own oscillator frequency, against the run's response to the 100 ps reference step (doc/attempts/model_agreement-3.md) |
| logic_bench | 0 | 0 failed checks (15 reset checks in Icarus, 26 cases around the model) | CI's run, logic bench: the RTL in Icarus, and the model with the Verilated logic at model/params/tt.params; the ss and ff cases at model/params/ss.params and ff.params |
| static phase error, nominal devices | at most 30 ps | 2.87 ps (tt), 11.18 ps (ss), 7.67 ps (ff) | CI's run, pump bench on the schematic pump, not yet on the extracted layout |
| static phase error, 20 fixed-seed samples | at most 30 ps | 2.93 to 18.06 ps, every sample under the 24 ps that the design review leaves the schematic before the layout | CI's run, pump bench at tt on the schematic, signoff's 20 samples |
| lfs_linear (design review case S1, with the linearity table) | 1 | 0 at tt, ss and ff (slopes up to 4.2, 4.6 and 3.3 % short of Icp against 3 %, the two sides within 1.7 % and 4.3 ps of each other) | pump bench by hand on the schematic, with the charge that a pulse leaves for the next four cycles counted; unmet after three attempts, listed |
| static phase error at 1.14 V and -40 C (case R14) | at most 30 ps | 7.97 ps (tt), 14.27 ps (ss), 3.62 ps (ff) | CI's run, pump bench on the schematic |
| late_flag (case S6) | 1 | 1 at tt, ss and ff | CI's run, PFD bench on the schematic |
| late_margin (case R11) | at least 0.3 ns | 0.348 ns (ff) to 0.848 ns | CI's run, PFD bench on the schematic |
| osc_drift (case R13) | at most 8 MHz | 4.60 to 6.68 MHz | CI's run, osc bench, amp code calibrated at the corner's temperature |

In every settling run e first grows after the pump is enabled at 200 ns, although UP is on
longer than DN in every cycle, because the pump's UP side stays off while the replica amplifier
slews the UP gate down from the supply (0.75 us at tt), and every reset overlap drains the
filter through DN meanwhile (doc/failures/pump-start-after-enable.md). The loop then
undershoots and returns within the filter zero's time constant (R·C1 = 1.85 us), and at ss it
is still moving in the run's last microsecond (doc/attempts/lock-1.md).

Block figures on the schematic, from each block's bench at tt:

| block | figure |
|---|---|
| oscillator | band 14 tunes through 4.2 GHz at vtune 0.52 V (tt); Kvco 106 to 110 MHz/V at 4.2 GHz over tt, ss and ff, flat within 6.8 %; drift at a fixed band, vtune and amp code over -40 to 125 °C 6.34, 4.60 and 6.68 MHz (tt, ss, ff, code calibrated at the corner's temperature); least reach of a landing band at -10 % Kvco 20.8 MHz (ff); core and tail 11.6 mW |
| div2 and obuf | 9.7 mW and 18.5 mW; obuf swing 535 mV single-ended into 0.4 pF a side, 46 ps edges |
| MMD | every cycle right (mmd_count_errors = 0) with moduli 10/18 alternating, 15/16 crossings and a MASH-like sequence at tt, ss, ff and both crossings; 10.2 mW; reload margin 4.1 ns; counts right up to 2.3 GHz at ss with -40 °C and miscounts at 2.6 GHz there |
| PFD | reset overlap 753 ps (542 ps at ff, 1082 ps at ss); late threshold 2.34 ns (1.84 to 3.04 ns over the corners) |
| pump | UP/DN mismatch 0.22 % at worst over vcp 0.35 to 0.85 V; Icp 75 uA at trim 4; net charge through the LFS in the overlap 0.31 fC, against 1.28 fC with the switch held closed (doc/pump_lfs.png); Q(dt) over ±1.2 ns in both orders in doc/pump_charge.png, slopes 0.6 to 4.2 % short of Icp at tt (pump bench by hand) |
| filter | R 18.5 kOhm, C1 100 pF (0.067 mm2 of cap_cmim), C2 2.5 pF, third pole 15.5 kOhm and 1 pF |
| MASH | mean modulus within 2^-12 of NINT + FRAC over 2^16 cycles, output within -3 to +4 (tests/rtl) |


## Use

The project needs the `signoff` command of this machine, which is the project's sign-off. Only
its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is
on the list of open items in signoff/pending.

Set up and build (ngspice 45, Icarus Verilog 13, CMake and the kit under $PDK_ROOT):

```
make build
```

Run the closed loop with every analog block on transistors, at a corner of your choice:

```
make loop CORNER=tt TEMP=27
```

Run the tests (the measurement tool's and the model's ctest cases, the logic's Icarus benches and
the model bench's parameter writer):

```
make test
```

Run the loop model at a corner's parameter file (model/params/CORNER.params; the tt, ss and ff
files are committed, and `make model-params CORNER=ss` writes one again from the block runs):

```
make model CORNER=tt MODE=frac NDIV=27.9 REF=150e6 STEP_PHASE=0.2
```

It prints the lock time from reset, the closed-loop bandwidth and peaking, the jitter by source
(an estimate) and the largest fractional spur. `make plots` draws doc/lock_transient.png and
doc/phase_noise.png from the model at tt (it needs matplotlib in $PYTHON_EXE). `make logic`
runs the logic bench, the Icarus reset test and the sequence cases around the model, and ends
with `failures = N`. `make model-bench` runs the model bench at a corner.

Each block has its own bench (`make osc`, `make div2`, `make mmd`, `make pfd`, `make pump`,
with `CORNER=tt`, `ss`, `ff`, or one of the crossings `ss_cold`, `ff_hot_low`,
`ss_fast_passives` and `ff_slow_passives`). A bench prints its figures as
`name = value` and works in build/bench/NAME/CORNER. `make crossings` runs the osc, div2, mmd,
pfd and pump benches at the four crossings (`BLOCKS="pfd pump"` runs some of them, `JOBS=1` one
bench at a time) and writes runs/crossings.md, failures too; it takes several hours of
processor time and is not part of CI. `make signoff` runs the whole sign-off. .ci/run does
everything that CI does, from installing packages to `signoff run`.

## The loop runs

CI judges the closed loop by the specification's fallback, because a settled run of the whole
loop on transistors takes far longer than 30 minutes a corner (about 20 hours, see
runs/loop-full-tt.md). The loop bench (benches/loop/run.sh, bench `loop`) makes these runs at
each corner:

1. The oscillator bench's tuning curve of one band at the corner. The bench starts from band 14
   and moves the band until 27.9 x 150 MHz falls between 0.45 and 0.75 V of vtune, and takes
   the amp code that the oscillator bench calibrates for it.
2. The settling run. The oscillator and its /2 are one XSPICE d_osc that follows half that
   tuning curve, and the MMD is a counter in Icarus that divides its edges by the modulus
   with the MMD's latency (the modulus written at one fdiv edge sets the next cycle). The
   counter leaves out an edge that comes less than half a period after the last one, because
   ngspice's Icarus bridge resends the edges of a rejected analog step, and the bench fails
   the run if a rejected step went back by half a period or more
   (doc/failures/settling-resent-edges.md). The PFD, pump, bias and filter are
   transistors and the MASH runs as RTL in d_cosim. The pump starts as in the product: its
   bias (bias_en) is on from the start of the run, at the operating point that it has after
   the band search, with the switches idle, and cp_en releases the switches at 200 ns, once
   the MASH has left its start-up. A probe run with the switches idle gives the phase error
   there, and the reference is moved so that the loop closes with 200 ps of error. settled_error_ps follows the
   definition of the design review's R7, from `nahir_meas phase`. The MASH's accumulated
   modulus error is taken about its own long-run mean (R9), from a run of the MASH alone in
   Icarus with the loop's seed and setting (8192 cycles), and the probe's closing error is
   measured in the same frame.
3. The transistor run, 100 ns (15 reference cycles) with every analog block on transistors,
   started at the preset codes and vtune from the operating point of the oscillator side. vdd
   ramps from zero in 1 ns, because the dividers' operating point does not converge at full
   supply, while vdda, bias_en, cp_en and the trim stand from the start. The run starts in
   lock, so the pump, its bias and the filter begin at their operating point with both enables
   high, which a separate run of the pump side gives (doc/failures/pump-start-after-enable.md).
   The
   reference comes from the bench's aligner, which shares the co-simulated top with the MASH
   (benches/loop/reference_aligner.sv). It copies fdiv's level through the dividers' and the
   MASH's start-up, so that the PFD sees every power-up edge in a pair, then runs at its own period from fdiv's sixth edge, placed where that edge would
   be with the MASH's accumulated error at its long-run mean and with the measured delay of
   the reference's buffer taken off. The loop is then in lock, and the PFD sees only the
   MASH's swing of about ±0.8 ns. The reference steps by 100 ps at its second edge after that.
   The run prints count_errors, correction_sign (from the alignment on, against the mean error
   of fdiv there) and power_mw.
4. The model's block runs at the corner (the same script as the model bench, with the tuning
   curve of the run's band at the run's amp code only), and the model
   started from the transistor run's state at the alignment (`nahir_meas align`: the filter's
   nodes, the MASH's clock count and the reference's edges) with the same MASH seed. The run's
   oscillator sits a few MHz off the block runs' curve and keeps settling through the run
   (doc/failures/osc-frequency-before-settling.md), so the model's curve is moved to the run's
   own frequency over the fdiv cycles before the step, Kvco is kept from the curve, and the
   offset follows the drift of a run of the oscillator alone from the same start
   (`nahir_meas frequency`). vtune is read as its mean over the nanosecond before each edge,
   because it carries the oscillator's ripple through the varactors. `nahir_meas agreement`
   compares vtune's proportional step, its integral slope and the oscillator's frequency
   deviation after the step, and prints agreement_pct.

Before this aligner the run started with fdiv several ns early, partly because a start-up
glitch of fdiv was counted as a reference period by the bench's own phase estimate, so the
earlier sign runs judged a correction of a large start-up error rather than of a step.

Note that ngspice's Icarus bridge prints "time reversal" when the analog solver rejects a step
after the logic has run ahead. The bridge then applies the inputs of that step again, a few ps
late. The bench counts these messages and shows them. They void a settling run only when a
step went back by half a period of the /2 output or more (about 240 ps), and they do not void
a transistor run, whose logic sees only fdiv.

The transistor runs use KLU and keep ngspice's default truncation-error control for XSPICE
devices (xtrtol = 7), with the time step held to 4.5 ps (doc/failures/loop-deck-klu-and-nan.md).

`make loop` runs the whole loop on transistors instead, for 5 us (LOOP_US sets it). A run with
less than 2 us of closed loop prints e over the second half of its closed loop, or over its
last ten reference cycles where that is longer. This shows how far the loop has moved but is
not the settled error. Its runs at tt so far, 60 ns and 100 ns of closed loop, are recorded in
runs/loop-full-tt.md with what they show of the pump while cp_en is low.


## Layout of the project

| folder | contents |
|---|---|
| blocks/ | one SPICE subcircuit a leaf cell; blocks/top/ holds the parents (mmd, nahir), instances only |
| models/coil.sp | the coil as a pi model (the kit has no inductor model) |
| rtl/ | the logic (sequencer, band search, amplitude calibration, lock detection, SPI registers and the MASH 1-1-1) in SystemVerilog, and the MASH's co-simulation top |
| model/ | the event-driven C++ loop model nahir_model around the Verilated logic, its ctest cases, plots and the committed tt parameter file |
| meas/ | the C++ measurement tool nahir_meas (phase error, count, sign, power, the model agreement) with its ctest cases |
| benches/ | one bench script a block, and the loop bench |
| signoff/ | the sign-off configuration, the locked limits and the list of open items |
| doc/ | the design review, block guides, failure notes, attempts and plots |
| runs/ | records of runs that are too long for CI |
| tests/ | the MASH's bench, test cases and planted faults |

Further reading: doc/design_review.rst (the review of the plan and the cases that cover each
finding), doc/pump.md, doc/mash.md, doc/logic.md, doc/oscillator.md, meas/README.rst,
model/README.rst, and the notes in doc/failures/.
