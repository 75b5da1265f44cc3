# NAHIR

NAHIR is a fractional-N sampling-clock PLL for a 2.1 GS/s data converter on IHP SG13G2. It
multiplies a 150 MHz reference by N = 27.33 to 28.67 with an npn13G2 LC oscillator at 4.1 to
4.3 GHz, halves that in a CML divider, and drives the converter's clock input at 2.05 to
2.15 GHz. A loop-filter switch (LFS) between the charge pump and the filter opens while the
pump's UP and DN currents overlap during the PFD reset, so the pump's mismatch current during
the overlap goes to a held node instead of the control node. What flows before the switch opens
(the currents' turn-on, and any skew of UP against DN) still reaches the filter.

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
names the bench, the corner and the run that made it. "CI's run of 89fe4bc" is the `.ci/run` of
that commit on a clean clone (SIGNOFF OPEN, both faults caught, 53.4 minutes and 349.5
processor-minutes on 8 cores). The architecture's budget is 240 processor-minutes, so that CI
also fits 120 minutes on a 2-core machine, and that is still missed (listed as ci-minutes). In
that run the benches took, in processor-minutes a corner, osc 8.1 to 10.5, pump 13.8 to 14.3
(and 36.8 for the 20 samples), model 24.8 to 25.8 (34.9 at ff with its far end), loop 38.0 to
47.3, pfd none (it takes the model's run of itself) and vtmon 1.9 to 2.6.
"By hand" is `signoff sim signoff/nahir.toml BENCH --corner CORNER` or the bench's script at the
corner, on the present schematics. What is not met or not
built is listed in signoff/pending, which CI prints. Jitter is an estimate.

| row of the specification | limit | figure | run and source |
|---|---|---|---|
| range_low, range_high | 4.1 GHz covered, 4.3 GHz covered | 3.859 to 4.611 GHz (tt), 3.695 to 4.445 GHz (ss), 4.042 to 4.791 GHz (ff) | osc bench at each corner in CI's run of 89fe4bc, schematic |
| band_overlap | at least 30 % | 96.3 % (tt), 71.6 % (ss), 115.4 % (ff) | osc bench in CI's run of 89fe4bc, schematic |
| bandwidth_low, bandwidth_high | 0.7 to 1.3 MHz | 0.899 to 1.241 MHz (tt), 0.808 to 1.268 MHz (ss), 0.799 to 1.239 MHz (ff) in CI's run of 89fe4bc; the least at tt is band 11's lower landing end at 27 C, at ss band 11's upper landing end at 125 C, at ff band 24's lower landing end at 125 C after a band search at -40 C (0.828 MHz at band 19's lower landing end at -40 C) | model bench: the model over N = 27.33 to 28.67 in steps of 0.01 at the default trim, with the lock point at the searched band and at both ends of its landing range, the residue measured at the corner, vtmon's measured window, the tuning curves at the calibrated amp code scaled to the settled gain of vtune steps at 0.4 and 0.6 V, and the oscillator's measured answer to a vtune step; at ff the lower landing ends of the three slowest bands are also run at 125 C; every lock point lies inside vtmon's clear thresholds |
| peaking | at most 1.5 dB | 0.95 dB (tt), 1.17 dB (ss), 1.15 dB (ff), the same runs | model bench, the same sweep |
| jitter, 10 kHz to 75 MHz, fractional mode | at most 1.5 ps | 0.90 ps (tt), 0.95 ps (ss), 0.78 ps (ff) in CI's run of 89fe4bc, estimates, the worst of N = 27.33, 27.9, 27.998, 28.002 and 28.67 (at 27.998 or 28.002); the MASH's noise folded by the pump is 0.70, 0.63 and 0.67 ps of it there, over its 0.5 ps share (listed) | model bench: every source of the architecture's budget from .noise at the corner (pump with D² on its slow part, oscillator with base, tail and flicker noise through the impulse sensitivity function, PFD, MMD, /2 and output buffer at their switching points), the MASH through the measured Q(dt), and the assumed crystal reference (-130 dBc/Hz at 10 kHz, -155 dBc/Hz floor); doc/phase_noise.png by source |
| lock_time, from reset | at most 40 us | 33.3 us (tt), 36.3 us (ss), 31.9 us (ff) in CI's run of 89fe4bc, the worst of the five N; the absolute phase error at lock is 10.9, 15.5 and 10.7 ps (lock_abs_error_ps, static error included) | model bench: the model with the Verilated logic, from reset through the whole sequence to a phase error under 10 ps of its final mean |
| frac_spur (stretch) | at most -40 dBc | -47.4 dBc (tt), -48.0 dBc (ss), -51.5 dBc (ff) in CI's run of 89fe4bc, the worst of the five N (near integer N) | model bench |
| lock_tt, lock | at most 10 ps | 2.96 ps (tt), 2.79 ps (ss), 3.57 ps (ff) | loop bench in CI's run of 89fe4bc, settling run (3 us) with the pump's bias on from the start and its switches released at 200 ns: oscillator with its /2 and the MMD behavioural, fitted to the oscillator bench at the corner; PFD, pump, bias and filter as schematic transistors; MASH as RTL |
| lock_count | 0 | 0 at tt, ss and ff | loop bench in CI's run of 89fe4bc, the stepped one of the pair of 100 ns transistor runs at each corner, every analog block as schematic transistors |
| lock_sign | 1 | 1 at tt, ss and ff | the same pair: the stepped run less the run without the step, from the reference's alignment on (the design review's R20) |
| power at tt | at most 100 mW | 49.93 mW | the stepped run at tt, the three supplies |
| model_agreement | at most 20 % | 13.89 % (tt), 20.28 % (ss), 16.51 % (ff) in CI's run of 89fe4bc; unmet at ss, listed (see signoff/pending) | the same pair against the model's pair from the stepped run's state: vtune's proportional step, integral slope and the frequency deviation of the differences |
| logic_bench | 0 | 3 failed checks (the reset test's 43 pass; 110 of 113 cases around the model pass), unmet, listed: a target 26 MHz below band 31's centre is past that band's reach | logic bench in CI's run of 89fe4bc: the RTL in Icarus, and the model with the Verilated logic on the tt, ss and ff parameter files |
| static phase error, nominal devices | at most 30 ps | 4.02 ps (tt), 6.83 ps (ss), 4.24 ps (ff) | pump bench in CI's run of 89fe4bc on the schematic pump, driven by the PFD and biased by cpbias |
| static phase error, 20 fixed-seed samples | at most 30 ps | 0.87 to 36.64 ps, sample 20 over the limit and five samples over the 24 ps that the design review leaves the schematic; unmet after three attempts, listed | the sign-off's 20 samples at tt in CI's run of 89fe4bc, schematic |
| lfs_linear (design review case S1, with the linearity table) | 1 | 1 at tt and ff, 0 at ss (slopes up to 2.62 % (tt), 4.23 % (ss) and 2.42 % (ff) short of Icp against 3 %, and the two lines at most 9.30 ps apart at ff against 10 ps); unmet at ss after three attempts, listed | pump bench in CI's run of 89fe4bc |
| lfs_blocked (case R19) | at most 0.5 fC | 0.323 fC (tt), 0.428 fC (ss), 0.392 fC (ff), against 1.540, 1.666 and 1.459 fC with the switch held closed | pump bench in CI's run of 89fe4bc, worst of vcp 0.35, 0.6 and 0.85 V |
| static phase error at 1.14 V and -40 C (case R14) | at most 30 ps | 8.69 ps (tt), 14.39 ps (ss), 2.46 ps (ff) | pump bench in CI's run of 89fe4bc |
| cold_side_offset (case R29) | at most 10 ps | 5.66 ps (tt), 11.05 ps (ss), 6.53 ps (ff); unmet at ss after three attempts, listed | pump bench in CI's run of 89fe4bc, the cold decks |
| icp_r (case R28) | at most 3 % | 0.00 % (tt), 0.37 % (ss), 0.31 % (ff), the worse of the corner and its process with the other end's passives | pump bench in CI's run of 89fe4bc |
| hold_level (case R31) | at most 5 mV | 1.45 mV (tt), 3.40 mV (ss), 0.09 mV (ff) | pump bench in CI's run of 89fe4bc |
| bias_settle (case R18) | at most 3.0 us, the bias wait before band-hold releases the pump | 1.50 us (tt), 1.87 us (ss), 1.13 us (ff); 2.16 us at ss with -40 C | pump bench's start deck in CI's run of 89fe4bc, and make crossings on the filter before its re-centring |
| late_flag (case S6) | 1 | 1 at tt, ss and ff | PFD bench in CI's run of 89fe4bc |
| late_margin (case R11) | at least 0.3 ns | 0.791 ns (tt), 1.192 ns (ss), 0.399 ns (ff) | PFD bench in CI's run of 89fe4bc |
| late_margin_hot (case R27) | at least 0.3 ns | 0.443 ns (tt), 0.541 ns (ss), 0.399 ns (ff), at 125 C and 1.14 V with fast passives | PFD bench in CI's run of 89fe4bc |
| osc_drift (case R13) | at most 8 MHz | 5.81 (tt), 4.78 (ss), 6.28 MHz (ff), read 5 to 10 ns after the kick, which hides up to 1.3 MHz at ff (listed) | osc bench in CI's run of 89fe4bc, amp code calibrated at the corner's temperature |
| vtmon_threshold, vtmon_ripple, vtmon_delay, vtmon_vtune_current (case R33) | within 20 mV of 0.35 and 0.85 V, no flag from ripple, at most 0.5 us, at most 1 nA | 5.85, 7.17, 5.09 mV (tt, ss, ff); no flag from any ripple case; 0.127, 0.179, 0.087 us; 1.15, 0.57, 2.31 pA | vtmon bench in CI's run of 89fe4bc, schematic; the four crossings in runs/crossings.md |

The pump's bias is enabled with the bias wait, so in the settling runs vtune rises as soon as
cp_en releases the switches (at ss it peaks at 0.614 V and is within 0.5 mV of its final value
by 1.5 us), where before it first fell while the UP side was still off
(doc/attempts/lock-2.md).

Block figures on the schematic, from each block's bench at tt:

| block | figure |
|---|---|
| oscillator | band 15 tunes through 4.2 GHz at vtune 0.635 V (tt); Kvco 99.4 to 115.5 MHz/V at 4.2 GHz over tt, ss and ff, its chords over the flat range within 4.4 % (tt), 12.9 % (ss) and 3.8 % (ff) of their mean (osc bench in CI's run of 89fe4bc); a slice of the temperature section that band4 switches in gives the upper bands the falling slope that their drift needs; least reach of a landing band at -10 % Kvco 21.6 (tt), 19.77 (ss) and 21.54 MHz (ff), the same run; core and tail 11.6 mW at tt, the same run; a vtune step moves the frequency by 70 to 77 % of its settled change at once and the rest through 7.0 to 10.8 ns (from 0.375 V at tt, 3.9 % of it through a second pole of 28 ns), with 15 pF on each varactor ladder tap (the model bench's step runs at tt, ss and ff in CI's run of 89fe4bc) |
| div2 and obuf | 8.7 mW and 18.1 mW driven at the oscillator's 0.5 V a side; obuf swing 519 mV single-ended into 0.4 pF a side, 46 ps edges (div2 bench by hand at tt) |
| MMD | every cycle right (mmd_count_errors = 0) with moduli 10/18 alternating, 15/16 crossings and a MASH-like sequence at tt, ss, ff and the four crossings (runs/crossings.md); 10.2 mW; reload margin 4.1 ns; counts right up to 2.3 GHz at ss with -40 °C and miscounts at 2.6 GHz there |
| PFD | reset overlap 753 ps (542 ps at ff, 1083 ps at ss); late threshold 2.54 ns, 1.94 to 3.40 ns over the corners and crossings, timed by an RC and a copy of the reset's kit cells (PFD bench by hand) |
| pump | Icp 75.0 uA at trim 4 from cpbias, whose loop around a replica of the DN path holds Icp times R within 0.8 % of tt at the corners and crossings; the loop-filter switch timed from copies of the delay lines' stages, opening 0.34 to 0.74 ns after the later current; the UP gate settles 1.50 us (tt), 1.87 us (ss) and 1.11 us (ff) after bias_en with the switches idle (pump bench by hand); Q(dt) in doc/pump_charge.png and the current at zero offset in doc/pump_lfs.png (pump bench by hand at tt) |
| filter | R 15.9 kOhm, C1 140 pF (0.093 mm2 of cap_cmim), C2 3.5 pF, third pole 15.5 kOhm and 1 pF; during the band search a follower holds C1 and vtune at cpbias's hold level, 0.5976 to 0.6003 V at tt, ss and ff (pump bench in CI's run of 89fe4bc) and 0.5918 V at ss_fast_passives (the hold deck by hand, listed) |
| vtmon | vtune window flags vtune_low and vtune_high for lock detection, thresholds 7/12 and 17/12 of holdref from an rppd ladder held at holdref, vtune through a 150 kOhm low-pass to two comparators with 8 to 14 mV of hysteresis; 9.3 uA, 39 fF on vtune (vtmon bench by hand at tt, doc/vtmon.md) |
| MASH | mean modulus within 2^-12 of NINT + FRAC over 2^16 cycles, output within -3 to +4 (tests/rtl) |


## Use

The project needs the `signoff` command of this machine, which is the project's sign-off. Only
its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is
on the list of open items in signoff/pending.

You need these tools on the machine, besides the kit under $PDK_ROOT: ngspice 45, Icarus
Verilog 13, Verilator 5, CMake 3.19 with a C++17 compiler, GNU make, patch, and Python 3 with
NumPy, and matplotlib for the plots (Debian's packages python3-numpy and python3-matplotlib;
.ci/run installs the Debian packages it uses). Set up and build:

```
make build
```

Run the tests (the measurement tool's and the model's ctest cases, the logic's Icarus benches and
the model bench's parameter writer); they take a few minutes:

```
make test
```

Run the closed loop with every analog block on transistors, at a corner of your choice:

```
make loop CORNER=tt TEMP=27
```

It costs about 1.1 hours of one core for each 0.3 us of simulated loop at tt (3935 s for
0.3 us under KLU), so the 5 us that it runs by default take about 20 hours
(runs/loop-full-tt.md); start it in the background. CI judges the loop by the shorter runs described under "The loop runs".

Run the loop model at a corner's parameter file (model/params/CORNER.params; the tt, ss and ff
files are committed, and `make model-params CORNER=ss` writes one again from the block runs):

```
make model CORNER=tt MODE=frac NDIV=27.9 REF=150e6 STEP_PHASE=0.2
```

It prints the lock time from reset, the closed-loop bandwidth and peaking, the jitter by source
(an estimate) and the largest fractional spur. `make plots` draws doc/lock_transient.png and
doc/phase_noise.png from the model at tt (it needs matplotlib in $PYTHON_EXE, which is
/usr/bin/python3 with Debian's python3-matplotlib). The tuning curves (doc/tuning_curves.png) and the pump's
current and charge (doc/pump_lfs.png, doc/pump_charge.png) are drawn from a bench's folder by
`python3 benches/osc/plot.py` after `make osc` at tt, ss and ff, and by
`python3 benches/pump/plot.py` after `make pump`; each plot names the run that it shows. `make logic`
runs the logic bench, the Icarus reset test and the sequence cases around the model, and ends
with `failures = N`. `make model-bench` runs the model bench at a corner.

Each block has its own bench (`make osc`, `make div2`, `make mmd`, `make pfd`, `make pump`, `make vtmon`,
with `CORNER=tt`, `ss`, `ff`, or one of the crossings `ss_cold`, `ff_hot_low`,
`ss_fast_passives` and `ff_slow_passives`). A bench prints its figures as
`name = value` and works in build/bench/NAME/CORNER. `make crossings` runs the osc, div2, mmd,
pfd, pump and vtmon benches at the four crossings (`BLOCKS="pfd pump"` runs some of them, `JOBS=1` one
bench at a time) and writes runs/crossings.md, failures too; it takes several hours of
processor time and is not part of CI. `make signoff` runs the whole sign-off. .ci/run does
everything that CI does, from installing packages to `signoff run`.

## The loop runs

CI judges the closed loop by the specification's fallback, because a settled run of the whole
loop on transistors takes far longer than 30 minutes a corner (about 20 hours, see
runs/loop-full-tt.md). The loop bench (benches/loop/run.sh, bench `loop`) makes these runs at
each corner:

1. The oscillator bench's tuning curve of one band at the corner. The bench starts from band 15
   at tt, 8 at ss and 24 at ff (14 at the crossings), where the model's tuning curves land,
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
3. The transistor pair, two runs of 100 ns (15 reference cycles) side by side with every
   analog block on transistors, started at the preset codes and vtune from the operating
   point of the oscillator side. vdd ramps from zero in 1 ns, because the dividers' operating
   point does not converge at full supply, while vdda, bias_en, cp_en and the trim stand from
   the start. The pump, its bias and the filter begin at their operating point with both
   enables high, which a separate run of the pump side gives
   (doc/failures/pump-start-after-enable.md). The reference comes from the bench's aligner,
   which shares the co-simulated top with the MASH (benches/loop/reference_aligner.sv). It
   copies fdiv's level through the dividers' and the MASH's start-up, so that the PFD sees
   every power-up edge in a pair, then runs at its own period from fdiv's sixth edge, placed
   where that edge would be with the MASH's accumulated error at its long-run mean and with
   the measured delay of the reference's buffer taken off. The loop is then in lock, and the
   PFD sees only the MASH's swing of about ±0.8 ns. In one run of the pair the reference
   steps by 100 ps at its first edge after the alignment; the other is the same deck without
   the step, and the bench checks that both reach the alignment in the same state. The
   stepped run prints count_errors and power_mw, and correction_sign comes from the
   difference of the two runs (the design review's R20), so that what the start leaves
   settling (vcp relaxing, the oscillator's bias, vtmon's start-up) cancels.
4. The model's parameters at the corner, from the model bench's block runs. Under signoff the
   model bench and the loop bench share one set of block runs a corner in a sign-off run
   (benches/lib/share.sh), and the loop bench checks that the run's band has a whole curve
   there. The model is started twice from the stepped run's state at the alignment
   (`nahir_meas align`: the filter's nodes, the MASH's clock count and the reference's edges)
   with the same MASH seed, once with each run's reference edges. vtune is read as its mean
   over the nanosecond before each edge, because it carries the oscillator's ripple through
   the varactors. `nahir_meas agreement` compares the differences of the two pairs: vtune's
   proportional step, its integral slope and the oscillator's frequency deviation after the
   step, and prints agreement_pct.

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
