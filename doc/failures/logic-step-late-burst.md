# Lock lost on a 0.2-cycle reference step at ff

Loss of lock was raised by 4 late reads within 64 fdiv cycles. The late threshold at ff is
1.84 ns, under the 1.33 ns of a 0.2-cycle reference step plus the MASH's swing, so `make model`
at ff lost lock after its step at every N and reran the band search for 23 us. At tt it did so
at N = 28.01 (the design review's R21).

Late now drops lock only when it is read in 8 blocks of 64 fdiv cycles in a row (about 3.4 us),
and a short burst keeps lock. After the change `make model` keeps lock through its 0.2-cycle
step at tt, ss and ff at N = 27.34, 27.9, 28.01 and 28.66. With the lock point moved to a
landing end, with the tuning curves measured from 0.15 to 1.05 V, the step gives late reads
over 0.40 us at most.
