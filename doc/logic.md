# Logic

The logic sets up and watches the loop. After a reset or a start command it waits for the
bias, calibrates the oscillator's amplitude, searches the capacitor band, trims the amplitude
at that band and releases the loop, then reports lock and reacts to its loss. It also holds the
SPI registers and the MASH 1-1-1 (doc/mash.md). The top is rtl/nahir_logic.sv, with one
submodule a file in rtl/.

The logic runs on three clocks. fdiv, the MMD's output, clocks the sequencer, the searches, the
lock detector and the MASH. Its cycle can be as short as 4.5 ns, so the logic is timed at
4.3 ns, and the modulus leaves the MASH's own flip-flop. ref_clk clocks only the counter window
and the watchdog, and sclk only the SPI block. The three clocks are asynchronous to each other.

## Ports

| port | direction | width | function |
|---|---|---|---|
| fdiv | in | 1 | divided clock from the MMD, main clock |
| ref_clk | in | 1 | 150 MHz reference |
| por_n | in | 1 | power-on reset, asynchronous, active low, resets everything |
| rst_n | in | 1 | loop reset, asynchronous, active low, resets everything except the SPI registers |
| sclk, csb, mosi | in | 1 each | SPI, mode 0 |
| miso | out | 1 | SPI data, low while csb is high |
| late | in | 1 | PFD late flag, sticky until late_clear rises |
| amp_hi | in | 1 | amplitude comparator, high when the swing is above target |
| fcnt_count | in | 11 | band-search counter, read after fcnt_gate falls |
| modulus | out | 5 | MMD modulus, 16 until the loop is released |
| band | out | 5 | capacitor bank code (a higher code gives a lower frequency) |
| amp | out | 5 | tail-current code, 31 after reset |
| trim | out | 3 | pump current trim |
| hold | out | 1 | holds vtune at 0.6 V while high |
| bias_en | out | 1 | enables the pump's bias (cpbias), high from the bias wait until a reset |
| cp_en | out | 1 | releases the pump's current switches, high while the loop is released |
| late_clear | out | 1 | one fdiv cycle high after each late flag that is read |
| fcnt_gate | out | 1 | counter gate, high for exactly 256 or 512 reference cycles |
| fcnt_clear | out | 1 | counter clear, high for 4 reference cycles before each gate |
| lock, search_fail, amp_fail, codes_stale | out | 1 each | status |

## Registers

Each SPI frame is 16 bits, MSB first: bit 15 is 1 for a write, bits 14:8 the address and bits
7:0 the data. The logic samples mosi on the rising edge of sclk and changes miso on the falling
edge, so you read data in bits 7:0 of the same frame that carries the address. The registers
work without fdiv or ref_clk, and only por_n resets them.

| address | name | access | bits | reset |
|---|---|---|---|---|
| 0x00 | control | write | [0] start: a write of 1 issues the start command | 0 |
| 0x01 | mode | read/write | [1:0] mode (0 fractional, 1 integer, 2 band-hold, 3 as 0), [2] dither enable | 0x04 |
| 0x02 | nint | read/write | [4:0] NINT | 14 |
| 0x03 | frac_high | read/write | [3:0] FRAC[19:16] | 0 |
| 0x04 | frac_mid | read/write | FRAC[15:8] | 0 |
| 0x05 | frac_low | read/write | FRAC[7:0] | 0 |
| 0x06 | trim | read/write | [2:0] pump trim at N = 28.0 | 4 |
| 0x07 | band_stored | read/write | [4:0] band code for band-hold | 16 |
| 0x08 | amp_stored | read/write | [4:0] amp code for band-hold | 16 |
| 0x10 | status | read | [0] lock, [1] search_fail, [2] amp_fail, [3] codes_stale | |
| 0x11 | band | read | [4:0] band in use | |
| 0x12 | amp | read | [4:0] amp code in use | |
| 0x13 | state | read | [3:0] sequencer state (table below) | |

The loop divides by N = 2 (NINT + FRAC/2^20). For N = 27.9 you write NINT = 13 and
FRAC = 0xF3333. The sequencer copies mode, NINT, FRAC, trim and the stored codes when rst_n is
released and on each start command, so you must write them before either. Writes between two
start commands have no effect on the running loop.

## Sequence

The sequencer counts time in ticks of 4 reference cycles (26.7 ns), which it takes from the
reference domain through a synchroniser.

| state | code | what happens | time |
|---|---|---|---|
| latch | 0 | copy the registers, band 16, amp 31, raise bias_en | one fdiv cycle |
| bias wait | 1 | hold high, pump's bias on, its switches idle, modulus 16 | 3.01 us (113 ticks) |
| amplitude calibration | 2 | binary search of amp for the lowest code with amp_hi high, 5 steps of 30 ticks | 4.0 us |
| band search | 3 | binary search of band over 5 windows of 256 reference cycles, then the nearer of the two bands around the target over 512 reference cycles each | 16.4 us |
| amplitude trim | 4 | at the new band, amp moves by one code toward the threshold, twice at most | 1.6 us |
| locking | 5 | hold low, pump's switches on, modulus from the MASH, lock detector on | up to 16 us |
| locked | 6 | lock high | |
| stopped | 7 | a search or calibration failed, the loop stays released | until start |

The loop is released about 25.1 us after rst_n, and lock follows once the loop has settled
and two clean windows (3.4 us) have passed. In band-hold mode the sequencer loads band_stored
and amp_stored after the bias wait and releases the loop at once, about 3.1 us after rst_n.

The pump is started in two steps. bias_en enables cpbias as the bias wait begins, and the
pump's currents then run into its hold node while the replica amplifier settles the UP gate.
cp_en releases the current switches together with the fall of hold. The bias must be settled
by then, because the replica amplifier slews the UP gate's 6 pF on a 5 uA tail and an early
release gives the loop DN-only pulses until it is done. With the switches idle the UP gate
comes within 1 mV of its final value 1.50 us after bias_en at tt, 1.87 us at ss, 1.11 us at ff
and 2.16 us at the slow process with -40 °C (the pump bench's start deck at the corners and at
the crossings). A full sequence gives the bias about 25 us, more than the band search's
16.4 us, and band-hold gives it the 3.01 us bias wait, which is sized for the slow-cold case. bias_en is raised with the
bias wait rather than at the band search, because band-hold releases the loop straight from
the bias wait. bias_en stays high through start commands, watchdog restarts, reruns and the
stopped state, where the loop stays released, and only a reset lowers it.

During the band search the MMD divides by 16, fcnt counts fvco/8, and the target count over
2^k reference cycles is (NINT + FRAC/2^20) x 2^(k-2), about 893 counts for N = 27.9 over 256
cycles (4.7 MHz a count) and 1786 over 512 cycles (2.3 MHz a count). A count above the target
asks for a higher band. In integer mode FRAC is left out of the target, the pump trim and the
modulus, and the MASH is bypassed.

The pump trim is the trim register plus a step from N, so that Icp falls as 1/f^2 at about 3 %
a trim code. The result is held within 0 to 7.

| N | step |
|---|---|
| below 27.39 | +2 |
| 27.39 to 27.79 | +1 |
| 27.79 to 28.21 | 0 |
| 28.21 to 28.65 | -1 |
| 28.65 and above | -2 |

## Lock detection

The late flag is read every fdiv cycle through a two-flop synchroniser. Each flag that is read
counts as a late event and is answered by a late_clear pulse one fdiv cycle long. The two reads
after a clear are skipped, because the synchroniser still holds the old flag.

The detector counts fdiv cycles over windows of 256 reference cycles. A window is clean when it
holds no late event and 255 to 257 fdiv cycles. Lock is asserted after two clean windows in a
row. One clean window is not enough, because a loop slipping at 10 MHz can show up to 287
reference cycles without a late event once after release (doc/failures/lock-single-window.md).

Loss of lock is armed only once lock has been asserted. It is raised when late is read 4 times
within 64 fdiv cycles, or when a window holds fewer than 255 or more than 257 fdiv cycles.
Isolated late events do not clear lock.

## Recovery and failures

| event | fractional and integer | band-hold |
|---|---|---|
| no lock 16 us after release | band search again, then trim and release | codes_stale set, amplitude calibration and band search, then trim and release |
| loss of lock | as above | as above |
| band search that cannot bracket the target | search_fail, stop at band 31 or band 0 with the loop released | as fractional |
| amp_hi low at every code | amp_fail, amp 31, band search, stop with the loop released | as fractional |
| no fdiv edge in 64 reference cycles | amp forced to 31 at once, the whole sequence again after fdiv returns | as fractional, with codes_stale set |
| start command | new setting, flags cleared, whole sequence | as fractional, stored codes used again |

The band search fails when band 31 still counts above the target, or when band 0 counts at or
below it. After search_fail or amp_fail the sequencer stays in the stopped state, the lock
detector keeps reporting, and only a start command or a reset starts it again.

The watchdog runs on ref_clk, because the fdiv domain cannot act while fdiv is stopped. It
forces amp to 31 on the pins and holds it until the fdiv domain has acknowledged the restart.
If fdiv stopped during the amplitude calibration or trim, that code and every lower one are then
taken as too low, so the calibration does not stop the oscillator twice with the same code.
This floor is cleared by the start command and by reset.

## Clock-domain crossings

| from | to | signals | method |
|---|---|---|---|
| sclk | fdiv | start | toggle through a two-flop synchroniser |
| sclk | fdiv | mode, NINT, FRAC, trim, stored codes | copied on the start command, written earlier |
| fdiv | sclk | status, band, amp, state | two-flop synchroniser on sclk, seven edges before the read data is taken |
| ref_clk | fdiv | tick | toggle on the falling reference edge, two-flop synchroniser |
| fdiv | ref_clk | window request and length | four-phase handshake |
| ref_clk | fdiv | window done, fcnt_count | four-phase handshake, the count is stable while done is high |
| fdiv | ref_clk | fdiv activity | toggle every 4 fdiv cycles, two-flop synchroniser |
| ref_clk | fdiv | watchdog restart | four-phase handshake |
| pins | fdiv | late, amp_hi | two-flop synchroniser |

The tick toggles on the falling edge of ref_clk. In lock the fdiv edges sit on the rising
reference edges, so the toggle then changes half a reference period away from the edge that
samples it and the lock count does not dither. A multi-bit status value read over SPI can mix
two values if it changes during the frame, which happens only while the sequencer is
searching.

## Tests

You run the RTL tests with `bash tests/rtl/run.sh` (or `make test-rtl`). The script lints the
MASH and the whole logic with Verilator, runs the MASH testbench, and runs two logic testbenches
in Icarus Verilog. It ends with a line such as `128 passed, 0 failed`.

| testbench | what it checks |
|---|---|
| tests/rtl/logic_reset_tb.sv | no unknown output on any edge of fdiv or ref_clk after power-on and for 40 us after rst_n in fractional, integer and band-hold mode, each programmed over SPI, with the analog inputs unknown during reset; bias_en and cp_en low in reset, and cp_en never high without bias_en |
| tests/rtl/logic_sequence_tb.sv | the sequence against a behavioural stand-in of the oscillator, counter and PFD: lock from reset at N = 27.4, 27.9, 28.6 and integer 28, status over SPI, a start command from 4.1 to 4.3 GHz, release at 6.5 ns of phase, isolated late events and a burst, band-hold with good and stale codes, search_fail, amp_fail, a trial amp code that stops the oscillator, the watchdog, and an oscillator held 10 MHz off that must never lock; over all of these, every rise of cp_en comes with bias_en high for at least the band search's time (the bias wait in band-hold), and bias_en never falls outside a reset |

The stand-in follows the reference once the chosen band reaches the target, so the lock times
of the sequence testbench do not include the loop's settling. The loop's own lock times come
from the logic bench around the C++ model.

## Logic bench

The logic bench (benches/logic/run.sh, bench `logic` in the sign-off configuration) runs the
reset testbench in Icarus, builds the C++ loop model with the Verilated logic and
model/bench/logic_bench.cpp on one core, and runs the cases below. It prints one line a check
and ends with `failures = N`, the count of failed checks of both parts. A part that cannot run
(a missing tool, a failed build, a crash or a missing summary line) counts as a failure and
makes the script exit non-zero. It works in build/bench/logic, or in the run folder that
signoff gives it, and takes about 80 seconds, most of it the model's build.

The cases read model/params/tt.params, ss.params and ff.params, which `make model-params`
writes from the block runs at each corner. A missing file counts as a failure.

| case | pass condition |
|---|---|
| lock_fractional_27.4, 27.9, 28.6 | lock within 40 us of rst_n with no rerun, still locked 10 us later |
| lock_band_hold_27.4, 27.9, 28.6 | the same with the codes of a fractional run, released within 3.5 us (the 3.01 us bias wait and the latch) and codes_stale low |
| lock_integer_26.0, 28.0 | the same in integer mode, which reaches only N = 26 and 28 because it ignores FRAC |
| search_fail | oscillator 600 MHz high: search_fail, band 31 or 0, loop released, state 7, no lock and no rerun in 60 us |
| amp_fail | amp_hi low at every code: amp_fail, amp 31, loop released, state 7, no rerun |
| watchdog | fdiv stopped 1.5 us in lock: amp 31 while stopped, lock again within 45 us |
| start_4.1_to_4.3 | lock at N = 27.4, then a start command with N = 28.6: lock within 40 us, a new band, fvco within 1 MHz of 4.29 GHz |
| cold_codes_hot and hot_codes_cold, ss and ff | codes found at -40 °C (125 °C) and used in band-hold at 125 °C (-40 °C): lock within 40 us, codes_stale low |
| stale_codes | band-hold with the codes for 4.1 GHz and N = 28.6: codes_stale, a rerun, a new band, lock within 80 us |
| release_phase_0.25 to 0.95 | the reference moved by that share of a cycle at release: lock within 40 us with no rerun |
| landing_sweep | every target from 4.1 to 4.3 GHz in 2 MHz steps: lock within 40 us with no rerun, with the span of vtune at lock printed |
| rail_10mhz_high and low | oscillator held 10 MHz from the target whenever the loop is released: never lock in 80 us |
| pump_enables_fractional | from rst_n at N = 27.9: bias_en at least 16 us ahead of the release, cp_en never high without it, bias_en still high in lock |
| pump_enables_band_hold | the same in band-hold with the codes of a fractional run, with bias_en at least 3 us ahead, longer than the UP gate takes to settle at the slow process and -40 °C |
| late_isolated | 3 late events 2 us apart in lock: lock held, no rerun |
| late_burst | 4 late events 30 ns apart in lock: lock lost and one rerun within 1 us |

In the run of the bench with model/params/tt.params (written from the schematic block runs at
tt) and the test inputs for ss and ff, every check passed (failures = 0). At tt the loop was
released 24.1 us after rst_n and locked 29.2 us after it in fractional and integer mode, and
7.2 us after it in band-hold mode. Over the landing sweep vtune sat between 0.479 and 0.720 V
at lock. These figures come from the model, and the temperature cases ran on test inputs only.
Lock here means the logic's lock output, not the settled phase error of the specification's
lock-time row, which the model bench measures.

The planted fault tests/faults/band_search_reversed.patch reverses the band search's coarse
comparison. With the same parameters the bench then reports failures = 22, because the search
ends at the wrong band and no lock case locks.
