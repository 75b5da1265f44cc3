# Loop bench

The loop bench judges the closed loop at one corner by the settling run, the ten-cycle run on
transistors and the model's comparison with that run. The project's README describes each run.
You run it with `CORNER=tt bash benches/loop/run.sh`, or through signoff with
`signoff sim signoff/nahir.toml loop --corner tt`.

## Run time

The bench runs the oscillator fit first, then the settling run beside the ten-cycle run with
the oscillator's start run, and last the model's comparison. It holds up to three ngspice
processes at once, one thread each. Each run's processor time is kept in RUN.cpu in the run
folder, the log lists them at the end, and the bench prints its total as processor_minutes.
In CI's run of 5db0435 the bench took 46.7, 42.3 and 49.6 processor-minutes at tt, ss and ff.

| run | processes | processor-minutes at tt, CI's run of 5db0435 |
|---|---|---|
| oscillator fit, one band (the osc bench with --band) | 2 | 2.1 |
| operating points of the oscillator side and the pump side | 1 | 0.1 |
| settling probe, 200 ns with the pump's switches idle | 1 | 1.4 |
| settling run, 3 us | 1 | 21.1 |
| ten-cycle run on transistors, 100 ns | 1 | 20.3 |
| oscillator start run, 100 ns | 1 | 1.6 |

A run's processor time grows with the machine's load, by up to about 1.7 times with every
core busy. The ten-cycle run at tt took 14.8 processor-minutes by hand with a few other runs
beside it and 25.6 in CI's earlier run of e78b39b.

The settling probe and the settling run follow each other, so they and the ten-cycle run set
the bench's wall time. The settling deck keeps the truncation-error control that ngspice sets
when XSPICE devices are present (trtol 1). The same deck at tt with xtrtol = 7 took 16.6
processor-minutes instead of 30.8 (both under load), with 42,992 time points instead of 89,283,
but settled_error_ps moved from 2.94 to 7.35 ps, so the tolerance stays. Most time points fall
in the 3 ns after each reference edge, where the PFD, pump and filter switch, so a settling deck
whose solver sees events at fdiv's rate only costs the same (the third attempt record for
ci-minutes). Every band that the fit tries costs one fit, so the bench starts tt, ss and ff at
the band that lands there (presets.sh). A band that is wrong for the present cells costs one
more fit, and the search still moves to the right band.

The comparison takes the model's parameter file at the corner from the model bench's block
runs. Under signoff the model bench and the loop bench share one set of block runs a corner in
a sign-off run (benches/lib/share.sh): the model bench, which signoff starts first, makes them,
and the loop bench reads them once its ten-cycle run is done, so it spends no processor time
on them. Run by hand, the bench makes them itself after the ten-cycle run (about 12
processor-minutes at tt). It checks that the run's band has a whole curve in the file.
