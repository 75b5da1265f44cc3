# lock_sign, attempt 1

Run: the loop bench's transistor run at ss (`LOOP_PARTS=ten signoff sim signoff/nahir.toml
loop --corner ss`) on the schematics, with the pump on vdda from its operating point and the
reference copying fdiv until the alignment.

After the alignment fdiv leads the reference by 102 ps on average (the 100 ps step), so the
correction must lower vtune. The PFD and the pump do that: UP less DN is -1064 ps over the
window, and the pump's net charge into the filter is -22 fC (from C2, R1 and R3, cycle by cycle).
vtune still ends 3.4 mV higher than it starts, so `nahir_meas sign` prints -1.

The cause is the start. While the reference follows fdiv it arrives after each fdiv edge by the
delay of the bench's bridge and buffer (about 130 ps), so each of the five cycles before the
alignment carries a DN-first pulse of about -9 fC. At the alignment vcp sits 7 mV under C1 and
vtune, and through the window vcp relaxes toward C1 (R1 times C2 is 46 ns), which lifts vtune by
more than the step's correction lowers it. At tt and ff vcp also sits under C1, and the sign
came out right.

Next: take the correction's sign from the filter's charge rather than from vtune alone, or cancel
the reference's lag while it follows fdiv.
