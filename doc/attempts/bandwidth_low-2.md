# bandwidth_low, attempt 2

Run: the model bench by hand with the settled ratios at 0.4 and 0.6 V and the lower landing
end at the far end of the temperature range (doc/failures/loop-bandwidth-low-warm-ff.md), first
on the cell as it was, then with vco_core's ladder changed. The far end ran at ff alone, at
125 C; at tt and ss the target band stands highest at 27 C, no hotter than the corner. The
early gains below are chords of the model bench's oscillator decks (vtune steps of 50 mV, read
within 10 ns of the start) of band 18 at ff and amp code 9, band 8 at ss and amp code 16.

| cell | ff, 125 C, 0.40 to 0.45 V | ss, 0.75 to 0.80 V | bw tt | bw ss | bw ff | ff's far end | peaking |
|---|---|---|---|---|---|---|---|
| as it was | 80.8 MHz/V | 100.8 MHz/V | not run | not run | 0.652 to 1.202 MHz | 0.549 MHz | 1.42 dB (ff's far end) |
| ladder 25 mV lower | 88.0 | 93.2 | not run | not run | not run | not run | not run |
| ladder 40 mV lower | 93.4 | 86.6 | not run | not run | not run | not run | not run |
| ladder 55 mV lower (kept) | 98.0 | 83.0 | 0.893 to 1.237 MHz | 0.790 to 1.266 MHz | 0.807 to 1.221 MHz | 0.856 MHz | 1.14 dB (ff) |
| 55 mV lower, section 2 at 8 fingers | not run | 81.2 | 0.867 to 1.210 MHz | 0.688 to 1.234 MHz | stopped | stopped | 0.97 dB (ss) |
| vgate1 and vgate2 55 mV lower, vgate3 kept | 97.0 | 88.2 | not run | not run | not run | not run | not run |
| vgate1 alone 55 mV lower | 91.2 | 93.4 | not run | not run | not run | not run | not run |

The model bench runs on the kept cell: tt and ss with the low step pair run to 205 ns, ff with
it run to 110 ns (the settled level moved by under 0.3 % between the two on the cell as it was).
Section 2 at 8 fingers was tried to take the peak gain near 0.65 V down at ss (bw_max 1.266 MHz
there), but the lower gain and residue moved ss's upper landing end up the falling part of the
curve, to 0.688 MHz, so it was not kept. Keeping vgate3 where it was gave ss's upper end
5 MHz/V more from 0.75 to 0.8 V and its peak about 4 % less, at the same gain at ff's warm low
end, but less gain from 0.6 to 0.7 V, so about the same reach; it was read in the oscillator
decks only, and its bench runs were not made.

The kept cell meets bandwidth_low and bandwidth_high at every corner, the least bandwidth being
ss's upper landing end (0.790 MHz) and the most ss's searched lock point near 0.63 V
(1.266 MHz). With the gain taken 10 % low, the osc bench's least reach at ss fell from 21.61 to
19.82 MHz, 0.5 MHz short of the landing (doc/oscillator.md, Band landing).
