# lock_tt, attempt 2

Change: the phase error now takes the MASH's accumulated modulus error from the modulator's
reset, about its own long-run mean, from a run of the MASH alone with the loop's seed and
setting (8192 cycles in Icarus). The bench's probe measures the closing error in the same
frame. No circuit was changed (doc/failures/phase-error-origin.md).

Run: loop bench at tt, settling run of 3 us (behavioural oscillator and dividers fitted to the
oscillator bench at tt, band 15 at vtune 0.590 V, amp code 9; PFD, pump, bias and filter as
schematic transistors; MASH as RTL), started by hand with LOOP_PARTS=settling.

| figure | value |
|---|---|
| e at closing (e_start_ps) | 199.5 ps |
| e over the last microsecond (e_end_ps) | 2.3 ps |
| moved_ps | 197.1 ps of the applied 200 ps |
| settled_error_ps | 5.63 ps, so lock_tt is met |

The MASH's run was found at cycle 7 of its own sequence, where the accumulated error is -3.65
cycles against a long-run mean of -3.80 cycles.

The waveforms show two things that the row does not judge. After the pump is enabled at
200 ns, vtune falls by 28 mV over the first 100 ns although UP is on longer than DN in every
cycle, so e first grows to 324 ps before the loop turns it (about 2.8 pC leaves the filter while
the pump's bias starts). The loop then undershoots to -19 ps at 1.3 us and returns to within
6 ps by 2.2 us, the slow tail of the filter's zero.

The settling run's oscillator model was then changed to count at half rate and leave out the
edges that the Icarus bridge resends (doc/failures/settling-resent-edges.md). The same run then
gives 5.77 ps at tt, 3.77 ps at ss and 7.15 ps at ff. With the probe's error then taken over ten
reference cycles instead of 50 ns, CI's clean-clone run gives 5.45 ps at tt (e moved 197.1 ps),
3.91 ps at ss and 7.03 ps at ff.
