# Window flag time taken from flat tuning curves

The first flag time was taken from the model's 0.2-cycle reference step with the tuning curves
as measured, which are held flat below 0.35 V. At ff, with the lock point at the low end of the
landing range (0.353 V at N = 28.01), the loop had no gain once vtune fell under 0.35 V and
came back only at the 0.2 MHz that the lock point left inside the window. The flag stayed set
for 36.2 us and late was read over 16.9 us, so the detector was set to 40 us (1500 ticks) and
48 late blocks (20.5 us).

With those times the logic bench held lock for the whole 100 us with the oscillator held off its
target at ss by +1, -1, -2, +3, -3 and -5 MHz. Near 0 V the pump's DN current
falls to nothing and vtune climbs back into the window about every 28 us, so the flag never
stayed set for 40 us and late never persisted for 48 blocks.

The flag time was then taken from the same steps with each curve continued past the window at
its end slope, where the flag stayed set for 1.52 us at most (ff, N = 28.01, low end). 150 ticks
(4.0 us) and 8 late blocks (3.4 us) drop lock 6.4 to 7.7 us after a 1 MHz error appears.

Fix: the model's block runs now measure every curve at 0.15 and 0.25 V below the window and at
1.05 V above it, which covers the lowest vtune of the steps (0.221 V at ff). The gain below
0.35 V is lower than the end slope gave, so the flag stays set for up to 1.76 us (ff, N = 27.9
and 28.01, low end) and late is read over 0.40 us at most. Every step case keeps lock with the
4.0 us flag time and the 8 late blocks, and the continuation at the end slopes was removed.
