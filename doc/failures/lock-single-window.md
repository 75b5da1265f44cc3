# Lock on one clean window with the oscillator 10 MHz off

The first lock detector asserted lock after one window of 256 reference cycles without a late
event and with 255 to 257 fdiv cycles. In the sequence testbench (tests/rtl/logic_sequence_tb.sv,
case rail) the oscillator was held 10 MHz above the target after release. lock rose 3.4 us after
release and fell again at the next burst of late events.

A 10 MHz offset moves fdiv by 16 ps a reference cycle, so the window counts 256 or 257 and
passes. Right after release fdiv can lag the reference, and its UP pulses then shrink through
zero before its DN pulses grow. Pulses stay under the 2.3 ns late threshold for up to 287
reference cycles on this first pass, which is longer than one window. After the first slip the
tri-state PFD gives DN pulses only, and the late-free stretch is 143 cycles.

Lock now needs two clean windows in a row (512 reference cycles). The same testbench case sees
no lock over 80 us and two reruns of the search, and the lock cases lock 1.7 us later than
before.
