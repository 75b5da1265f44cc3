NAHIR design review
===================

The plan was reviewed before any circuit was designed, from the specification and the plan
alone. Each finding below is a failing case that was worked through with the plan's own
numbers. The fix went into the plan, and the last column names the test or run that covers it
today, or says that the part is not built yet. No limit was eased.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The band search counted fdiv over 2^8 reference cycles, so one count was 16.4 MHz at
       the oscillator. At N = 28.0 the search keeps the wrong band, vtune rails, and a
       count-based lock detect still reports lock.
     - high
     - fcnt counts fvco/8 with the MMD fixed at 16 (4.7 MHz a count), the search ends with the
       nearer of the last two bands, and lock detect is phase-based (the late flag) plus a
       count.
     - fcnt is built and counted in the MMD bench (fcnt_error_counts). The band search and the
       landing sweep are not built yet.
   * - R2
     - Kvco of 60 to 100 MHz/V with f² over the range spans 1.95:1 of loop gain against the
       1.7:1 that the bandwidth rows allow.
     - high
     - Kvco flat within ±10 % over 0.4 to 0.8 V from three varactor sections at stepped
       biases, and a pump trim that cancels f².
     - The oscillator bench prints kvco_mhz_per_v and kvco_flatness_pct. The model's fine N
       sweep is not built yet.
   * - R3
     - In fractional mode single-sided pulses pass the LFS, so UP/DN mismatch folds MASH noise
       into the loop band (0.9 ps at 5 %, 1.7 ps at 10 %).
     - high
     - Replica-biased pump holding UP/DN within 3 % over the window at every corner, and a
       model fed Iup(vtune) and Idn(vtune) separately.
     - The pump bench prints pump_mismatch_pct at vtune 0.35, 0.6 and 0.85 V. The model's
       jitter with measured currents is not built yet.
   * - R4
     - At vdd = 1.14 V and vtune = 0.95 V the pump current collapses, and an LFS driven by
       UP·DN opens after the second current starts and closes while currents still flow.
     - high
     - Window 0.35 to 0.85 V, pump drives delayed by about 0.3 ns, LFS timed from the delayed
       drives (see C1 below).
     - Pump bench at vtune 0.35, 0.6 and 0.85 V. The fault that drives the LFS from the
       undelayed overlap is not built yet.
   * - R5
     - Under the over-30-minute fallback the agreement would come from a behavioural run that
       shares the model's fits, so a 25 % Kvco fit error would pass.
     - high
     - An agreement run of 40 reference cycles on transistors after a 100 ps reference step,
       compared with the model.
     - Not built yet (the model does not exist). The recorded full transistor run is in runs/.
   * - R6
     - The bandwidth rows sampled N at three points, missing a lock point at the edge of the
       window between samples.
     - medium
     - The model bench sweeps N in steps of 0.04 and forces both landing extremes.
     - Not built yet.
   * - R7
     - A phase error under 10 ps can't be read from the PFD in fractional mode, where the MASH
       moves fdiv by ±0.95 ns in a locked loop.
     - medium
     - The settled error is the PFD time error less T_in times the MASH's accumulated
       modulus error, averaged over 8 reference cycles, taken against its final mean.
     - nahir_meas phase and its ctest cases on a synthetic fractional sequence; the loop
       bench's settled_error_ps.
   * - R8
     - With modulus 10 an fdiv cycle lasts 4.76 ns, not 6.67 ns, so logic timed at 150 MHz
       can miss, and the modulus path into the MMD's reload is untimed.
     - medium
     - Logic timed at 4.3 ns, modulus from a register, clocks declared asynchronous, reload
       margin checked with moduli 10 and 18 alternating.
     - MMD bench (mmd_reload_margin_ps). The MASH's register output is in rtl/mash.sv. The
       flow script is not built yet.

Second review of the plan
-------------------------

A second reading of the plan and the specification found the cases below. Each was checked
against the first circuits with the shortest bench that shows it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix or status
     - covered by
   * - S1
     - The LFS opened on the undelayed overlap (UP·DN) while the currents start 0.3 ns later.
       With UP leading DN by 100 ps the LFS is open before UP's current starts, so the filter
       gets nothing, and any error below the drive delay is never corrected.
     - high
     - Fixed. The LFS opens from the delayed drives, about 0.25 ns after the later current is
       on, and closes about 0.25 ns after both stop.
     - Pump bench, pump_linear_ok over ±50 ps (met at tt; the slope is 15 % short at ss and
       ff and 37 % short at ss with -40 °C, listed in signoff/pending).
   * - S2
     - With modulus 14 followed by 16, cell 4 of the extended-range MMD re-enters the chain
       in an arbitrary state and fdiv comes about 8 input cycles early.
     - high
     - Fixed. Cell 4 is held while bypassed in the state just after its own reload, and the
       hold is released by the reload edge that starts the first cycle at 16 or more.
     - MMD bench, mmd_count_errors over a sequence that crosses 15/16 in both directions; the
       loop bench's count_errors.
   * - S3
     - A band chosen at one temperature extreme loses lock at the other, because the coil's
       loss moves the frequency by about 24 MHz over -40 to 125 °C against 8 MHz of margin.
     - high
     - Still open. The coil's series resistance now carries aluminium's temperature
       coefficient, so the drift is simulated, but no varactor section cancels it.
     - Listed in signoff/pending (temperature-drift).
   * - S4
     - fcnt counts fvco/8 only at modulus 16, so a lock detect that compares its count after
       release reads 768 against 896 and never declares lock.
     - medium
     - Not built yet. The rule (count fdiv cycles against 256 reference cycles after release)
       is in the lock-detect row of signoff/pending.
     - Not built yet.
   * - S5
     - A write of a new frequency after lock has no start command and no action on loss of
       lock, so a move from 4.2 to 4.3 GHz rails vtune and never relocks.
     - medium
     - Not built yet. The start command and the action on loss of lock in each mode are in the
       sequencer row of signoff/pending.
     - Not built yet.
   * - S6
     - The sticky late flag had no clear input, so lock could never be declared once the band
       search had set it.
     - high
     - Fixed. The PFD has late_clear, which clears the flag on its rising edge, and set wins
       over a coinciding clear.
     - PFD bench, late_set_ok, late_clear_ok and late_reset_ok (set, clear, set again, and a
       clear inside a long pulse), at every corner.

Review of the changed plan
--------------------------

The plan with the changes above (LFS timing, late_clear, the MMD's hold and bit retiming, the
coil's temperature coefficient, the lock-detect and sequencer rules, the loop bench's fallback)
was reviewed again from the specification and the changed plan alone.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix or status
     - covered by
   * - C1
     - If m0 reaches cell 1 directly while m3 and m4 are registered on reload, a value written
       at fdiv edge k acts partly in cycle k and partly in cycle k+1. Writing 15, 16, 15, 16
       would deliver 14, 17, 14, 17, and the MASH's error then reaches the output as about
       31 ps rms.
     - high
     - Already handled in the built MMD. Every bit is read from a retimed copy (m0 to m2
       through latches that hold while an internal reload net is high, m3 and m4 registered
       on it), so the modulus written after fdiv edge k sets the cycle from edge k+1 to k+2.
     - MMD bench: mmd_count_errors = 0 with moduli 10/18 alternating, the 15/16 crossings and a
       MASH-like sequence, at tt, ss, ff, ss with -40 °C and ff at 125 °C and low supply; the
       loop bench's count_errors = 0 at tt on transistors.
   * - C2
     - The fallback's transistor runs cost about 55 ms a step: 30 ns of probe and 125 ns of
       ten-cycle run take about 30 minutes a corner, and a separate 40-cycle agreement run
       would add about 54 minutes.
     - high
     - The corners run side by side, and the settling run beside the transistor runs. The
       agreement run is not built yet and will reuse the ten-cycle run's phase step where it
       can.
     - The loop bench's run times, recorded in runs/.
   * - C3
     - The static phase error at ss with -40 °C is 36.6 ps on the schematic, over 30 ps, and
       the LFS's 0.25 ns opening delay lets 3 % of mismatch through for that time.
     - high
     - Still open, listed in signoff/pending with the drawn pump.
     - Pump bench at ss_cold (static_phase_error_ps).
   * - C4
     - A late flag read by a two-flop synchroniser and cleared on the first read can be read
       three times, so two isolated events count 6 and raise a false loss of lock.
     - medium
     - Not built yet. The lock-detect row of signoff/pending says that the two reads after a
       clear are ignored.
     - Not built yet (logic bench).
   * - C5
     - With the fractional bleed every cycle is UP-first, and at ff the widest UP pulse (2.4 ns)
       passes the 1.84 ns late threshold in 15 to 22 % of cycles.
     - medium
     - The bleed is not built. It needs a higher late threshold at ff or a mask in fractional
       mode before it is.
     - Not built yet.
   * - C6
     - If rppd did not move with the corner, Icp alone moves -13.5 % at ss and +16.2 % at ff,
       and the bandwidth would leave its row at ff.
     - medium
     - Already handled, and held to ±3 % of tt since R28 by a loop in cpbias around a
       replica of the pump's DN path.
     - Pump bench row icp_r, at each corner and at its process with the other end's
       passives; the model's bandwidth rows.
   * - C7
     - At 4.2 GHz the coil is skin-limited, so its loss rises with temperature about half as
       fast as the DC coefficient says, and the hot-corner Q (8.2) is pessimistic.
     - low
     - Accepted as a conservative model for now. The oscillator bench runs at both ends.
     - Oscillator bench at ss and ss_cold.

Review of the first loop
------------------------

The first loop (every block a first-cut transistor circuit, the settling run and the ten-cycle
transistor run at tt, ss and ff) was read as netlists and waveforms, and the changed plan was
reviewed again from the specification alone. Each finding is listed with its case and the run
that covers it. Figures are from the schematics; model figures are named so.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix or status
     - covered by
   * - R9
     - The phase error summed the MASH's accumulated modulus error from the first reference
       edge of the run's window. Over the last microsecond that sum has a mean of -0.157
       cycles (-75 ps), the same at every corner, so a loop that settled where its pump
       balances (5.6 ps at tt) read as 76 ps, moved 123 of 200 ps, and printed the applied
       error.
     - high
     - Fixed. The accumulated error is taken from the modulator's reset about its own
       long-run mean, from a run of the MASH alone with the same seed and setting, and the
       probe applies the closing error in that frame.
     - nahir_meas test phase_sequence_mean (a run 454 ps off the mean, read right) and the
       sequence failure tests; the loop bench's settling run (5.45 ps at tt, attempt 2 of
       lock_tt).
   * - R10
     - A fractional-mode offset current would put the equilibrium 1.2 ns from integer mode and
       make the static error depend on Idn/Iup and on the offset's width.
     - high
     - No offset current is built. The pump bench measures Q(dt) over ±1.2 ns in both orders at
       vcp 0.35, 0.6 and 0.85 V and holds it to the architecture's linearity table, and row
       lfs_linear now needs that table too. Unmet: both slopes are 6.6 % (tt), 6.2 % (ss) and
       8.0 % (ff) short of Icp against 3 %, about equally, so mostly a gain error. Listed, with
       attempt 1 of lfs_linear.
     - Pump bench at tt, ss and ff (doc/pump_charge.png); the model's folded-noise share of the
       jitter estimate.
   * - R11
     - With the late flag masked, a VCO held 10 MHz off at a rail reads 256 or 257 fdiv cycles
       in every window, so lock stays asserted while the loop slips.
     - high
     - The late flag is never masked. Row late_margin holds the late threshold 0.3 ns over the
       widest legitimate pulse (0.95 ns plus the reset overlap). One clean window still let
       the offset oscillator lock once right after release (its pulses stay small for up to
       287 cycles), so lock needs two clean windows in a row (doc/failures/lock-single-window.md).
     - PFD bench, late_margin_ns at each corner (0.399 ns at ff); logic bench cases
       with the oscillator held 10 MHz off on either side, which never lock.
   * - R12
     - Loss of lock armed from release reruns the search in over half of all starts; armed
       after lock alone, a search that can't bracket, or band-hold with stale codes, never
       leaves release.
     - high
     - Loss of lock is armed after the first lock. A lock time-out of 16 us after release
       reruns the search (fractional, integer) or the whole sequence with codes_stale
       (band-hold). After search_fail or amp_fail the sequencer stops with the loop released at
       the end band and retries only on start.
     - Logic bench: release at the worst phase, a search that can't succeed, an amplitude
       calibration that can't succeed, band-hold with codes for 4.1 GHz and N for 4.3 GHz.
   * - R13
     - At the lowest Kvco a band reaches ±24.75 MHz and the landing needs 25.3 MHz, so a band
       found at -40 °C rails vtune at 125 °C.
     - medium
     - A fixed varactor section biased with a temperature slope is added to vco_core, with a
       slice of it that band4 switches in for the upper bands, whose drift rises with
       temperature, and the last two bands are counted over 2^9 reference cycles. The logic bench's cases of codes
       found cold and used hot, and the reverse, run on the project's own test parameters for
       ss and ff, not yet on parameter files from the block runs (listed).
     - Oscillator bench, drift at a fixed band and vtune over -40, 27 and 125 °C at each
       corner's process; logic bench band-hold cases.
   * - R14
     - The hold buffer and replica amplifier were expected to fail below vcp 0.65 V at 1.14 V
       and -40 °C, where the pump bench showed 36.6 ps.
     - medium
     - Row static_phase_error_cold keeps the case at each corner's process. The amplifiers hold
       within 2.5 mV of vcp there at every process, so the premise does not hold. The error
       comes from vcp 0.6 V, where a short single-sided pulse arrives 36 % short while the
       loop-filter switch is weakest, and amplifiers from vcc left it at 37 ps. Unmet at the
       slow process (34.9 ps), listed with attempt 1.
     - Pump bench, cold_static_phase_error_ps at each corner's process.
   * - R15
     - The ten-cycle transistor run cost about 42 minutes a corner, and a separate agreement
       run would pass CI's time limit.
     - high
     - A pair of transistor runs of 15 reference cycles a corner (100 ns each, side by side)
       under KLU gives count, sign, power and the agreement (R20). Their reference is aligned
       to fdiv after the MASH's start-up, and one of them steps by 100 ps
       (doc/failures/ten-run-start-error.md). .ci/run prints each stage's
       minutes. The filter's fault runs in CI, its rerun taking the block runs that lf does
       not enter from the same sign-off run (about 3.8 processor-minutes a corner).
     - CI's printed minutes (60.2 for commit 517e6fa, over the bound, listed);
       runs/loop-full-tt.md for the deck's cost per step.
   * - R16
     - The static phase error over 20 fixed-seed samples reached 35.4 ps on the schematic.
     - medium
     - The lead of UP over DN at the switch gates varies by 8.9 ps (one sigma) over the seeds
       and explains about 80 % of the spread. It comes from the slow first NMOS stage of each
       delay line, which is now twice as wide and twice as long. Over seeds 1 to 20 the
       schematic gives 7.5 to 27.7 ps, one sample over the 24 ps that leaves the layout its
       margin. signoff's own 20 samples give 7.53 to 27.71 ps, so row static_phase_error is met
       but the 24 ps target is not. The source units against their replica are next (2.3 %
       current mismatch).
     - Pump bench at tt with 20 fixed-seed samples (attempt 1 of static_phase_error).
   * - R17
     - The plan's own numbers left +17 % of upward loop gain before 1.3 MHz.
     - medium
     - The loop is designed from the measured Kvco and the pump's measured charge gain with the
       default trim kept at 4 (doc/failures/loop-bandwidth-low.md); R39 gives the filter's
       present values.
     - Model bench, bandwidth and peaking over the fine N sweep at tt, ss and ff.


Review of the separate pump supply
----------------------------------

The pump, its bias and the filter's hold divider moved from vdd to their own 1.2 V pin, vdda,
after the transistor run showed the pump's UP side off for its whole 100 ns
(doc/failures/pump-start-after-enable.md). The changed plan was reviewed from the
specification and the plan alone, with small runs of kit cells. The findings and what answers
each:

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - V1
     - A pump that took both polarities of UP and DN across the supplies would see rising and
       falling crossings move apart with vdd and vdda at opposite ends, 10 to 12 ps of static
       error at ss.
     - high
     - None needed in the design: cpsw takes up and dn only (upb and dnb are unconnected) and
       times both switches through delay lines of the same structure on vdda, so both
       crossings are rising edges. The review's run of that arrangement gave at most 0.3 ps.
     - Not run on the project's cells. The crossing runs with vdd and vdda at opposite ends
       are listed (crossing-runs).
   * - V2
     - The transistor run starts with cp_en and the trim from sources that stand at t = 0,
       while in the chip they come from the logic on vdd. The review also asked whether the
       PFD's power-up pulses reach the filter.
     - high
     - The run drives the IP's ports from the bench, as it does the band and amp codes, so
       the pump starts at its operating point as "started in lock" asks, and the run aligns
       the reference only at fdiv's sixth edge. The review's PFD of kit flip-flops came up with
       UP and DN low at every corner from a 1 ns ramp; the project's PFD was not run that way.
     - Loop bench: count, sign and the agreement from the state at the alignment.
   * - V3
     - With vdda arriving 10 us after reset, the band search counts with vtune unheld and the
       lock lands near 66 us.
     - medium
     - The plan no longer lets the supplies come up in either order: por_n is released once
       vcc, vdd and vdda are all within range, as for vcc before.
     - Integration requirement in the datasheet (not written yet, listed).
   * - V4
     - hold, cp_en and the trim gating switches directly from the other domain would raise the
       hold switch's resistance tenfold at opposite supply ends.
     - medium
     - lf already buffers hold with its own inverter on its supply and holds through
       transmission gates. cpbias's en and trim at opposite supply ends are not run.
     - Crossing runs (listed).
   * - V5
     - vdda needs its own pad, bond wire and clamp, and diodes between vdd and vdda would
       back-power an unpowered vdda.
     - medium
     - An integration note: two diodes in series each way between vdd and vdda, and the pin
       counted. No ESD check is run.
     - Not run (no ESD check in the flow).
   * - V6
     - With vdda up and vdd down, en, hold and the trim float into the vdda cells.
     - low
     - A weak pull-down on en inside cpbias is the fix; not built yet.
     - Not run (listed).
   * - V7
     - The hold level follows the supply (0.57 to 0.63 V), which takes 3.3 MHz of the band
       landing's margin. This was so before the change.
     - low
     - None yet; the landing budget is rechecked with the model's landing cases.
     - Model bench landing cases at the hold voltage of the corner.
   * - V8
     - The pump's cells keep the port name vdd, so a bench that ties by name never splits the
       two supplies.
     - low
     - Ports connect by position in SPICE and the top ties the pump side to vdda; the block
       benches run both at the corner's supply on purpose.
     - blocks/top/nahir.sp.
   * - V9
     - The split keeps switching current out of the pump's supply, not out of its ground,
       which stays shared.
     - low
     - The claim is limited to the supply.
     - Spur bench (not built yet, listed).

Review of the logic, model and corners
--------------------------------------

The landing with the logic, the model and the loop at tt, ss and ff was read as netlists,
waveforms, RTL and model code, and run on cases that its benches did not hold: the model at
N = 27.34, 28.01 and 28.66, the logic around its own stand-in with faults of the oscillator,
the reference and the SPI, and the PFD, pump and div2 benches at slow-cold and at
fast-hot-low-supply with fast passives. The revised plan was then given to a fresh reviewer
with the specification alone (R33 to R37), and one more case came from reading the pump's
netlist against its slopes (R38). The logic's findings (R21 to R23, R30, R33) are answered
by the lock detection and failure paths of the logic and the vtmon cell. Rows marked "later"
are answered by the work on the model's noise and coverage (R20, R24 to R26, R35 to R37), and
are not covered yet.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix or status
     - covered by
   * - R18
     - The logic raised cp_en, which enabled cpbias, as hold fell. The UP gate (6 pF) then
       slewed down from the supply on the replica amplifier's 5 uA tail for about 0.75 us at
       tt and longer at ss, so every reset overlap gave DN only and vcp fell about 55 mV. At ss
       the settling run still moved 13 ps in its last microsecond (lock 13.3 ps).
     - high
     - Fixed. The logic raises bias_en, which enables cpbias, as the bias wait begins, and
       cp_en enables only the pump's switches at release. While cp_en is low cpsw's delay lines
       are held at their first stage, so both currents run into vhold and the replica amplifier
       settles the UP gate. On the present cells it settles within 1 mV in 1.11 to 1.87 us at
       tt, ss and ff and in 2.16 us at the slow process with -40 °C, so the bias wait that
       band-hold gives grew from 2.03 to 3.01 us (about 25 us in a full sequence).
       bias_en rises at the bias wait rather than at the band search, because band-hold skips
       the search.
     - Loop bench settling runs with the product's start (lock 3.21, 2.81 and 3.14 ps at tt, ss
       and ff by hand, attempt 2 of lock); the pump bench's start deck (bias_settle_us,
       start_charge_fc); the reset and sequence tests and the logic bench's pump_enables cases;
       the model's ctest cases on the enables.
   * - R19
     - The loop-filter switch passed 0.31 fC of the overlap's charge at tt against 1.28 fC with
       the switch held closed, but 1.31 against 1.84 fC at ss, 0.91 against 1.35 fC at ff and
       1.41 against 2.04 fC at ss with -40 °C.
     - high
     - The switch's drive is the AND of the delayed drives through a copy of the delay lines'
       slow and middle stages, so it opens one line delay after the later current is on and
       closes one line delay after both stop, at every corner (doc/failures/lfs-switch-
       timing.md). The old window of the measurement cut off the switch's closing
       (doc/failures/lfs-overlap-window.md). Met at tt and ss, missed at ff (0.61 fC), listed.
     - Pump bench row lfs_blocked at tt, ss and ff beside lfs_closed_fc;
       tests/faults/lfs_undelayed.patch raises it to 1.03 fC at tt, but its fault entry waits
       for the row at ff.
   * - R20
     - The agreement and sign runs judged the start, not the step: vtune's integral slope was
       -57, -43 and -29 mV/us at tt, ss and ff against about 11 mV/us for the step, and at ss
       the start's relaxation flipped the sign (lock_sign -1).
     - high
     - Fixed. The loop bench makes two transistor runs from one start, side by side, one with
       the 100 ps step at the first reference edge after the alignment and one without, and
       checks that they reach the alignment alike. The model runs twice from the stepped
       run's state, and nothing from a separate oscillator run is added to it. The sign and
       the agreement come from the two differences over the same window. The sign is 1 at
       tt, ss and ff. The agreement still misses at ss (listed).
     - Loop bench correction_sign and agreement_pct at tt, ss and ff; meas tests
       agreement_pair_known, agreement_pair_bad_second and sign_pair_difference.
   * - R21
     - lock stayed high while fdiv was stopped, an oscillator 1 to 5 MHz off showed lock for
       up to a quarter of the time, and a 0.2-cycle reference step dropped lock at ff.
     - high
     - Fixed in the logic. lock is gated by the watchdog, fdiv_lost (status bit 4) is set in
       the reference domain and cleared by start, lock needs vtmon's window flag clear, and lock
       is lost when the flag stays set for 4.0 us or late persists for about 3.4 us. In the
       model a 1 MHz error drops lock in 6.4 to 7.7 us, and the 0.2-cycle step keeps lock at
       both ends of the landing range at tt, ss and ff.
     - Logic bench cases fdiv_stop_3us, fdiv_dead, held_off and step_0.2 at the ss and ff
       parameter files; the step of make model at tt, ss and ff and N = 27.34, 27.9, 28.01
       and 28.66.
   * - R22
     - A target past an end band's centre set search_fail beside lock, a watchdog restart
       cleared the fail flags, a rerun counted before C1 reached the hold level, and reruns
       left no status.
     - medium
     - Fixed. A target past an end band's centre lands at that band, and search_fail is set
       only when the 16 us time-out fires. The fail flags stay through a watchdog restart,
       which loads band 16 before the amplitude calibration. A rerun waits the 3.01 us bias
       time before the search counts, and reruns are counted in status bits 7 to 5.
     - Logic bench cases past_centre, past_reach, fdiv_stop_after_search_fail, rerun_wait and
       rerun_count; the sequence test's checks that lock and search_fail never stand together
       and that band 16 is loaded before the calibration.
   * - R23
     - The SPI's bit count and miso were unknown until csb first rose, so the first write after
       power-on was lost, and the reset test did not see it.
     - medium
     - Fixed. Every flop of the SPI is reset from por_n alone, and the reset test checks every
       output of the top at every edge of every clock through reset and through SPI frames,
       writing values other than the reset values first.
     - tests/rtl/logic_reset_tb.sv (43 checks), which on the old frame logic read 0x04 for 0x06
       and saw miso unknown.
   * - R24
     - The model added the plan's constant 8 MHz temperature residue where the osc bench
       measures up to 10.2 MHz.
     - high
     - Fixed in the model. The parameter file's osc_residue is the drift of the target band
       at vtune 0.6 V and the searched amp code over -40, 27 and 125 °C, as the osc bench takes
       it, plus the pull of the two amp codes that the amplitude trim may move after the band
       search, from the block runs at the corner. A lock point of the sweep outside vtmon's
       window fails the model bench and names its N and band. R34 stays open for the landing.
     - Model bench at tt, ss and ff (osc_residue_mhz, landing_out_of_reach, sweep.log).
   * - R25
     - The jitter estimate scaled the pump's slow noise by D instead of D², and left out the
       oscillator's base resistance, tail and flicker noise and the PFD, MMD, /2 and output
       buffer.
     - high
     - Fixed. Each pump source has its own share D of the reference period, with D² on its
       slow part and D on its white part. The oscillator's noise has base resistance, tail
       and flicker noise from .noise at twelve bias points of its cycle, weighted by the
       impulse sensitivity function. The PFD, MMD, /2 and output buffer have .noise at their
       switching points, referred to the 2.1 GHz output. The tail DAC's noise now sets the
       oscillator's share, which is over its budget (listed as vco-noise-share), and the PFD's
       flops and the MMD's CML cells are not in the edge runs yet (jitter-edge-sources).
     - Model bench jitter by source at tt, ss and ff (jitter_pump_ps, jitter_osc_ps,
       jitter_pfd_ps, jitter_divider_ps, jitter_div2_ps, jitter_obuf_ps), doc/phase_noise.png.
   * - R26
     - The bandwidth sweep stopped short of N = 28.67, and jitter, spur and lock were judged at
       N = 27.9 only.
     - medium
     - Fixed. The sweep takes every hundredth of N from 27.33 to 28.67 at the default trim,
       with the lock point at the searched band and at both ends of its landing range, and
       every band that it lands on has a measured curve. Jitter, lock time and the fractional
       spur are the worst of N = 27.33, 27.9, 27.998, 28.002 and 28.67.
     - Model bench at tt, ss and ff; the bench log names the N and band of each extreme.
   * - R27
     - The late margin was 0.154 ns at the fast process, 125 °C and 1.14 V with fast passives,
       against 0.3 ns, because the timer was an rppd and cap_cmim RC while the reset overlap
       comes from kit cells.
     - high
     - Fixed. The timer is a shorter RC followed by a copy of the reset path's NAND and delay
       cell, so the threshold follows the overlap, and late sets only while the pulse lasts.
       The margin is at least 0.399 ns at every corner and crossing (threshold 1.94 to 3.40
       ns).
     - PFD bench rows late_margin and late_margin_hot (the latter at 125 °C, 1.14 V and fast
       passives at the process of each corner).
   * - R28
     - Icp at trim 4 was 59.4 uA (ss, -40 °C) to 86.9 uA (ff), so Icp·R moved 0.86 to 1.04 of
       tt against ±3 %, and the pump bench fed cpsw from an ideal source.
     - medium
     - Fixed. The drift came from the mirrors, not the core: cpbias's own NMOS mirror against a
       drain that follows vdd (up to 9 %) and cpsw's three DN units against their diode. cpbias
       now closes a loop around a replica of the DN path at the hold level. Icp·R is within
       0.76 % of tt at the corners and crossings. With Icp·R flat the model's bandwidth at ss
       reaches 1.338 MHz, over the row's 1.3 MHz, which the old bias's low current at ss had
       hidden (listed, attempt 1 of bandwidth_high).
     - Pump bench row icp_r (the corner and the corner's process with the other end's passives,
       against a tt run in the same bench); every pump deck takes its bias from cpbias.
   * - R29
     - At ss with -40 °C the pump delivered 73 to 83 % of Icp for offsets of 10 to 50 ps, and
       the two sides' lines were 26.8 ps apart, a soft dead zone.
     - medium
     - The switch timing of R19 took the lines from 26.8 to 12.2 ps apart at the slow process,
       still over 10 ps at vcp 0.6 V; listed.
     - Pump bench row cold_side_offset, whose cold decks now carry slope rows.
   * - R30
     - The watchdog forced tail code 31, which drives the oscillator's Vcb to 3.0 V and the top
       varactor's gate to 1.7 V at 2.625 V, and nothing checked these against the kit's
       limits.
     - medium
     - The watchdog and an aborted calibration now force code 16. The osc bench does not yet
       print the peaks against the kit's limits.
     - Logic bench cases fdiv_stop_3us, fdiv_dead and watchdog, and the sequence test's
       watchdog case, for the code; the peaks are not covered yet.
   * - R31
     - The hold level was vdd/2, 25 to 36 mV from 0.6 V at the supply ends.
     - low
     - Fixed. cpbias gives lf a hold level (holdref) from its core current into an rppd, and lf
       holds C1 and vtune through a follower while hold is high. The hold error is at most 3.46
       mV at tt, ss, ff and the crossings but ss_fast_passives (listed).
     - Pump bench row hold_level (hold_ok at 5 mV).
   * - R32
     - The pump bench drove cpsw with a fixed 0.6 ns overlap while the PFD gives 0.54 to
       1.08 ns, and the div2 bench drove 0.8 V a side while the oscillator gives about 0.5 V.
     - medium
     - Fixed. Every pump deck is driven by the PFD through kit buffers and biased by cpbias,
       and the div2 bench drives 0.5 V a side.
     - Pump bench; div2 bench at tt, ss, ff and the crossings (runs/crossings.md).
   * - R33
     - A frequency check can't both keep lock through a 0.2-cycle step and see 1 MHz: the step
       moves vtune about 0.2 V for 1 to 2 us, while a count sees 1 MHz only after 28 us.
     - high
     - A window flag from the vtmon cell (0.35 and 0.85 V) drops lock only when set for 4.0 us,
       2.4 us over the longest excursion of a 0.2-cycle step in the model with the tuning
       curves measured from 0.15 to 1.05 V and vtmon's measured window (1.64 us at ff,
       N = 28.66). The model takes vtmon's thresholds, hysteresis and response from the block
       runs. At ff two lower landing ends lie inside the hysteresis and lose lock after the
       step (R34, listed).
     - Logic bench cases step_0.2, step_flag_time and held_off; the vtmon bench for the cell.
   * - R34
     - At ff the landing with the measured residue needed about 22 MHz against a reach of
       20.8 MHz.
     - high
     - Open. A temperature slope of the hold level from the bandgap can't serve tt, ss and ff
       together, because the drift rises 6.1 MHz over the range at ff and falls 2.2 MHz at tt.
       The residue must be cut in vco_core's temperature section. The crossings make it worse
       (9.2 to 22.5 MHz, doc/failures/osc-drift-crossings.md). Two attempts (a steeper tail and
       a larger section) showed that the drift to cancel depends on the band, and the corners
       land on different bands, so a section that acts on every band alike trades ss for ff
       (doc/failures/osc-drift-band-slope.md). A third attempt added a slice of the section
       that band4 switches in (doc/attempts/osc_drift-3.md): at ff the drift fell from 6.68 to
       5.69 MHz with the corner's own amp code and from 10.19 to 7.84 MHz with the code from
       125 °C, while ss with the code from -40 °C still needs 24.2 MHz against 21.6 MHz.
     - The landing table in doc/oscillator.md; osc bench at the crossings (runs/crossings.md);
       listed as temperature-drift.
   * - R35
     - Each pump source also reaches the filter while both currents flow before the switch
       opens and after it closes, about three times the noise power of the single-sided time
       in fractional mode.
     - medium
     - Fixed. Each source's D is its single-sided time plus the both-on time while the switch
       is closed, taken from the pump's charge run at the corner.
     - Model bench jitter_pump_ps; the pump_duty rows of the parameter files.
   * - R36
     - CI's shares summed to 63 minutes against 60, and the second transistor run of R20 adds
       three long runs.
     - medium
     - Every bench prints processor_minutes, and .ci/run prints each stage's processor-minutes
       beside its minutes. The loop bench's comparison and the PFD bench take the model bench's
       block runs of the same sign-off run, which brought CI from 88.3 to 65.2 minutes (588 to
       408 processor-minutes). The model's block runs are kept in groups keyed by the cells
       that each simulates, so the filter's fault reruns only the groups that lf enters. Each
       run of R20's pair lasts 100 ns, ten reference cycles after the alignment, with the step
       at the first edge after it, and the pair starts beside the settling run. The oscillator
       and charge decks solve with KLU. CI's run of d77ed41 took 51.8 minutes and 343
       processor-minutes, over the 240 processor-minutes of the budget (listed, six attempts).
     - CI's printed minutes; the attempt records for ci-minutes.
   * - R37
     - At the linearity rows' limits the MASH's folded noise comes to about 0.7 ps against its
       0.5 ps share.
     - low
     - Fixed. The model prints the folded share on its own from the measured Q(dt).
     - Model bench jitter_mash_folded_ps at tt, ss and ff, against the 0.5 ps share.
   * - R38
     - lfs_linear's slopes fell 3.3 to 4.6 % short of Icp on both sides alike, because the
       pump node's capacitance (about 80 fF) trades C·dv with vcp when the switch closes.
     - medium
     - Open. The retimed switch left the junction area on the pump node about where it was, and
       the slopes fall 3.9, 4.3 and 2.8 % short at tt, ss and ff; lfs_linear stays listed with
       its three attempts.
     - Pump bench slopes at tt, ss and ff (pump_slope_up_pct, pump_slope_dn_pct).
   * - R39
     - The model took a static Kvco at amp code 16 and Q(dt) from alternating offsets, which
       hid up to 1.40 MHz and 1.80 dB.
     - medium
     - 15 pF on each varactor ladder tap; R1 15.9 kOhm, C1 140 pF.
     - Model bench bandwidth and peaking.
   * - R40
     - Curves read before settling, at ff's -40 C alone, hid 0.549 MHz at ff's lower landing end
       once warmed to 125 C.
     - medium
     - Varactor ladder taps 55 mV lower.
     - Model bench bandwidth_low with the far end.
   * - R41
     - Lowering the ladder took ff's model_agreement to 23.8 %: the filter carried the idle
       core's load on vtune, not the oscillating varactors' lagged load.
     - medium
     - Load fitted from the step runs' vtune current.
     - Loop bench agreement_pct.

Review of the PFD-and-pump revision
-----------------------------------

The fixes of R18, R19, R27, R28, R31 and R32 changed the start sequence (bias_en before the
band search) and the ports of cpsw, cpbias, lf and the top. The changed plan was given to a
fresh reviewer with the specification alone, who worked cases through it by hand and with
small runs of kit devices (switches at the plan's widths and minimum length, since the plan
gives no lengths). The findings and what answers each:

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix or status
     - covered by
   * - P1
     - lf's follower is unpowered while hold is low, so the switches to C1 sit between C1 and
       a dead node. At ff and 125 °C 24 um switches at minimum length leak 74 to 91 nA from C1
       with the far node floating, against the 22.5 nA of the static phase error's 2 ps
       leakage share.
     - high
     - Not a fault of the built filter. The pump bench's leakage deck runs lf with hold low at
       125 °C at each corner's process, and the whole filter draws at most 3.0 nA from vcp at
       0.35 and 0.85 V (bias and filter figures by hand at tt, ss, ff and both crossings).
     - Pump bench, lf_leak_125c_na. Not yet a row of its own.
   * - P2
     - If the oscillator's tail or the vtune window comparator took its reference from cpbias,
       which bias_en gates, the oscillator would not start after reset, fdiv would not run, and
       the logic, which fdiv clocks, would never raise bias_en.
     - high
     - Not a fault of the built blocks: vco_tail has its own reference from vcc. The window
       comparator is not built yet, and its reference must not be gated by bias_en.
     - blocks/vco_tail.sp; the comparator's own bench when it is built.
   * - P3
     - The switch now opens one line delay (0.34 to 0.74 ns) after the later current is on,
       while both currents reach vcp. A current mismatch of 1 % passes about 0.56 fC (7 ps at
       75 uA) in that time at ss, so the static phase error's 5 ps mismatch share needs a
       mismatch under 0.7 % there.
     - medium
     - Open. Read in the worst sample (20, 36.94 ps), the charge that the mismatch adds enters
       at the currents' turn-on as a skew of UP against DN, and the both-on time before the
       opening carries the same charge with and without mismatch. Over the 20 samples the PFD's
       own lead (7.2 ps standard deviation) and the delay lines' (5.2 ps) explain 52 to 61 % of
       the spread, the current mismatch none. A switch opened from a short tap cuts the samples
       whose charge enters while both currents settle (four by 6 to 10 ps) but opens before the
       pump node has settled at ss in the cold, where the two sides' lines move 23.7 ps apart,
       so it was not kept. The samples draw mismatch in the netlist's order, so a cell's new
       devices go last, or a change is judged over the samples as a set.
     - Pump bench, static_phase_error over the 20 samples at tt (unmet, three attempts,
       listed); not yet at ss.
   * - P4
     - With the residue of 8 MHz that the plan allows, a band found at -40 °C at ff lands up
       to 21.85 MHz off at 125 °C against a reach of 20.8 MHz.
     - medium
     - Open, the same as R34: the residue must be cut in vco_core's temperature section.
     - Listed as temperature-drift.
   * - P5
     - The transistor run starts in lock, so it needs bias_en and cp_en high and the bias
       settled at its first step, and bias_en is not driven through a kit buffer there.
     - low
     - The run starts both enables high from the pump side's operating point with both high.
       Like cp_en and the trim, bias_en comes from a source in the deck, not a kit buffer.
     - Loop bench transistor run (count, sign, power).
   * - P6
     - Two periods of 4.1 GHz are 0.976 ns, not 0.95 ns, and an RC timer that recovers slowly
       can trip early on pulses 4 ns apart.
     - low
     - The margin at ff is 0.399 ns against 0.95 ns plus the overlap, so 0.373 ns with
       0.976 ns, still over 0.3 ns. The timer is recharged by a PMOS at every pulse's end; the
       closest spacing is not run.
     - PFD bench, late_margin and late_margin_hot.
   * - P7
     - At ss, -40 °C and 1.14 V the switch drops up to 161 mV at 75 uA, so the pump node sits
       at 0.887 V (vcp 0.85 V) and 0.336 V (vcp 0.35 V), outside the window that the sources
       are designed for.
     - low
     - Open. The cold decks measure UP and DN through the switch at vcp 0.35 and 0.85 V at
       1.14 V and -40 °C and hold the static phase error there to 30 ps.
     - Pump bench, cold_static_phase_error_ps and the cold currents.
