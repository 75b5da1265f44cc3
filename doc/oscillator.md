# Oscillator

The oscillator is a cross-coupled npn13G2 pair on an LC tank, supplied from vcc. Its tank is the
1.2 nH differential coil of models/coil.sp, a pi model with Q = 11 at 4.2 GHz whose series
resistance is the kit's Rparasitic. The pair's bases are AC-coupled to the opposite collectors
and biased from vcc through rppd. A 5-bit binary bank of cap_cmim capacitors, switched to ground
by sg13_lv_nmos devices, sets one of 32 bands between 3.85 and 4.6 GHz at the typical corner.
Three MOS varactor sections, AC-coupled to the tank, give the fine tuning from vtune, and a
fourth, fixed section cancels the drift of the free-running frequency with temperature. A tail
current DAC with a PTAT reference sets the swing, and an amplitude detector tells the logic when
the swing has reached its target.

The design is split into three cells. vco_core holds the pair, the bank, the varactors and their
bias. vco_tail is the tail current DAC with its own reference. ampdet is the peak detector, its
reference and a comparator with a 1.2 V CMOS output. The coil is not part of vco_core, because
the kit has no inductor, so every testbench header includes models/coil.sp.

## Ports

| cell | port | direction | level |
|---|---|---|---|
| vco_core | vcc, gnd | supply | 2.5 V ±5 % |
| vco_core | vtune | input | 0.35 to 0.85 V, no DC load |
| vco_core | band4 to band0 | input | 1.2 V CMOS, 1 switches a capacitor in |
| vco_core | itail | input | the pair's emitters, about 0.7 to 0.9 V |
| vco_core | outp, outn | output | tank, DC at vcc, 1 V differential peak at the target |
| vco_tail | vcc, gnd | supply | 2.5 V ±5 % |
| vco_tail | amp4 to amp0 | input | 1.2 V CMOS, 0 gives the least current |
| vco_tail | ibias | output | mirror reference, about 1.0 V, for a decoupling capacitor and for test |
| vco_tail | itail | output | tail current into vco_core |
| ampdet | vcc, vdd, gnd | supply | 2.5 V and 1.2 V ±5 % |
| ampdet | inp, inn | input | tank nodes |
| ampdet | amp_hi | output | 1.2 V CMOS, high when the swing is above the target |

Connect the coil as coil outp outn vcc, with its centre tap on the oscillator's vcc. Give ibias
a decoupling capacitor of about 2.5 pF. The tank expects div2's input and ampdet as its only
loads.

## Operation

A higher band code switches in more capacitance, so the frequency falls as the code rises. Band
0 is the highest and band 31 the lowest. A step is about 22 MHz at 4.2 GHz, and adjacent bands
overlap by at least 72 % of a step. Raising vtune raises the frequency. The gain is about
100 to 115 MHz/V near 4.2 GHz. Over vtune 0.4 to 0.8 V the chords of the band that reaches
4.2 GHz lie within 5.0 % (tt), 13.1 % (ss) and 3.7 % (ff) of their mean, read within 10 ns of the
start (the osc bench by hand on the present cell); at ss the gain falls from 0.75 V up. Settled,
the gain near 0.4 V is lower than that reading: a vtune step from 0.375 to 0.425 V settles at
94.6 MHz/V at tt, 101.8 at ss, 85.7 at ff and 82.3 at ff and 125 C (band 19 there), against
108.1, 114.6 and 103.7 MHz/V for the step from 0.575 V (the model bench's step runs by hand on
the present cell).

The varactor sections are sg13_lv_nmos devices with rfmode=1, their sources and drains on vtune
and their gates coupled to the tank. Their gate biases are 0.92, 1.07 and 1.26 V at tt, taken
from a ladder that stands on one diode-connected varactor finger, so the sections follow the
varactors' threshold over process and temperature. The ladder hangs from vcc through a resistor,
so the taps also move with vcc: at ff and -40 C band 18's curve stands about 35 mV higher in
vtune at 2.625 V than at 2.5 V, and warming to 125 C moves it about 25 mV higher again. The taps
stand low enough that the lowest section's lower flank stays below ff's lower landing ends when
warm, which costs gain at ss's upper end (doc/failures/loop-bandwidth-low-warm-ff.md). The top section sees
only a third of the swing, which keeps every gate within 1.2 V of vtune at the target swing.

Each ladder tap (vgate1 to vgate3) holds 15 pF of cap_cmim. A vtune step couples charge through
the varactors' gate-to-channel capacitance into their gates and on into the taps, and without
the capacitors the taps returned it through tens of kOhm, so a third of the gain arrived over
about 50 ns. With them the frequency answers a vtune step from 0.575 V by 72 to 75 % of its
settled change at once and by the rest through one pole of 7.0 to 8.7 ns, as the gates return
through their 31 kOhm (the model bench's step runs by hand on the present cell at tt, ss and ff,
bands 16, 8 and 24 at the calibrated amp code).
About 2 to 3 % still follows over a few hundred ns as the taps settle. The loop model carries
the answer that the step runs measure.

The tail current is about 1.87 mA at amp code 0 and rises by about 0.17 mA a code to 7.2 mA at
code 31 (tt). Its reference is a PTAT cell, kT/q ln 8 across rppd, so the whole range rises
with temperature and moves with the resistor corner. The detector's target is a differential
peak swing of about 1.0 V (0.5 V a side). The pair's base-collector junctions then stay 0.1 to
0.2 V reverse biased at the peaks, and saturation starts near 1.2 V at tt. The amplitude
calibration should end at the lowest code at which amp_hi is high. Above the target the pair
saturates and the top varactor's gate rises past 1.2 V above vtune, so the tail should stay at
the calibrated code in normal operation.

The oscillator starts in about 3 ns from a 20 mV offset on one base. In the simulator the
symmetric pair does not start by itself, so a testbench must give it such an offset.

## Temperature

Once the loop has locked, the band and amp codes stay fixed while the temperature moves, and
the band landing budget allows 8 MHz of drift in the free-running frequency over -40 to 125 °C.
Three parts of the design keep the drift small.

The tail reference is PTAT, so the tail current rises by about 60 % over the range, close to
the 58 % rise of the coil's series resistance. The swing at a fixed amp code then falls by only
about 12 % from -40 to 125 °C. This matters because the frequency rises with the swing (12 to
37 MHz/V in the first design), so a swing that followed the coil's loss would bend the drift
into a curve that no temperature slope can cancel (see the failure note on the drift that
followed the swing).

With the PTAT tail alone, the frequency at fixed codes still rises with temperature, by 5 to
20 MHz over the range depending on the corner. The temperature section cancels this rise. It
is a fourth pair of varactor fingers (m = 18, 200 fF coupling capacitors) whose gates sit on
vgate3 through 31 kΩ like the others, and whose channel sits on vctat, 50 mV above the
Vbe of a diode-connected npn13G2 fed with about 27 µA from vcc. The Vbe falls with temperature
while the gate bias follows the varactors' threshold, so the section's capacitance rises with
temperature. The section does not see vtune, so it leaves the shape of the tuning curve alone.
Its mean capacitance is given back by the fixed tank capacitors, which are 0.98 pF a side
instead of 1.05 pF.

The drift that remains depends on the band, because the frequency rises more with temperature
the more bank capacitors are switched in. At ff, with amp code 9 and vtune 0.6 V, the frequency
at 125 °C less that at -40 °C was -12.6 MHz on band 4, -2.6 MHz on band 14 and +7.7 MHz on
band 24 before the slice below was added. The corners reach 4.2 GHz on band 8 (ss), 15 (tt)
and 23 (ff), so ff needs a falling slope that tt and ss do not.

The temperature slice gives the upper bands that slope. It is a fifth pair of varactor fingers
(m = 5, 52 fF coupling capacitors) with their gates on vgate2 through 31 kΩ and its channel on
vslice. A divider of vcc holds vslice at 1.15 V behind 70 kΩ, where the slice has its least
capacitance and hardly moves with temperature. With band4 high, a small switch lets a
diode-connected npn13G2 draw about 5 µA, which pulls vslice down to that diode's Vbe, about
0.75 V at 27 °C. The slice then adds capacitance that rises with temperature, like the
temperature section, on bands 16 to 31 only. At ff on band 24 it moves the frequency by about
+1 MHz at -40 °C and -1.7 MHz at 125 °C against 27 °C. The capacitance that the slice adds when
band4 rises is taken from band4's own capacitors, whose units are 5.70 µm instead of 5.72 µm.
The temperature section has one finger fewer than before, because the slice's capacitance with
band4 low bends the drift of the lower bands down by about 0.2 MHz at both ends at tt.

Note that vslice settles within about 140 ns (70 kΩ and 2 pF) after band4 falls and within
about 10 ns after it rises. The slice's own capacitance steps by about 7 MHz's worth when band4
switches, so a band search that counts a band over 2^8 reference cycles (1.7 µs) right after
band4 falls can read up to about 0.6 MHz low, well under one count of the search (4.7 MHz).

The slice also acts on the upper bands at tt, which do not need it. There bands 16 and 20 drift
by about 6 MHz (6.10 and 5.89 MHz at code 11 in design runs) instead of about 4.7 MHz, which is
no more than bands 14 and 15 drift (6.26 and 6.14 MHz).

You can measure the drift with the osc bench, which holds the band for 4.2 GHz, vtune = 0.6 V and
the amp code calibrated for that band at the corner's own temperature, and runs the same point
at -40, 27 and 125 °C with the corner's process and supplies. drift_mhz is the largest frequency
less the smallest.

## Testbench

benches/osc/run.sh [CORNER] runs every band at vtune 0.35 and 0.85 V, then seven points of the
band that reaches 4.2 GHz nearest the middle of the window, and that band at 0.6 V at -40, 27
and 125 °C. The deck that holds the seven-point curve's 0.6 V point runs at the corner's own
temperature and serves as the drift run there. It first sets the amp code where the detector
trips at band 16, and again at the 4.2 GHz band, as the amplitude calibration does. Two rounds
of straight-line interpolation of the detector's margin find the lowest code at which amp_hi is
high. The tank is loaded by div2 (its outputs by estimates of the output buffer and the first
MMD cell) and by ampdet. The bench keeps its decks, logs and tuning.csv in
build/bench/osc/CORNER, or in the run folder that signoff gives it.

The reach of a band is how far it tunes above and below its frequency at 0.6 V inside the
window, with the gain taken 10 % below its measured value (reach_up_bNN_mhz and
reach_down_bNN_mhz). reach_min_mhz is the least of these over the bands that the search can land
on for 4.1 to 4.3 GHz, which are the bands whose frequency at 0.6 V lies in that range and the
nearest band past each end (landing_band_first to landing_band_last). It is taken at the
corner's own temperature with the amp code of band 16. The sweep does not run the bands at
0.6 V, so each band's frequency there is put at the share of its span at which the seven-point
band has it (reach_middle_share, 0.486 at tt). In two runs of the bench on the schematic at tt,
one of them with the 0.6 V points, this places the 0.6 V frequency of every band within 0.64 MHz
of a run at 0.6 V (within 0.21 MHz over the landing bands), and moves the reaches by at most
0.57 MHz (0.19 MHz over the landing bands, where reach_min_mhz reads 21.44 against 21.6). At ff
the reaches moved by at most 0.18 MHz against the sweep of CI's run, and reach_min_mhz reads
20.69 against 20.77.

The bench runs at most four ngspice processes at once, one thread each, and prints
processor_minutes last, the processor time of every process that it waited for. The band sweep
goes round four decks, every fourth band in each. A run at tt by hand, alone on the machine,
took 2.4 minutes and 7.7 processor-minutes with the figures of CI's run of fa86ada, which swept
the bands in two decks. Its decks solve with KLU instead of ngspice's default sparse solver,
which takes about a fifth less time: the three corners by hand, beside the model bench at the
same corners, took 9.6 to 12.0 processor-minutes against 11.5 to 13.8 in that CI run. The solver
moves the figures within the simulation's own accuracy: the frequencies by under 0.1 MHz,
band_overlap by up to 0.46 points (ss), Kvco at 4.2 GHz by up to 0.5 MHz/V and its flatness by up
to 0.57 points (tt), which shows how far a chord of 50 to 100 mV is from exact. An earlier run
at tt with two processes and the default solver went as follows.

| stage | decks | points | minutes (wall) | processor-minutes |
|---|---|---|---|---|
| tail currents, then the amp code at band 16 in two rounds | 5 | 4 | 0.6 | 1.0 |
| band sweep, even and odd bands side by side | 2 | 64 | 5.8 | 11.4 |
| the amp code at the 4.2 GHz band in two rounds | 4 | 4 | 0.5 | 0.9 |
| seven-point curve and drift runs | 4 | 9 | 0.9 | 1.7 |

Every point runs 52 cycles of 4.2 GHz at 50 steps a cycle, which takes about 11 seconds in the
sweep and 12 to 16 seconds in a deck of its own, where the kit's models are loaded for it.
Before the sweep dropped its 0.6 V points and the duplicate drift run, the bench took 11.9
minutes (21.8 processor-minutes) at tt, and 16 to 26 minutes a corner in CI, where the osc, pump
and model benches of three corners share eight cores. With --band CODE the script prints only
the five-point curve of one band (f_band_v035_ghz to f_band_v085_ghz), which the behavioural
oscillator is fitted to, in under two minutes. --amp CODE fixes the amp code instead of
calibrating it. benches/osc/plot.py draws doc/tuning_curves.png from the tt, ss and ff tables
(CORNER=TABLE takes a table from another folder).

## Results

The osc bench's figures at tt, ss and ff (range, overlap and drift) are in README's table of
results. The least reach falls at the last landing band at every corner, near 4.1 GHz, where a
band spans least.

## Band landing

The search lands within half a band step and one count (2.3 MHz) of the target at the hold
level. The temperature residue and the hold level's error then move vtune further before the
band must still reach the target. The table sums these terms at each corner against the least
reach of a landing band at -10 % Kvco, with the hold error at its limit of 5 mV times Kvco (the
pump bench measures at most 3.3 mV). All figures are in MHz.

| corner | half step | count | hold error | residue, code from its own temperature | landing | residue, code from the other end | landing | reach |
|---|---|---|---|---|---|---|---|---|
| tt | 11.1 | 2.3 | 0.55 | 6.14 | 20.1 | 7.25 | 21.2 | 21.66 |
| ss | 12.65 | 2.3 | 0.54 | 4.58 | 20.1 | 8.75 | 24.2 | 21.64 |
| ff | 10.15 | 2.3 | 0.53 | 5.69 | 18.7 | 7.84 | 20.8 | 20.59 |

The residues and reaches come from the osc bench by hand on the cell with the temperature slice
(doc/attempts/osc_drift-3.md), the other end's codes from its decks: code 10 calibrated at
-40 °C at tt, code 11 at -40 °C at ss and code 12 at 125 °C at ff. With the amp code calibrated
at the corner's own temperature every corner lands within its reach. With the code calibrated at
the other end of the range, tt lands, ff misses by 0.2 MHz and ss by 2.6 MHz. The loop model
takes its own residue from the model's block runs (the searched code over the three
temperatures and two codes of the amplitude trim's pull, model/README.rst).

The ladder taps' capacitors and the lower ladder came after these runs. On the present cell the
osc bench by hand gives least reaches of 21.61 (tt), 19.82 (ss) and 21.55 MHz (ff) and drifts of
5.80, 4.80 and 6.26 MHz with the code from the corner's own temperature, which put the landing
at 20.0, 20.3 and 19.2 MHz. tt and ff land, and ss misses by 0.5 MHz with the gain taken 10 %
low, because the lower ladder took gain from ss's upper end (listed as temperature-drift). The
model's sweep at ss, with the gain as the block runs measure it, keeps every landing end 33 mV
inside vtmon's high clear threshold (the model bench by hand). The other end's codes have not
been run on the present cell.

A temperature slope on the hold level can't close the gap. It comes from the bandgap, so it is
the same at every process, while the drift is not. From -40 to 125 °C the frequency at a fixed
code rises by 6.1 MHz at ff and falls by 2.2 MHz at tt and 0.4 MHz at ss, and at all three it
peaks near 27 °C. With the osc bench's three points before the temperature slice, the slope that serves ff best
(0.04 MHz/K, a hold level falling by 0.38 mV/K) cuts the ff residue only from 6.7 to 5.6 MHz,
because most of it is the peak. The same slope raises the tt residue to at least 8.4 MHz and the
ss residue to 6.6 MHz, which puts their landing at 22.3 and 22.1 MHz, past reaches of 21.6 and
22.0 MHz. Even a straight 10.2 MHz drift at ff would take 0.062 MHz/K, and that slope leaves
9.4 MHz at tt and 7.6 MHz at ss. The hold level is therefore flat at 0.6 V, and the residue must
be cut in the temperature section.

## Limits

The drift figure holds the amp code calibrated at the corner's own temperature, which is 27 °C
at tt, 125 °C at ss and -40 °C at ff. A code calibrated at another temperature gives another
swing and another residue (the table above), so a chip that calibrates cold at the slow corner,
or hot at the fast one, can drift by more than the landing budget allows.

Bands below about 4.1 GHz span less than 50 MHz of the window (44 MHz at 3.85 GHz at tt),
because the tuning range of a band scales with the cube of its frequency. The reach is taken at
the corner's own temperature only. The crossed corners (ss_cold, ff_hot_low) have not been run
with the temperature section and the PTAT tail. The pair's collector-emitter voltage peaks near
2.1 V, above the npn13G2's open-base breakdown voltage. Its bases are driven from low impedance
(the coupling capacitor, and 5.2 kΩ to vbb), but the pair's reliability at this swing has not
been checked.
