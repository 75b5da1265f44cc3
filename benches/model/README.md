# Model bench

The model bench measures every analog block of the loop at one corner, writes the loop model's
parameter file from those runs, and then runs the model on it. The blocks are simulated from
the cell netlist that signoff hands over (or from blocks/ when you run the bench by hand), so
the model follows the circuits and never the numbers of the architecture.

You run the bench for one corner with

```
bash benches/model/run.sh tt
```

or through signoff with `signoff sim signoff/nahir.toml model --corner tt`. It prints the
model's figures as `name = value`. The block runs alone are `benches/model/blocks.sh`, which the
loop bench calls as well, and `make model-params CORNER=tt` turns them into the committed
model/params/tt.params.

## Block runs

blocks.sh works in its run folder (SIGNOFF_DIR, else build/bench/model/CORNER) and keeps at
most two ngspice processes going. Every oscillator point settles for 18 cycles and counts 12,
and its run is sized from the lowest frequency that the point can have, so a band that falls
below it fails the measure instead of giving a short count.

| stage | runs | parameters |
|---|---|---|
| PFD | the PFD bench in pfd/ | pfd_reset, pfd_late |
| band survey | every band at vtune 0.6 V, amp code 16 | osc rows at 0.6 V |
| amp search | a search of the amp code on amp_hi at the band that locks N = 27.9, then start-up runs from code 0 up | amp_hi, osc_start |
| drift | the target band at vtune 0.6 V and the searched amp code at -40 and 125 °C, after the amp search | osc_tempco |
| curves | vtune 0.15, 0.25, 0.35, 0.45, 0.55, 0.7, 0.85 and 1.05 V of every band that the band search can end on for the model's N sweep and for N = 27.9, one deck a band | osc rows |
| pump | DC sweeps of the UP and DN currents over vcp 0.35 to 0.85 V, every trim code, .noise with each current on | pump_up, pump_dn, pump_trim, pump_noise |
| pump charge | PFD, bias and pump on transistors into the filter held at 0.6 V through 10 kOhm, one offset of fdiv against the reference a cycle, 0 to ±1.2 ns | pump_q, and the switch timing for pump_noise |
| filter | AC impedance of lf loaded by vco_core's vtune input, fitted from 10 kHz to 300 MHz | filter |
| MMD | the MMD behind a /2-like source with moduli 16 16 10 18 13, counted at latencies 0 to 3 | mmd_latency, fcnt_div |
| kicks | 24 charge kicks of 30 fC into outp, one every 7 cycles of the band's own frequency, each 1/24 of a cycle later than the last | osc_pn |

The oscillator decks use the oscillator bench's circuit and loads, and its reader (tuning.py)
parses their logs. Note that every tuning row is taken at amp code 16. The file records how far
the frequency of the target band moves over the codes of the amp search and the survey (5.8 MHz
over codes 7 to 16 at tt), which the band search absorbs and the loop's lock point follows.

The band search ends on the band nearest the target at vtune 0.6 V, or on its neighbour when the
two are within one count of the search (4.7 MHz). The bench therefore measures whole curves of
every band that lies within one count of the nearest band for an N of the model's sweep or for
N = 27.9, which are six to eight bands. The sweep's grid is laid out from the survey as the
model lays it out. The amp search takes the survey's point of the target band as its first
probe, and puts each further probe where the straight line through the detector margins at the
ends of its bracket crosses zero. It usually ends after two or three runs.

The drift runs give osc_tempco, the slope of the chord between the target band's frequencies
at -40 and 125 °C. The logic bench applies it in its cases that find the codes at one end of the
temperature range and hold them at the other. The drift is not linear between the ends, so the
slope serves only for those two ends. The chord is -0.63 MHz at ss (band 8) and +7.24 MHz at
ff (band 24).

The MMD latency is the only one of the four under which no checked cycle is miscounted, and
the run fails when none or more than one fits. fcnt_div is twice the period of f8 over the input
period while the modulus is 16.

## Estimates

The pump noise is the sum of the UP and DN noise currents into vcp, each from .noise with that
current on, times the share of a reference cycle in which it reaches vcp. That share is the
time in which both currents flow while the loop-filter switch is still closed (about 0.25 ns,
from the charge run's aligned cycle), plus half the mean PFD time error of an undithered MASH
1-1-1 at N = 27.9 (about 0.27 ns), in which the earlier current flows alone.

The oscillator's phase noise is an estimate. The kicks give the phase step per coulomb at outp
against the point of the cycle, and the same sensitivity half a cycle later serves for outn.
It is applied to the collector shot noise of the pair over the simulated cycle and to the
coil's thermal noise from .noise. Flicker upconversion and the noise of the base and tail
networks are left out, so the figure is optimistic close to the carrier.

The reference is not simulated. The file states the assumed crystal oscillator: -130 dBc/Hz at
10 kHz on a -155 dBc/Hz floor, with a 1/f² skirt.

## Checks

A deck that stops early, a failed measure, a missing figure or a log that cannot be parsed stops
the bench with an error that names the file. The parameter writer also fails when a chosen band
lacks a point of its curve, when a probed amp code disagrees with the threshold, when a current
has the wrong sign, or when the kicks leave more than three kick spacings of the cycle
unsampled. The bench fails as well when the model locks, in its sweep or its fractional run, in
a band that has no curve of its own, because such a band borrows its neighbour's shape.

## Results

The figures below are from the model (a build of model/ in this tree) on parameter files that
the block runs wrote from the schematics at each corner, with R1 at 18.5 kOhm. Jitter is an
estimate. The ss and ff runs wrote model/params/ss.params and ff.params.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| bw_min_mhz | 0.881 | 0.975 | 0.755 | at least 0.7 |
| bw_max_mhz | 1.158 | 1.261 | 1.153 | at most 1.3 |
| peaking_db | 1.09 | 0.97 | 1.38 | at most 1.5 |
| jitter_ps | 1.59 | 2.25 | 1.25 | at most 1.5 |
| lock_time_us | 30.7 | 32.6 | 29.8 | at most 40 |
| frac_spur_dbc | -60.0 | -55.8 | -66.3 | at most -40 (stretch) |

Kvco at the searched lock points of the sweep is 93 to 106 MHz/V at tt, 103 to 128 at ss and
77 to 97 at ff. At the searched lock points near N = 28.0 the bandwidth at tt is 0.98 to
1.11 MHz. The pump's noise dominates the jitter (1.56 ps of 1.59 at tt), and cpbias carries
about 80 % of that noise.

The ff figures moved when the curves came to follow the band search. The earlier bench measured
the band nearest each of N = 27.33, 28.0 and 28.67 and one band either side, which left out
band 20 at ff and band 10 at ss, although the search lands on both. The model then borrowed a
neighbour's shape for them. With band 20's own curve, the least bandwidth at ff (its lower
landing point at N = 28.49) reads 0.755 MHz instead of 0.749, and the peaking 1.38 dB instead
of 1.39. Band 10 at ss sets none of the extremes, and its lock points moved by less than 1 %.

Note that the tuning curves read from 18 settling cycles run up to 2.2 MHz above the
oscillator bench's at vtune 0.85 V (band 14 at tt spans 48.8 MHz against 46.2 MHz there), so
these bandwidths can be about 5 % high.

## Run time

The bench keeps at most two ngspice processes going, one thread each, and the amp search holds
one of the two while it runs. A run on the schematic at tt through signoff took 14.1 minutes
(26.6 processor-minutes), while the machine's other load was about 7.

| stage | decks | processor-minutes |
|---|---|---|
| PFD bench | 2 at a time | 4.7 |
| band survey, 16 points a deck | 2 | 8.6 |
| curves of six bands | 6 | 5.7 |
| pump charge, MMD, kicks | 3 | 5.6 |
| amp search, drift, start-up | 6 | 1.4 |
| pump currents and noise, filter, coil | 4 | 0.5 |

At a load near 5 a curve deck takes 34 to 51 seconds (five points of 32 cycles of its band at 50 steps a cycle of
4.2 GHz), the MMD deck 85, the charge run 75, the kicks 50, a single oscillator point 6 to 11,
and the pump's currents, noise and the filter 11 together. The decks vary by 10 to 30 % from
run to run with the machine's other load. At a load near 5 the bench took 7.6 minutes (14.5
processor-minutes) before the drift runs were added, and 8.8 minutes (16.3) with the curves of
nine fixed bands and a binary amp search. In CI, where the osc, pump and model benches of three
corners run side by side on eight cores, it took 12 to 18 minutes a corner before these cuts.

The bench prints processor_minutes last, the processor time of every process that it waited
for, and blocks.sh logs each run's share from the RUN.cpu files in its folder.

The loop bench's comparison reads the same parameter file. Under signoff, blocks.sh runs once a
corner in a sign-off run, in a folder beside the benches' own (build/signoff/nahir/shared), made
by whichever of the two benches asks first while the other waits for it (benches/lib/share.sh).
The model bench starts first, so the loop bench finds the file made. Run by hand, each bench
makes its own.

## Shared groups of runs

Under signoff the block runs are also kept in groups, each in a shared folder of its own, and
the parameter file is always written anew from them. A group's key is made of the corner's
header with the project's own includes (the coil model) read in, the subcircuits that its decks
simulate together with every subcircuit that these instantiate, and the benches' scripts. A
bench whose netlist differs only in other cells therefore finds the group done and copies its
files.

| group | runs | subcircuits in the key |
|---|---|---|
| pfd | the PFD bench | pfd |
| oscillator | band survey, amp search, drift, start-up, curves, kicks | vco_core, vco_tail, ampdet, div2 |
| pump | pump currents and noise | cpbias, cpsw |
| charge | pump charge | pfd, cpbias, cpsw, lf |
| filter | filter, keyed by the target band as well | vco_core, vco_tail, lf |
| mmd | MMD | mmd of blocks/top/mmd.sp |
| coil | coil noise | none (the coil is in the header) |

A fault's rerun works in a copy of the project. signoff does not copy its own output folder
there, so the rerun's shared folder starts empty. The bench therefore also takes finished groups
from the shared folder of the sign-off run that planted the fault. signoff empties that run's
folder when it starts, so a rerun reads only results of the run that holds it. Note that
`signoff run --only faults` makes no spec runs before the faults (it runs a clean copy after
them), so there the rerun makes every group, about 70 processor-minutes for the model bench.

With tests/faults/lf_zero_half.patch, which changes lf alone, the rerun makes the charge and
filter groups, writes the parameter file and runs the model, and takes the other groups.
