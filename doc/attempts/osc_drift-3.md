# osc_drift, attempt 3

Change: a temperature slice in vco_core that band4 switches in, so the bands that ff lands on get
a falling slope that tt and ss do not. The slice is a pair of varactor fingers (m = 5, 52 fF
coupling capacitors, gates on vgate2 through 31 kOhm) whose channel node vslice sits on a 1.15 V
divider of vcc behind 70 kOhm. With band4 high an sg13_lv_nmos switch lets a diode-connected
npn13G2 draw about 5 uA, which pulls vslice to the diode's Vbe (about 0.75 V at 27 °C), so the
slice's capacitance rises with temperature. The temperature section has 18 fingers instead of
19, the fixed tank capacitors are 0.98 pF instead of 0.99 pF for the slice's capacitance with
band4 low, and band4's capacitor units are 5.70 um instead of 5.72 um for its step when band4
rises. The tail is unchanged.

## Drift by band before the change

The osc bench's circuit at vtune 0.6 V, with the amp code that the bench calibrates at each
corner, read as the bench's drift decks read (52 cycles, counted from cycle 24). Each entry is the
frequency at -40 and at 125 °C less that at 27 °C, in MHz.

| band | tt, code 11 | ss, code 16 | ff, code 9 |
|---|---|---|---|
| 4 | -3.52, -9.54 | -3.98, -5.42 | -4.50, -17.13 |
| 8 | -3.89, -7.72 | -4.23, -4.60 | -4.91, -12.33 |
| 14 | -4.18, -6.34 | -4.45, -4.76 | -5.55, -8.18 |
| 20 | -4.73, -4.15 | -4.59, -4.83 | -6.51, -1.23 |
| 24 | -4.78, -3.77 | -4.75, -5.46 | -6.82, +0.85 |
| 28 | -4.78, -3.95 | -4.72, -6.24 | -6.99, +1.52 |

The slope that the band adds is steep at ff (a chord from -12.6 MHz on band 4 to +8.5 MHz on
band 28), weaker at tt and nearly absent at ss. A correction in proportion to the band code
therefore can't serve all three corners. A step at band4 can, because the bands that reach
4.2 GHz at tt (14, 15) and ss (8) have band4 low and every landing band at ff (18 to 29) has it
high. Band 15 at tt gave -4.24 and -6.20 MHz (drift 6.20 MHz).

## Osc bench after the change

`CORNER=tt bash benches/osc/run.sh`, and the same at ss and ff, on the schematic. The figures
before the change are those of the oscillator guide's Results, which came from the same bench
through signoff.

| figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| f_low_ghz (range_low, at most 4.1) | 3.853 | 3.854 | 3.688 | 3.689 | 4.034 | 4.036 |
| f_high_ghz (range_high, at least 4.3) | 4.603 | 4.604 | 4.437 | 4.439 | 4.782 | 4.782 |
| overlap_min_pct (band_overlap, at least 30) | 97 | 95.1 | 78 | 74.97 | 116 | 114.1 |
| band_42, vtune_42_v | 14, 0.519 | 15, 0.705 | 8, 0.719 | 8, 0.702 | 23, 0.557 | 23, 0.545 |
| kvco_mhz_per_v | 109.5 | 112 | 108.3 | 107.9 | 106.3 | 104.8 |
| kvco_flatness_pct | 4.8 | 4.19 | 4.5 | 4.38 | 6.8 | 6.63 |
| band_span_42_mhz | 53.2 | 52.1 | 53.9 | 53.19 | 49.6 | 49.44 |
| band_span_min_mhz | 43.7 | 43.69 | 39.8 | 39.81 | 47.0 | 46.94 |
| band_step_42_mhz | 22.2 | 22.82 | 25.3 | 25.32 | 20.3 | 20.33 |
| reach_min_mhz, band | 21.6, 20 | 21.66, 20 | 22.0, 12 | 21.64, 12 | 20.8, 29 | 20.59, 29 |
| amp_code_42, amp_diff_v | 11, 1.06 | 11, 1.043 | 16, 1.03 | 16, 1.032 | 9, 1.10 | 9, 1.092 |
| drift_f at -40, 27, 125 °C (GHz) | 4.2047, 4.2089, 4.2025 | 4.18393, 4.18876, 4.18262 | 4.1866, 4.1908, 4.1862 | 4.18811, 4.19269, 4.18831 | 4.2046, 4.2113, 4.2107 | 4.20573, 4.21142, 4.20917 |
| drift_mhz (osc_drift, at most 8) | 6.34 | 6.14 | 4.60 | 4.58 | 6.68 | 5.69 |
| startup_ns | 3.2 | 3.25 | 2.8 | 2.76 | 3.1 | 3.10 |
| vco_power_mw | 11.6 | 11.59 | 14.3 | 14.33 | 10.2 | 10.18 |
| tail at codes 0, 16, 31 (mA) | 1.87, -, 7.16 | 1.868, 4.649, 7.163 | 2.17, -, 7.72 | 2.165, 5.172, 7.717 | 1.64, -, 6.47 | 1.641, 4.145, 6.468 |
| processor_minutes | | 15.3 | | 15.6 | | 18.2 |

Every oscillator row passes at the three corners. The bench now runs band 15 at tt, where band
14 reaches 4.2 GHz at 0.505 V and band 15 at 0.705 V. Band 14 at code 11 drifts by 6.26 MHz
after the change against 6.34 MHz before, and band 15 by 6.14 MHz against 6.20 MHz. The least
overlap at ss falls between bands 0 and 1, not at band4's step. The least reach falls by 0.36 MHz
at ss and 0.21 MHz at ff, because the slice's fixed capacitance narrows every band a little.

## Code calibrated at the other end

Decks of the bench's form at the band for 4.2 GHz, codes around the calibrated one, at -40, 27
and 125 °C. The calibrated code at a temperature is the lowest with a positive detector margin.
Drift in MHz.

| corner, band | calibrated at | code before, drift | code after, drift | drift at the same code, before and after |
|---|---|---|---|---|
| tt, 14 | 27 °C | 11, 6.34 | 11, 6.26 | |
| tt, 14 | -40 °C | 9, 8.34 | 10, 7.25 | code 9: 8.34, 8.28; code 10: 7.23, 7.25 |
| tt, 15 | -40 °C | not run | 10, 7.19 | |
| ss, 8 | 125 °C | 16, 4.60 | 16, 4.58 | |
| ss, 8 | -40 °C | 10, 9.95 | 11, 8.75 | code 10: 9.95, 9.80 |
| ff, 23 | -40 °C | 9, 6.68 | 9, 5.69 | |
| ff, 23 | 125 °C | 12, 10.19 | 12, 7.84 | |
| ff, 24 | 125 °C | not run | 12, 9.40 | |

At tt and ss the code from -40 °C moves up by one because the detector's margin at the lower
code was within 0.8 mV of zero before and after, so the drop from 8.34 to 7.25 MHz at tt and from
9.95 to 8.75 MHz at ss is that step of code, not the slice. At the same code the slice changes
them by less than 0.2 MHz. At ff the code from 125 °C leaves 7.84 MHz instead of 10.19 MHz, the
case that the oscillator guide's Limits gives as the worst. The code calibrated at 125 °C at tt is
above 12 and was not run.

## Residue of the model's target band

The model bench takes the band that lands N = 27.9 (15 at tt, 8 at ss, 24 at ff), its drift at
the code that the amp search finds at the corner's own temperature, and two codes of the
amplitude trim's pull. With the bench's drift decks at that band and code:

| corner, band, code | drift before | drift after | pull a code, after | drift + 2 codes of pull, after | residue in the model's file now |
|---|---|---|---|---|---|
| tt, 15, 11 | 6.20 | 6.14 | 0.65 | 7.44 | 7.90 (6.50 + 2 x 0.70) |
| ss, 8, 16 | 4.60 | 4.58 | 1.08 | 6.74 | 6.66 (4.66 + 2 x 1.00) |
| ff, 24, 9 | 7.67 | 5.79 | 0.65 | 7.09 | 8.48 (7.24 + 2 x 0.62) |

The model's block runs count 12 cycles after 18 where these decks count 20 after 24, so their
drift differs from these by up to 0.4 MHz. Taking the change in drift from these decks onto the
file's figures, the residue would become about 7.8 MHz at tt, 6.6 MHz at ss and 6.6 MHz at ff,
a fall of about 1.9 MHz at ff. The model bench has to be rerun to give the figures that count.

## Costs

On the upper bands at tt the slice adds a slope that tt does not need. Before the temperature
section lost its finger, bands 16 and 20 at tt (code 11) drifted by 6.10 and 5.89 MHz, against
about 4.7 MHz on band 20 before the change. vslice settles in about 140 ns after band4 falls. The
slice's step with temperature moves band4's step by a few MHz at the ends of the range, which
the overlap at 27 °C and at the corners' own temperatures does not show.

The model and loop benches have not been rerun on this cell, and the crossed corners have not
been run.
