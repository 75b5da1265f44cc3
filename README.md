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

Every figure below is from a simulation of the schematics (no block is drawn yet), and names
the bench, the corner and the run that made it. "CI's run" is the last `.ci/run` on a clean
clone, 33 minutes on 8 cores, whose `signoff run` on signoff/nahir.toml judged the figures at
tt, ss and ff. What is not met or not built is listed in signoff/pending, which CI prints.

| row of the specification | limit | figure | run and source |
|---|---|---|---|
| lock_tt, settled phase error at tt | at most 10 ps | 5.45 ps (e moved 197.1 ps of the applied 200 ps and settled at 2.3 ps) | CI's run, loop bench, settling run at tt (3 us): oscillator with its /2 and the MMD behavioural, fitted to the oscillator bench at tt; PFD, pump, bias and filter as schematic transistors; MASH as RTL |
| lock, settled phase error at every corner | at most 10 ps | 5.45 ps (tt), 3.91 ps (ss), 7.03 ps (ff) | CI's run, the same settling run at each corner |
| lock_count, miscounted divider cycles | 0 | 0 of 13 cycles checked (tt), 0 of 12 (ss and ff) | CI's run, loop bench, ten-cycle run at each corner, every analog block as schematic transistors |
| lock_sign, correction of the right sign | 1 | 1 at tt, ss and ff (at tt fdiv is 11.1 ns early on average after the dividers' start-up, net DN on-time 49.9 ns, vtune down 380 mV) | CI's run, loop bench, ten-cycle run at each corner, every analog block as schematic transistors |
| power at tt | at most 100 mW | 48.5 mW (vcc 47.9 mW, vdd 0.59 mW) | CI's run, loop bench, ten-cycle run at tt, both supplies, every analog block as schematic transistors (the logic's buffers, reported beside it, draw 3.6 uW) |
| static phase error, nominal devices | at most 30 ps | 8.07 ps (tt), 20.15 ps (ss), 8.63 ps (ff) | pump bench on the schematic pump, not yet on the extracted layout |
| static phase error, 20 fixed-seed samples | at most 30 ps | 7.3 to 35.4 ps, 2 samples over | pump bench at tt on the schematic, `signoff sim --samples 20`; unmet, listed |
| lfs_linear (design review case S1) | 1 | 1 at tt, 0 at ss and ff | pump bench on the schematic; unmet at ss and ff, listed |
| late_flag (design review case S6) | 1 | 1 at tt, ss and ff | PFD bench on the schematic |

In every settling run e first grows by 60 to 115 ps after the pump is enabled at 200 ns,
although UP is on longer than DN in every cycle, because about 2.8 pC (tt) leaves the filter
while the pump's bias starts. The loop then undershoots by about 20 ps and returns within the
filter zero's time constant (R·C1 = 1.5 us). doc/attempts/lock_tt-2.md gives the run.

The rows of the model (bandwidth, peaking, jitter, lock time, agreement), the oscillator's
range and band overlap, the reference spur and the logic are not met yet, because their parts
are not built or not yet in the sign-off configuration. signoff/pending gives each reason.

Block figures on the schematic, from each block's bench at tt:

| block | figure |
|---|---|
| oscillator | band 14 tunes through 4.185 GHz at vtune 0.39 V; Kvco 103 to 116 MHz/V at 4.2 GHz over tt, ss and ff, flat within 3.7 %; 4.1 to 4.3 GHz covered at tt, ss and ff with at least 80 % band overlap (osc bench, not yet in the sign-off configuration); core and tail 10.6 mW; the loop bench finds band 8 at ss and band 24 at ff for the same frequency near mid-window |
| div2 and obuf | 9.7 mW and 18.5 mW; obuf swing 535 mV single-ended into 0.4 pF a side, 46 ps edges |
| MMD | every cycle right (mmd_count_errors = 0) with moduli 10/18 alternating, 15/16 crossings and a MASH-like sequence at tt, ss, ff and both crossings; 10.2 mW; reload margin 4.1 ns; counts right up to 2.3 GHz at ss with -40 °C and miscounts at 2.6 GHz there |
| PFD | reset overlap 753 ps (542 ps at ff, 1082 ps at ss); late threshold 2.34 ns (1.84 to 3.04 ns over the corners) |
| pump | UP/DN mismatch 0.41 % at worst over vcp 0.35 to 0.85 V; Icp 74 uA at trim 4; net charge through the LFS in the overlap 0.56 fC, against 2.74 fC with the switch held closed (doc/pump_lfs.png) |
| filter | R 15 kOhm, C1 100 pF (0.067 mm2 of cap_cmim), C2 2.5 pF, third pole 15.5 kOhm and 1 pF |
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

Run the tests (the measurement tool's ctest cases and the MASH's self-checking bench):

```
make test
```

Each block has its own bench (`make osc`, `make div2`, `make mmd`, `make pfd`, `make pump`,
with `CORNER=tt`, `ss`, `ff`, `ss_cold` or `ff_hot_low`). A bench prints its figures as
`name = value` and works in build/bench/NAME/CORNER. `make signoff` runs the whole sign-off.
.ci/run does everything that CI does, from installing packages to `signoff run`.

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
   transistors and the MASH runs as RTL in d_cosim. The pump stays disabled for 200 ns while
   the MASH leaves its start-up, a probe run gives the phase error there, and the reference is
   moved so that the loop closes with 200 ps of error. settled_error_ps follows the
   definition of the design review's R7, from `nahir_meas phase`. The MASH's accumulated
   modulus error is taken about its own long-run mean (R9), from a run of the MASH alone in
   Icarus with the loop's seed and setting (8192 cycles), and the probe's closing error is
   measured in the same frame.
3. The ten-cycle run with every analog block on transistors, started at the preset codes and
   vtune from the operating point of the oscillator side. It prints count_errors,
   correction_sign and power_mw. The sign that the correction must have is taken from the
   run itself (fdiv against the reference over the last ten cycles), because the MASH's
   start-up moves fdiv by up to 2 ns.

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
| rtl/ | the MASH 1-1-1 in SystemVerilog and its co-simulation top |
| meas/ | the C++ measurement tool nahir_meas (phase error, count, sign, power) with its ctest cases |
| benches/ | one bench script a block, and the loop bench |
| signoff/ | the sign-off configuration, the locked limits and the list of open items |
| doc/ | the design review, block guides, failure notes, attempts and plots |
| runs/ | records of runs that are too long for CI |
| tests/ | the MASH's bench, test cases and planted faults |

Further reading: doc/design_review.rst (the review of the plan and the cases that cover each
finding), doc/pump.md, doc/mash.md, meas/README.rst, and the notes in doc/failures/.
