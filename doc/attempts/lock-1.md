# lock, attempt 1

Run: the loop bench at each corner (`signoff sim signoff/nahir.toml loop --corner CORNER`) on
the schematics, with the pump and bias of the jitter and linearity work (6 pF on the UP gate,
the filtered cpbias). The settling run enables the pump at 200 ns, as the logic does at
release, and judges e over its last microsecond of 3 us.

| corner | settled_error_ps | before the pump and bias changes (CI's run of commit 517e6fa) |
|---|---|---|
| tt | 2.64 | 3.28 |
| ss | 13.31 | 2.26 |
| ff | 4.93 | 3.71 |

At ss vtune falls from 0.590 to 0.531 V in the first 0.4 us after the pump is enabled,
overshoots to 0.695 V at 1.2 us and comes back by about 2.4 us, and it still moves by 2 mV over
the last microsecond. The pump's UP side is off for the first part of that time: its gate carries
6 pF to vdda, and the replica amplifier's 5 uA tail slews it down from the supply (0.75 us at tt
in a run of cpbias, cpsw and lf alone, doc/failures/pump-start-after-enable.md), so the loop sees
the DN current of every reset overlap and none of the UP pulses.

A replica amplifier of four units brought the UP side up in 0.3 us at ss, but it rang and moved
the pump's charge slopes (pump bench at tt, ss and ff) from at most 4.6 % short to 6.7 % over
with its 0.2 pF Miller capacitor, and to 18 % over at ff with 0.8 pF, so it was not kept and the
loop was not run with it.

Next: start the pump's bias before release (cp_en ahead of hold's fall, with the pump idle), or a
start-up path for the UP gate that leaves the amplifier's loop alone.
