# cold_side_offset, attempt 1

The row holds the distance between the UP-first and DN-first lines of Q(dt) at vdd 1.14 V,
vcc 2.375 V and -40 C, at the process of each corner. Every figure comes from the pump bench's
cold decks, run by hand on the schematic with the PFD driving the pump and cpbias at trim 4.

This attempt timed the loop-filter switch from a copy of the delay lines' slow and middle
stages, so that it opens about one line delay after the later current is on at every corner
and crossing (0.55 ns at the slow process and -40 C), and re-sized the switch against its
overlap charge (the note on the switch's timing).

| process | 0.35 V | 0.6 V | 0.85 V |
|---|---|---|---|
| ss | 1.24 ps | 12.16 ps | 1.69 ps |

The design review's case gave 26.8 ps at the slow process and -40 C. The figure at 0.6 V is
still over the 10 ps limit. There the charge of a 50 ps pulse is 85 % of Icp times the offset
with UP first and 92 % with DN first, against 95 % and 94 % at 100 ps and 99 % and 100 % at
1.2 ns (Icp 59.7 uA), so the short UP-first pulses lose the most. The zero-offset charge is
-0.17 fC. Both halves of each switch have the least gate drive at mid-rail with 1.14 V and
-40 C.

Next: find where a short UP-first pulse loses its charge at the slow process and -40 C (the UP
switch's turn-on against the DN switch's, the PFD's short pulses, or the pump node at the
switch's opening) from the waveforms of the 50 ps rows.
