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
model's figures as `name = value`: the sweep's bandwidth and peaking over N = 27.33 to 28.67,
and the largest jitter, lock time, absolute phase error at lock and fractional spur of the
fractional runs at N = 27.33, 27.9, 27.998, 28.002 and 28.67. The block runs alone are
`benches/model/blocks.sh`, which the loop bench calls as well, and `make model-params CORNER=tt`
turns them into the committed model/params/tt.params.

## Block runs

blocks.sh works in its run folder (SIGNOFF_DIR, else build/bench/model/CORNER) and keeps at
most four ngspice processes going. Every oscillator point settles for 18 cycles and counts 12,
and its run is sized from the lowest frequency that the point can have, so a band that falls
below it fails the measure instead of giving a short count.

| stage | runs | parameters |
|---|---|---|
| PFD | the PFD bench in pfd/ | pfd_reset, pfd_late |
| band survey | every band at vtune 0.6 V, amp code 16 | osc rows at 0.6 V |
| amp search | a search of the amp code on amp_hi at the band that locks N = 27.9 | amp_hi |
| drift and start-up | the target band at vtune 0.6 V and the searched amp code at -40 and 125 °C, then start-up runs from code 0 up, after the amp search | osc_tempco, osc_residue, osc_start |
| curves | vtune 0.15, 0.25, 0.35, 0.45, 0.55, 0.6, 0.7, 0.85 and 1.05 V of every band that the band search can end on for the model's N sweep and its fractional runs, one deck a band, at the searched amp code | osc rows |
| vtune steps | benches/model/osc_step.sp at the target band and the searched amp code, vtune stepped from 0.575 to 0.625 V at 30 ns, and the same run without the step, 205 ns each; then the same pair from 0.375 to 0.425 V | osc_vtune_immediate, osc_vtune_lag, osc_vtune_load, osc_vtune_load_branch (the first pair), osc_settled_ratio (both) |
| pump | DC sweeps of the UP and DN currents over vcp 0.35 to 0.85 V, every trim code, .noise from 1 kHz to 10 GHz with each current on | pump_up, pump_dn, pump_trim, pump_noise_up, pump_noise_dn, pump_white |
| pump charge | PFD, bias and pump on transistors into the filter held at 0.6 V through 10 kOhm, two runs (UP and DN), each offset of fdiv against the reference held for six cycles, 0, 0.05, 0.2, 0.4, 0.7, 1.0 and 1.2 ns of each sign | pump_q, and the switch timing for pump_duty |
| filter | AC impedance of lf alone, fitted from 10 kHz to 300 MHz | filter |
| vtmon | the vtmon bench's deck without its ripple cases: vtune ramped at 2.5 mV/us through each threshold and back, and stepped by 0.2 V across each | vtmon_low_set, vtmon_low_clear, vtmon_high_set, vtmon_high_clear, vtmon_response |
| MMD | the MMD behind a /2-like source with moduli 16 16 10 18 13, counted at latencies 0 to 3 | mmd_latency, fcnt_div |
| kicks | 24 charge kicks of 30 fC into outp, one every 7 cycles of the band's own frequency, each 1/24 of a cycle later than the last | osc_pn |
| bias points | 24 cycles of the target band, then .noise of the core and tail with the tank, base and tail nodes held at 12 points of the last cycle | osc_pn |
| edge noise | .noise of the PFD's reference inverter, the MMD's converter, retiming latch and fdiv buffer at their switching points, and of the /2 and output buffer at their balanced points, each with one transient for its slopes | pfd_timing, mmd_timing, div2_timing, obuf_timing |

The oscillator decks use the oscillator bench's circuit and loads, and its reader (tuning.py)
parses their logs. The curves are taken at the code that the amp search finds, because the
loop runs there and a larger swing flattens the varactors. Band 15's chord from 0.575 to
0.625 V reads 94.5 MHz/V at code 16 and 105.6 MHz/V at code 11 at tt (the committed parameter
file before the change and the model bench by hand after it). Each curve has its own point at 0.6 V, which
replaces the survey's point at code 16. The survey's other bands stay at code 16. The file
records how far the frequency of the target band moves over the codes of the amp search and the
survey (5.8 MHz over codes 7 to 16 at tt), which the band search absorbs and the loop's lock
point follows.

The vtune step deck holds the oscillator bench's circuit and loads, with vtune driven through
about 110 Ohm instead of the filter's last section, so that only the tank's own lag is seen.
step_response.py takes the frequency over groups of four cycles, subtracts the run without the
step, and fits the share at once and one or two first-order poles, two only where they fit
clearly better. The settled level is fitted too, because the curves are read within 10 ns of
the oscillator's start, before the varactor gates and the ladder taps settle. Around 0.6 V their
chord over the step falls up to 3 % short of what the step run settles at, and near 0.4 V it
reads above it, because the low end's gain is falling there. The second pair steps from 0.375 V,
so that it spans the lower landing ends of the sweep (0.39 to 0.43 V at tt, ss and ff). Each
pair's settled gain over the curve's chord across its step is written as osc_settled_ratio at
the step's middle, and the model scales each step of every curve by that ratio (model/README.rst).
The ratio is linear between the two middles and held past them, so the upper landing ends near
0.8 V take the ratio at 0.6 V, which no run checks there. A part slower than the 175 ns after the
step is taken as settled.

The same pair of runs gives the oscillator's load on vtune. The deck writes the current into
vtune beside the tank voltage, and step_response.py takes the charge of the stepped run less
the other per volt of step, each point the mean over a nanosecond so that the tank's ripple on
vtune drops out, and fits a capacitance at once and one branch that settles through a pole,
timed from the middle of the step's edge. The branch is the varactors' gates returning to their
ladder taps through 31 kOhm, the same path as the tank's lag. The oscillating varactors load
vtune by more than the core's AC input at an operating point without oscillation, and with that
lag: at ff, band 24 and amp code 9, a 20 mV step from 0.526 V gives 0.53 pF at once and
0.35 pF more through 7.9 ns (a pair of runs by hand), where the filter fitted to lf loaded by the
idle core carried 0.66 pF on vtune. The filter is therefore fitted to lf alone, and the model
puts the load on its vtune node (osc_vtune_load and osc_vtune_load_branch, model/README.rst).

The charge runs hold each offset, because a slow phase error sees the charge of a held offset
and the filter node carries each cycle's step into the next. With the offsets alternating in
sign from cycle to cycle, the charge at 0.2 ns read 13.8 fC at tt, where the same offset held
settles at 14.6 fC after about six cycles (the model bench by hand before and after the change). Each offset's last cycle is kept, and the writer fails when the
last two cycles of an offset differ by more than 0.5 % (0.05 fC at zero).

The band search ends on the band nearest the target at vtune 0.6 V, or on its neighbour when the
two are within one count of the search (4.7 MHz). The bench therefore measures whole curves of
every band that lies within one count of the nearest band for an N of the model's sweep (every
hundredth from 27.33 to 28.67) or of its fractional runs.
Since the sweep covers the whole range, these are every band from the one nearest 28.67 times
the reference to the one nearest 27.33 times it, nine to twelve bands at tt, ss and ff. The amp search takes the survey's point of the target band as its first
probe, and puts each further probe where the straight line through the detector margins at the
ends of its bracket crosses zero. It usually ends after two or three runs.

The drift runs give osc_tempco, the slope of the chord between the target band's frequencies
at -40 and 125 °C. The logic bench applies it in its cases that find the codes at one end of the
temperature range and hold them at the other. The drift is not linear between the ends, so the
slope serves only for those two ends. The same runs and the amp search's run of the searched
code at the corner's own temperature give the drift part of osc_residue, the largest of the
three frequencies less the smallest. The amp search's last two codes give its other part, the
amplitude trim's pull. model/README.rst defines the residue for the sweep's landing range.

The vtmon run takes benches/vtmon/vtmon.sp with the corner's header and netlist in place of its
two includes, and cuts the ripple cases, which take most of that bench's run time. The thresholds
are the ramps' crossings, and vtmon_response is fitted to the steps' delays as model/README.rst
describes. The run took 15 to 21 processor-seconds a corner.

The MMD latency is the only one of the four under which no checked cycle is miscounted, and
the run fails when none or more than one fits. fcnt_div is twice the period of f8 over the input
period while the modulus is 16.

## Far end of the temperature range

The band search and the amp calibration end at the corner's temperature, and the codes are then
held while the chip warms or cools. The varactors' curves move up in vtune as they warm, so the
gain at the low end falls with temperature. After the block runs, run.sh asks params.py for the
hottest temperature of the drift runs, hotter than the corner, at which the target band stands
above its frequency at the corner: there the lower landing end lies lowest and the gain there is
least. When there is one, run.sh runs the model's sweep on the corner's file alone, takes the
three bands whose lower landing ends give the least bandwidth, and calls far_end.sh, which runs
at that temperature, in far<T>/ of the run folder:

| runs | parameters |
|---|---|
| the three bands' curves at 0.35 to 0.6 V in steps of 0.05 V, at the corner's searched amp code | osc rows of those bands |
| the vtune step pair from 0.375 V at the first of them | osc_settled_ratio near 0.4 V (the one at 0.6 V stays the corner's) |
| pump currents and trims, as at the corner | pump_up, pump_dn, pump_trim, and pump_q as the corner's charge scaled on each side by the ratio of its current at 0.6 V |
| filter, as at the corner | filter |

The charge runs are not repeated there, because they would cost about 7 processor-minutes; the
charge's slope follows Icp, which the scaling carries. params.py writes far<T>/far.params from
these and keeps the corner's other rows (the other bands keep the corner's point at 0.6 V, which
the reader needs of every band), and the sweep that gives the bench's figures takes it with
--far-end. For each N whose band is one of the
three, the lower landing end is then also evaluated at T: the target half a band step and one
count below the band's frequency at the hold level at the corner, found on the band's curve at
T, less the amplitude trim's pull. The other bands get no point at T, and vtmon's window there is
the corner's, because vtmon was not run at T.

On the present cells only ff qualifies (the model bench by hand): at 125 C band 24 stands
4.76 MHz above its frequency at -40 C. At tt the band stands highest at 27 C, its own
temperature; at ss it stands highest at 27 C, which is colder than the corner, where the curves
move down in vtune and the gain at the low end rises. The upper landing ends are not run at
another temperature.

## Estimates

The pump noise is kept apart for UP and DN, each from .noise with its current on. Each source
reaches vcp for its share D of a reference cycle: the time in which it flows while the
loop-filter switch is closed in the charge run's aligned cycle (UP 514 ps, DN 484 ps at tt),
plus its mean single-sided time under an undithered MASH 1-1-1 at N = 27.9 (137 ps each). The
file gives D and each source's density at the reference's harmonics, weighted as its pulse
folds them (the sinc^2 of its duty), and the model applies D^2 to the slow part and D to the
white part.

The oscillator's phase noise is an estimate from the impulse sensitivity function. The kicks
give the phase step per coulomb at outp against the point of the cycle, and the same
sensitivity half a cycle later serves for outn. A transient of the target band gives the tank,
base and tail voltages at 12 points of one cycle. At each point a copy of vco_core with its base
nodes as ports is held there by sources, and .noise gives the currents into outp and outn and
their difference, with collector shot, base resistance and flicker noise. A second tail DAC,
held at the tail's mean voltage, gives the DAC's own noise, which the pair takes in proportion
to its collector currents. The coil's thermal noise comes from its own .noise run. Noise at the
oscillation frequency is taken as white and weighted by the sensitivity squared at each point.
Whatever lies above it at lower frequencies is slow against the cycle, so it moves the phase
through the cycle's mean of the sensitivity weighted by its own amplitude. At tt that slow part
is mostly the tail DAC's noise (about 3.7e-10 A/rtHz up to 10 MHz), and it sets the phase noise
below about 20 MHz.

The edge noise of the PFD, MMD, /2 and output buffer is .noise at each stage's switching point,
found by a DC sweep of its input to mid-swing of its output, divided by the slope there from a
short transient. A CMOS stage's static gain at its threshold is far above the gain it has
during a fast edge, so its noise is referred to its input and divided by the input's slope, and
it is counted only up to its edge's bandwidth, 1 / (2 t) with t the time its output takes to
cross the supply. The noise above half the edge rate folds evenly below it. The PFD counts its
reference input inverter twice, for the UP and DN sides. The flops and drivers after it have no
static crossing, since an operating point does not keep the flop's state, and they are not in
the figure. The MMD counts the converter that clocks fdiv's retiming latch, the latch and the
fdiv buffer. Its CML cells are not in the figure. The /2 and the output buffer sit at their
balanced points with a balanced tank, and their output noise is divided by their output slope.

The reference is not simulated. The file states the assumed crystal oscillator: -130 dBc/Hz at
10 kHz on a -155 dBc/Hz floor, with a 1/f² skirt.

## Checks

A deck that stops early, a failed measure, a missing figure or a log that cannot be parsed stops
the bench with an error that names the file. The parameter writer also fails when a chosen band
lacks a point of its curve, when a probed amp code disagrees with the threshold, when a current
has the wrong sign, when the kicks leave more than three kick spacings of the cycle
unsampled, when vtmon's set thresholds do not lie outside their clear thresholds or a step does
not pass its threshold, or when a stage of the edge noise runs is more than 5 % of the supply away from its
switching point. The bench fails as well when the model locks, in its sweep or a fractional run, in
a band that has no curve of its own, because such a band borrows its neighbour's shape.

## Results

The model bench's figures at each corner are in the table of the project's README. The bench
log gives, for each N of the fractional runs, its lock band, lock time, absolute and static
phase error, jitter and spur, and for each extreme of the sweep the N, band and lock point at
which it falls. sweep.log in the run folder lists every case of the sweep.

## Run time

The bench keeps at most four ngspice processes going, one thread each. The PFD bench, which
runs two decks at once, goes on beside the band survey. The amp search holds one of the four
while the other groups run, and the drift and start-up runs hold one while the curves and the
step runs go on. It prints its processor-minutes at its end, and command.log gives them by run.
The oscillator decks and the charge runs solve with KLU instead of ngspice's default sparse
solver, about a fifth and a twelfth faster: the charges stay within 0.0001 fC, and the
oscillator's frequencies move by tens of kHz, within the simulation's own accuracy. The step
runs keep the default solver, because with KLU the two-pole fit of the step from 0.375 V at tt
turned into a pair of poles of opposite shares, though its settled gain moved by only 0.2 %.
A run at ss by hand with the default solver throughout, alone on the machine but for one pump
bench sample in its first minute, took 9.0 minutes and 27.6 processor-minutes: the two step
pairs 7.8, the curve decks 7.0, the charge runs 4.9, the band survey 2.7 and the PFD bench 2.2.
With KLU, the three corners by hand side by side (twelve ngspice processes on the machine's
eight cores) took 24.8 (tt), 23.7 (ss) and 33.4 (ff, with its far end) processor-minutes, and
regenerated model/params. A run's processor time grows with the machine's load: at ff by hand
with eight ngspice processes on the eight cores and the default solver, the block runs took
53.4 processor-minutes and the far end's runs 6.7 more. README gives the bench's cost in CI
beside the other benches'.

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
| oscillator | band survey, amp search, drift, start-up, curves, kicks, the cycle run and its bias points | vco_core, vco_tail, ampdet, div2 |
| pump | pump currents and noise | cpbias, cpsw |
| charge | pump charge | pfd, cpbias, cpsw, lf |
| far_oscillator, far_pump, far_filter | the far end's runs, keyed by the far end's header and, for the curves, its bands and amp code | as oscillator, pump and filter |
| filter | filter, keyed by the target band as well | vco_core, vco_tail, lf |
| mmd | MMD | mmd of blocks/top/mmd.sp |
| coil | coil noise | none (the coil is in the header) |
| vtmon | vtmon's thresholds and delays | vtmon |
| edges | .noise of the PFD, MMD, /2 and output buffer at their switching points, keyed by the target band and the oscillator's cells as well | pfd, cml2cmos, div2, obuf |

A fault's rerun works in a copy of the project. signoff does not copy its own output folder
there, so the rerun's shared folder starts empty. The bench therefore also takes finished groups
from the shared folder of the sign-off run that planted the fault. signoff empties that run's
folder when it starts, so a rerun reads only results of the run that holds it. Note that
`signoff run --only faults` makes no spec runs before the faults (it runs a clean copy after
them), so there the rerun makes every group, about 70 processor-minutes for the model bench.

With tests/faults/lf_zero_half.patch, which changes lf alone, the rerun makes the charge and
filter groups, writes the parameter file and runs the model, and takes the other groups.
