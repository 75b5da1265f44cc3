# Loop bench

The loop bench judges the closed loop at one corner by the settling run, the ten-cycle run on
transistors and the model's comparison with that run. The project's README describes each run.
You run it with `CORNER=tt bash benches/loop/run.sh`, or through signoff with
`signoff sim signoff/nahir.toml loop --corner tt`.

## Run time

The bench runs the oscillator fit first, then the settling run, the ten-cycle run with the
oscillator's start run beside it, and the model's block runs, all side by side. It holds up to
five ngspice processes at once, one thread each. Each run's processor time is kept in
RUN.cpu in the run folder, the log lists them at the end, and the bench prints its total as
processor_minutes. A run at tt through signoff, with the machine's other load near 7, took
39.3 minutes and 84.3 processor-minutes.

| run | processes | processor-minutes at tt |
|---|---|---|
| oscillator fit, one band (the osc bench with --band) | 2 | 2.7 |
| operating points of the oscillator side and the pump side | 1 | 0.1 |
| settling probe, 200 ns with the pump's switches idle | 1 | 1.7 |
| settling run, 3 us | 1 | 30.8 |
| ten-cycle run on transistors, 100 ns | 1 | 26.0 |
| oscillator start run, 100 ns | 1 | 1.9 |
| the model's block runs for the comparison | 2 to 3 | 18.3 (17.9 without the amp search and drift runs) |

The settling probe and the settling run follow each other, so they set the bench's wall time
(about 33 minutes at tt after the fit). The settling deck keeps the truncation-error control
that ngspice sets when XSPICE devices are present (trtol 1). The same deck at tt with
xtrtol = 7 took 16.6 processor-minutes instead of 30.8, with 42,992 time points instead of
89,283, but settled_error_ps moved from 2.94 to 7.35 ps, so the tolerance stays. Every band that the fit tries costs one fit, so the
bench starts tt, ss and ff at the band that lands there (presets.sh). A band that is wrong for
the present cells costs one more fit, and the search still moves to the right band.

The comparison reads the tuning curve of the run's band, the pump's currents and charge table,
the filter, the PFD's reset overlap and late threshold and the MMD's latency. The bench gives
the model's block runs its band and the amp code that the oscillator bench calibrated there,
so they make neither the amp search nor the drift runs. Their parameter file then differs only
by the missing osc_tempco, and the comparison at tt gives the same agreement_pct (14.84). Run
by hand at tt they took 17.9 processor-minutes (9.6 minutes).

| block run | processor-minutes at tt | read by the comparison |
|---|---|---|
| band survey, 32 points | 6.6 | one band's point at 0.6 V |
| PFD bench | 4.4 | reset overlap and late threshold at the corner |
| pump charge | 2.3 | yes |
| MMD | 1.9 | yes |
| kicks | 1.0 | no |
| curve of the run's band | 0.9 | yes |
| pump currents, noise, filter, coil, start-up | 0.7 | currents, trims and filter |

The model's parameter reader needs every band's row at 0.6 V, amp_hi, osc_start, the pump's
noise and the oscillator's phase noise, so the survey, the kicks and the noise runs stay,
although the comparison reads none of them.
