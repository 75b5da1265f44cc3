# static_phase_error, attempt 1

Runs: the pump bench's fine rows at tt on the schematic, 20 fixed seeds (1 to 20) with the
kit's mismatch libraries for MOS, rppd, cap_cmim and npn13G2. These are the project's own
seeds, not the sample set of `signoff sim --samples 20`. That run was started and stopped,
because it runs eight copies of the bench at once.

| design | range | mean | over 24 ps | over 30 ps |
|---|---|---|---|---|
| first cut | 6.8 to 34.8 ps | 17.1 ps | 5 | 2 |
| slow delay-line NMOS at four times the area, DN re-centred | 7.5 to 27.7 ps | 14.4 ps | 1 | 0 |

The schematic must keep 20 % margin under the specification's 30 ps (24 ps), because the
layout adds its own mismatch. Seed 13 still gives 27.7 ps. The note on delay-line mismatch
gives how the dominant pair was found. The next pair is the UP and DN source units against
their replica units (2.3 % current mismatch, one standard deviation), and after it the fast
stages of the delay lines.
