# vhold drifting from vcp during single-sided pulses

While only one pump current flows into vcp, the other source's idle current is steered into
vhold alone, and vcp moves on C2 (2.5 pF). In the first cut, with 2 pF on vhold, vhold ended a
1.2 ns UP pulse 60 mV below vcp at ss. When the loop-filter switch closed, the pump node (an
estimated 70 fF) came back from vhold and took about 4 fC from vcp, against the pulse. The loss
grows with the pulse, so both slopes of Q(dt) fell 4 to 6 % short of Icp.

vhold now has 6 pF, and the hold buffer has a 40 uA tail and a 0.2 pF Miller capacitor, so it
follows vcp again within a few cycles, also at vcp 0.35 V where it was slowest. 12 pF on vhold
was worse at 0.35 V (8.7 % short). The part that remains comes from vcp's own step during a
pulse, which no buffer of this speed can follow.
