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
| vtune_low | in | 1 | vtmon flag, high while vtune is under 0.35 V (asynchronous level) |
| vtune_high | in | 1 | vtmon flag, high while vtune is over 0.85 V (asynchronous level) |
| modulus | out | 5 | MMD modulus, 16 until the loop is released |
| band | out | 5 | capacitor bank code (a higher code gives a lower frequency) |
| amp | out | 5 | tail-current code, 31 after reset, 16 while fdiv is stopped |
| trim | out | 3 | pump current trim |
| hold | out | 1 | holds vtune at 0.6 V while high |
| bias_en | out | 1 | enables the pump's bias (cpbias), high from the bias wait until a reset |
| cp_en | out | 1 | releases the pump's current switches, high while the loop is released |
| late_clear | out | 1 | one fdiv cycle high after each late flag that is read |
| fcnt_gate | out | 1 | counter gate, high for exactly 256 or 512 reference cycles |
| fcnt_clear | out | 1 | counter clear, high for 4 reference cycles before each gate |
| lock, search_fail, amp_fail, codes_stale, fdiv_lost | out | 1 each | status (table below) |
| reruns | out | 3 | status, reruns since the last start command (table below) |

## Registers

Each SPI frame is 16 bits, MSB first: bit 15 is 1 for a write, bits 14:8 the address and bits
7:0 the data. The logic samples mosi on the rising edge of sclk and changes miso on the falling
edge, so you read data in bits 7:0 of the same frame that carries the address. The registers
work without fdiv or ref_clk, and only por_n resets them.

Every flop of the SPI block, the bit count and miso included, is reset from the level of por_n
alone, so the first frame after power-on is taken whether csb is high or low during the reset.
The end of a frame is marked by a flop that toggles on the rise of csb, and the first sclk edge
after it starts the bit count again. A frame cut short by csb therefore leaves nothing behind.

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
| 0x10 | status | read | [0] lock, [1] search_fail, [2] amp_fail, [3] codes_stale, [4] fdiv_lost, [7:5] reruns | 0 |
| 0x11 | band | read | [4:0] band in use | |
| 0x12 | amp | read | [4:0] amp code in use | |
| 0x13 | state | read | [3:0] sequencer state (table below) | |

The status bits are also on the pins of the same names. Each is 0 after por_n and after rst_n.

| bit | name | set by | cleared by |
|---|---|---|---|
| 0 | lock | two clean windows in a row with the window flag clear (see Lock detection) | loss of lock, a rerun, a start command, and at once by the watchdog; held low in the stop after search_fail or amp_fail |
| 1 | search_fail | the lock time-out at an end band whose centre the target lies past | a start command (kept through watchdog restarts) |
| 2 | amp_fail | the lock time-out after a release whose last amplitude calibration found amp_hi low at every code | a start command (kept through watchdog restarts) |
| 3 | codes_stale | in band-hold, a time-out, a loss of lock or a watchdog restart | a start command |
| 4 | fdiv_lost | the watchdog, when fdiv has had no edge for 64 reference cycles | a start command while fdiv runs |
| 7:5 | reruns | each rerun after a time-out or a loss of lock, saturating at 7 | a start command |

The loop divides by N = 2 (NINT + FRAC/2^20). For N = 27.9 you write NINT = 13 and
FRAC = 0xF3333. The sequencer copies mode, NINT, FRAC, trim and the stored codes when rst_n is
released and on each start command, so you must write them before either. Writes between two
start commands have no effect on the running loop.

## Sequence

The sequencer counts time in ticks of 4 reference cycles (26.7 ns), which it takes from the
reference domain through a synchroniser.

| state | code | what happens | time |
|---|---|---|---|
| latch | 0 | copy the registers, band 16, amp 31 after a reset or 16 after a start command, raise bias_en | one fdiv cycle |
| bias wait | 1 | hold high, pump's bias on, its switches idle, modulus 16 | 3.01 us (113 ticks) |
| amplitude calibration | 2 | binary search of amp for the lowest code with amp_hi high, 5 steps of 30 ticks | 4.0 us |
| band search | 3 | binary search of band over 5 windows of 256 reference cycles, then the nearer of the two bands around the target over 512 reference cycles each | 16.4 us |
| amplitude trim | 4 | at the new band, amp moves by one code toward the threshold, twice at most; after a failed calibration the whole calibration runs again instead | 1.6 us (4.0 us) |
| locking | 5 | hold low, pump's switches on, modulus from the MASH, lock detector on | up to 16 us |
| locked | 6 | lock high | |
| stopped | 7 | search_fail or amp_fail, the loop stays released with lock held low | until start |
| rerun wait | 8 | after a time-out or a loss of lock: hold high, switches idle, then the band search (in band-hold and after a failed calibration, the amplitude calibration first) | 3.01 us (113 ticks) |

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

The window monitor vtmon raises vtune_low while vtune is under 0.35 V and vtune_high while it is
over 0.85 V. The logic brings both through a two-flop synchroniser into fdiv, and their OR is
the window flag. A late count can't see a small frequency error in time (1 MHz is one fdiv
cycle in 28 us, past the 16 us time-out), while a frequency error that the loop can't correct
drives vtune to a rail and so sets the flag.

The detector counts fdiv cycles over windows of 256 reference cycles. A window is clean when it
holds no late event, 255 to 257 fdiv cycles, and never sees the window flag. Lock is asserted
after two clean windows in a row. One clean window is not enough, because a loop slipping at
10 MHz can show up to 287 reference cycles without a late event once after release
(doc/failures/lock-single-window.md).

Loss of lock is armed only once lock has been asserted. It is raised by any of:

- the window flag set without a break for 150 ticks (4.0 us);
- late read in 8 blocks of 64 fdiv cycles in a row (about 3.4 us);
- a window with fewer than 255 or more than 257 fdiv cycles.

A reference phase step moves vtune by the pump's mean current through the filter's zero
resistor, about 0.2 V for 1 to 2 us, and a lock point near a window end then sets the flag for
that long. Isolated late events and short bursts (4 within 30 ns, say) do not clear lock,
because the same step gives late reads at the fast corner.

The watchdog gates lock. lock falls as soon as the watchdog finds fdiv stopped, though the fdiv
domain's own lock flop can't change then, and stays low until the restart has cleared it.

### Flag time

The flag time was set from the model's 0.2-cycle reference step (the step of `make model`) at
tt, ss and ff, at N = 27.34, 27.9, 28.01 and 28.66, with the lock point moved to each end of the
landing range (half a band step, one count and the measured residue from the band's centre)
by a slow frequency offset. The step delays the reference, so the loop pulls vtune down
and only the low ends set the flag.

The block runs measure the model's tuning curves from 0.15 to 1.05 V, past both ends of the
window, so the loop keeps the varactor's own gain while the step holds vtune under 0.35 V. The
gain falls below the window. Between 0.25 and 0.35 V it is 66 to 81 % of the gain between 0.35
and 0.45 V, and between 0.15 and 0.25 V it is 34 to 52 %. Past 0.15 and 1.05 V the curves are
held flat, which no 0.2-cycle step reaches.

| corner | N | band | lock point (V) | monitored vtune, lowest (V) | flag set (us) | late reads over (us) |
|---|---|---|---|---|---|---|
| tt | 27.34 | 19 | 0.373 | 0.257 | 1.16 | 0.00 |
| tt | 27.90 | 15 | 0.366 | 0.256 | 1.24 | 0.00 |
| tt | 28.01 | 15 | 0.366 | 0.256 | 1.32 | 0.08 |
| tt | 28.66 | 10 | 0.370 | 0.266 | 1.16 | 0.00 |
| ss | 27.34 | 12 | 0.402 | 0.298 | 0.68 | 0.00 |
| ss | 27.90 | 8 | 0.402 | 0.302 | 0.68 | 0.00 |
| ss | 28.01 | 7 | 0.402 | 0.303 | 0.68 | 0.00 |
| ss | 28.66 | 4 | 0.401 | 0.306 | 0.64 | 0.00 |
| ff | 27.34 | 29 | 0.379 | 0.249 | 1.20 | 0.44 |
| ff | 27.90 | 24 | 0.369 | 0.245 | 1.40 | 0.24 |
| ff | 28.01 | 23 | 0.368 | 0.246 | 1.36 | 0.28 |
| ff | 28.66 | 18 | 0.374 | 0.256 | 1.20 | 0.16 |

The rows come from `logic_bench --case step_0.2_CORNER_N_low` (the logic bench by hand at
commit a33d1ad) with the parameter files in model/params, whose landing ends take the residue
measured at each corner (osc_residue) and whose window flags take vtmon's thresholds,
hysteresis and response from the block runs. The high ends never set the flag (monitored vtune
0.819 V at its highest).

The longest flag is 1.40 us (ff, N = 27.9), and late is read over 0.44 us at most (ff,
N = 27.34). The flag time of 4.0 us leaves 2.6 us of margin, and the 8 late blocks (3.4 us)
leave 3.0 us. Every step case keeps lock, and the largest reference step that keeps lock at
every corner, N and landing end is 0.95 cycles, the largest tried. The 0.2-cycle step at the
lock point that the search finds (`make model`) keeps lock at every N and corner above. Before
the oscillator's temperature slice, the lower landing end of band 24 at ff lay inside vtmon's
hysteresis (0.346 and 0.347 V), and the two steps from there lost lock
(doc/failures/model-landing-ff-window.md).

Before the curves reached past the window they were held flat below 0.35 V, and a loop pushed
there returned only at the slope that the lock point left inside the window. The flag then
stayed set for up to 36.2 us at ff (doc/failures/logic-flag-time-flat-curves.md).

A frequency error of 1 MHz that the loop can't correct (the oscillator held 1 MHz off its
target in lock) drops lock 7.0 to 7.7 us after it appears at tt, 7.6 to 7.7 us at ss and 6.4
to 6.8 us at ff. vtune takes about 3 us to leave the window, and the flag time adds 4 us.

## Recovery and failures

| event | what the logic does | status |
|---|---|---|
| no lock 16 us after release | hold high for the bias time (3.01 us), band search, trim, release; in band-hold the amplitude calibration comes first | reruns + 1; codes_stale in band-hold |
| loss of lock | as above | as above |
| target past the centre of band 0 or 31 | lands at that band and releases the loop with the normal time-out | none while it locks |
| no lock 16 us after release at such an end band | stop (state 7) with the loop released at that band, lock held low | search_fail |
| amp_hi low at every code of the calibration | amp 31, band search, the calibration again at the new band, release with the normal time-out | none while it locks |
| no lock 16 us after release with the last calibration failed | stop (state 7) with the loop released, lock held low | amp_fail |
| no fdiv edge in 64 reference cycles | lock low and amp 16 on the pins at once; when fdiv returns, band 16, bias wait, amplitude calibration, band search, trim and release; with search_fail or amp_fail set, the stop again after the release | fdiv_lost; fail flags kept; codes_stale in band-hold |
| start command | new setting, flags and count cleared, whole sequence | all cleared |

A target lies past an end band's centre when band 31 still counts above it, or when band 0
counts at or below it. The search then ends at that band, and the loop locks if the band
reaches the target. search_fail is set only when the lock time-out fires.

A calibration fails when amp_hi stays low up to code 31. The sequencer notes the failure, leaves
amp at 31 and searches the band all the same. At the new band it runs the whole calibration
again in place of the trim, because the swing depends on the band. If that calibration passes,
the sequence goes on as usual. If it fails too, the loop is released at code 31 with the normal
time-out. A loop that locks there reports nothing, and a later loss of lock reruns the
calibration before the band search. amp_fail is set only if the time-out fires.

Each flag is raised only as the sequencer stops, so status never shows lock with either of
them. After search_fail or amp_fail only a start command or a reset starts the
sequence again. A watchdog restart keeps both flags, runs the sequence to the release and stops
there again.

The watchdog runs on ref_clk, because the fdiv domain cannot act while fdiv is stopped. It
forces amp to the middle code 16 on the pins and holds it until the fdiv domain has acknowledged
the restart. Code 31 is avoided here, because at 2.625 V it drives the oscillator's Vcb to
3.0 V (the design review's R30). The restart's aborts leave band 16 and amp 16 in place before
the bias wait. If fdiv stopped during the amplitude calibration or trim, that code and every
lower one are then taken as too low, so the calibration does not stop the oscillator twice with
the same code. This floor is cleared by the start command and by reset.

A rerun holds vtune at the hold level for the bias time before the band search counts, because
C1 needs up to 2 us to reach it. The reruns field counts every rerun after a time-out or a loss
since the last start command, so a loop that reruns without end shows 7.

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
| sclk | ref_clk | start (to clear fdiv_lost) | toggle through a two-flop synchroniser |
| ref_clk | pins, sclk | starved (gates lock and sets amp), fdiv_lost | direct to the pins, two-flop synchroniser on sclk |
| csb | sclk | end of frame | toggle on the rise of csb, read at the next rising sclk |
| pins | fdiv | late, amp_hi, vtune_low, vtune_high | two-flop synchroniser |

The tick toggles on the falling edge of ref_clk. In lock the fdiv edges sit on the rising
reference edges, so the toggle then changes half a reference period away from the edge that
samples it and the lock count does not dither. A multi-bit status value read over SPI can mix
two values if it changes during the frame, which happens only while the sequencer is
searching.

## Tests

You run the RTL tests with `bash tests/rtl/run.sh` (or `make test-rtl`). The script lints the
MASH and the whole logic with Verilator, runs the MASH testbench, and runs two logic testbenches
in Icarus Verilog. It ends with a line such as `165 passed, 0 failed`.

| testbench | what it checks |
|---|---|
| tests/rtl/logic_reset_tb.sv | no unknown or floating output on either edge of fdiv, ref_clk and sclk from the fall of por_n on, through por_n, rst_n and every SPI frame, with the analog inputs unknown during reset; every register written with a value other than its reset value (band-hold first) and read back at once; 40 us after rst_n in band-hold, integer and fractional mode; a power-on with csb low whose first frame must be taken; bias_en and cp_en low in reset, and cp_en never high without bias_en |
| tests/rtl/logic_sequence_tb.sv | the sequence against a behavioural stand-in of the oscillator, counter, PFD and vtmon: lock from reset at N = 27.4, 27.9, 28.6 and integer 28, status over SPI, a start command from 4.1 to 4.3 GHz, release at 6.5 ns of phase, isolated late events and a burst that keep lock, late in every block that drops it, band-hold with good and stale codes, targets 10 and 30 MHz past band 31's centre, search_fail and a watchdog restart in its stop, amp_fail at the time-out with amp_hi never high and an oscillator that can't lock, and a watchdog restart in that stop, a failed calibration whose loop locks at amp 31, a loss of lock after it that calibrates again, a first calibration that fails and a second at the found band that passes, a trial amp code that stops the oscillator, the watchdog (amp 16, fdiv_lost, band 16 before each restart's calibration), and an oscillator held 10 MHz off that must never lock, with the rerun count up to 7; over all of these, every rerun waits the bias time before it counts, lock is never high with search_fail or amp_fail, every rise of cp_en comes with bias_en high for at least the band search's time (the bias wait in band-hold), and bias_en never falls outside a reset |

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
signoff gives it, and takes about 2 minutes, of which the model cases take about 65 seconds.

The cases read model/params/tt.params, ss.params and ff.params, which `make model-params`
writes from the block runs at each corner. A missing file counts as a failure. In the model,
vtmon is vtune through a first-order response of 0.2 us, compared with 0.35 and 0.85 V. These
are the cell's design values, which the model keeps until it reads them from the cell's bench.

| case | pass condition |
|---|---|
| lock_fractional_27.4, 27.9, 28.6 | lock within 40 us of rst_n with no rerun, still locked 10 us later |
| lock_band_hold_27.4, 27.9, 28.6 | the same with the codes of a fractional run, released within 3.5 us (the 3.01 us bias wait and the latch) and codes_stale low |
| lock_integer_26.0, 28.0 | the same in integer mode, which reaches only N = 26 and 28 because it ignores FRAC |
| search_fail | oscillator 600 MHz high: search_fail, band 31 or 0, loop released, state 7, no lock and no rerun in 60 us |
| watchdog | fdiv stopped 1.5 us in lock: amp 16 while stopped, lock again within 45 us |
| start_4.1_to_4.3 | lock at N = 27.4, then a start command with N = 28.6: lock within 40 us, a new band, fvco within 1 MHz of 4.29 GHz |
| cold_codes_hot and hot_codes_cold, ss and ff | codes found at -40 °C (125 °C) and used in band-hold at 125 °C (-40 °C): lock within 40 us, codes_stale low |
| stale_codes | band-hold with the codes for 4.1 GHz and N = 28.6: codes_stale, a rerun, a new band, lock within 80 us |
| release_phase_0.25 to 0.95 | the reference moved by that share of a cycle at release: lock within 40 us with no rerun |
| landing_sweep | every target from 4.1 to 4.3 GHz in 2 MHz steps: lock within 40 us with no rerun, with the span of vtune at lock printed |
| rail_10mhz_high and low | oscillator held 10 MHz from the target whenever the loop is released: never lock in 80 us |
| pump_enables_fractional | from rst_n at N = 27.9: bias_en at least 16 us ahead of the release, cp_en never high without it, bias_en still high in lock |
| pump_enables_band_hold | the same in band-hold with the codes of a fractional run, with bias_en at least 3 us ahead, longer than the UP gate takes to settle at the slow process and -40 °C |
| late_isolated | 3 late events 2 us apart in lock: lock held, no rerun |
| late_burst | 4 late events 30 ns apart in lock: lock held, no rerun within 5 us |
| late_persistent | a late event every 0.2 us in lock: lock lost within 9 blocks of 64 fdiv cycles and 0.2 us, one rerun |
| step_0.2_CORNER_N_END (tt, ss, ff; N = 27.34, 27.9, 28.01, 28.66; low and high) | lock point moved to that end of the landing range, then a 0.2-cycle reference step: lock held and no rerun for 60 us, the band untouched, the flag clear at the end |
| step_flag_time | the same 24 steps: every one keeps lock, and the longest flag and late stretches are under the detector's 4.0 and 3.4 us |
| step_largest | the largest step in 0.05-cycle steps that keeps lock at all 24 points; at least 0.2 cycles |
| held_off_1mhz, tt; held_off_1, 2, 3, 5mhz, ss and ff; both signs | oscillator held that far off its target from lock on and at every later release: lock falls, and lock is never high with the model's window flag set for longer than the flag time and 0.15 us |
| fdiv_stop_3us, ss and ff | fdiv stopped 3 us in lock: lock low, amp 16 and fdiv_lost high from 0.58 us after the stop, status 0x10 over SPI while stopped, band 16 during the restart's calibration, lock again within 45 us with fdiv_lost kept, fdiv_lost cleared by a start command |
| fdiv_dead, ss and ff | fdiv stopped for good: lock low, amp 16 and fdiv_lost over 50 us, status 0x10, and fdiv_lost kept through a start command while fdiv stays stopped |
| fdiv_stop_after_search_fail, ss and ff | oscillator 600 MHz high until search_fail, then fdiv stopped 3 us: search_fail never falls, the restart shows band 16, and the sequence ends in state 7 released at band 31 or 0 with fdiv_lost and no lock |
| amp_fail, tt, ss and ff | amp_hi low at every code and the oscillator held 10 MHz off whenever the loop is released: amp_fail rises once, at the 16 us time-out after the release (0.1 us early to 0.2 us late), with amp 31, the loop released, state 7, no lock and no rerun |
| amp_fail_lock, tt, ss and ff | amp_hi low at every code with a sound oscillator: lock within 40 us at amp 31 with no rerun, state 6, and amp_fail never high in 60 us |
| fdiv_stop_after_amp_fail, ss and ff | as amp_fail, then fdiv stopped 3 us: amp_fail never falls, the restart shows band 16, and the sequence ends in state 7 released at amp 31 with fdiv_lost and no lock |
| past_centre_1, 5, 26mhz_band0 and band31, tt, ss and ff | target that far past the end band's centre: lock within 40 us with no rerun at that band, no search_fail |
| past_reach_band0 and band31, tt, ss and ff | target 1 MHz past the end band's reach (its frequency at 0.85 or 0.35 V): search_fail no sooner than the 16 us time-out after the release, state 7, released at that band, no lock, no rerun |
| rerun_wait_after_loss and after_timeout | oscillator held 5 MHz off until a loss (or a time-out): the first count of the rerun at least the bias time after hold rose, reruns 1 on the pins and in status, lock at the end |
| rerun_count | oscillator held 10 MHz off at every release for 320 us: 8 reruns or more, the count reaches 7 and never falls, status reads 7 in bits 7:5 |

Every case and the tests above ran on the committed parameter files, which were written from
the schematic block runs. The bench reports failures = 3, all of them in the model cases:

| case | reason |
|---|---|
| past_centre_26mhz_band31, tt, ss and ff | band 31 reaches only 18.7, 19.0 and 19.2 MHz below its centre inside the window, so the target is past its reach; the loop settles on it with vtune at 0.18 to 0.20 V, the window flag holds lock off, the time-out fires and search_fail is set as for the past_reach cases |

At tt the loop was released 25.1 us after rst_n and locked 30.2 us after it in fractional mode
and in integer mode at N = 28, and 8.2 us after it in band-hold mode. Over the landing sweep
vtune sat between 0.487 and 0.719 V at lock. A rerun's first count came 3.08 us after hold rose.
After failed calibrations the loop was released 27.5 us after rst_n and locked 32.6 us after
it at tt, ss and ff, and with the oscillator held off amp_fail rose 16.00 us after the release.
A 1 MHz error drops lock as given under Flag time, and with the oscillator held off at every
release lock was high for 6.8 to 18.9 us of 100 us at 1 MHz and 3.8 to 15.2 us at 2 to 5 MHz,
in stretches of 15.2 us at most. These figures come from the model. Lock here means the
logic's lock output, not the settled phase error of the specification's lock-time row, which
the model bench measures.

The planted fault tests/faults/band_search_reversed.patch reverses the band search's coarse
comparison. With the same parameters the bench then reports failures = 105, because the search
ends at the wrong band and no lock case locks.

## Open points

- The model takes vtmon's thresholds and response from the cell's design values (0.35 V,
  0.85 V, 0.2 us) until it reads them from the cell's bench.
- The model's amp_hi depends on the amp code alone, so the logic bench can't show a
  calibration that fails at band 16 and passes at the band that the search finds. The sequence
  testbench covers that case with its stand-in.
