# Hold buffer still ringing at the next zero row

With the 6 pF decap straight on vhold, vhold still swung about vcp after every fine row of the
pump bench, with a period of about 14 ns. At ff and vcp 0.6 V it went from 5.9 mV above vcp
after the -50 ps row to 1.8 mV below it at the second zero row, 6.7 ns later. When the
loop-filter switch closes, the pump node comes back from vhold to vcp and trades about 0.1 fC
per mV of that difference, so the second zero row passed -0.58 fC against -0.34 fC for the first
zero row, where vhold was 0.9 mV above vcp. The spread between the rows, not the switch's own
charge, is what put lfs_blocked over 0.5 fC at ff.

A resistor of 2, 6 or 12 kOhm in series with the Miller capacitor left the ringing about as it
was (-0.56, -0.52 and -0.49 fC at the second zero row). A 0.4 pF Miller capacitor damped it but
slowed the recovery (-0.45 fC). About 0.5 kOhm of rppd in series with the decap damps it, and
vhold then comes back to within 0.2 mV of vcp with no undershoot (-0.25 fC). At ss and vcp 0.85
V, though, the same resistor let 0.56 fC through the switch in the second zero row, against 0.44
fC in the bench's run of the cell without it, so it is not in the cell.

The resistor also carries the current that the idle source dumps into vhold during a
single-sided pulse, so vhold steps about 20 mV away from vcp as a 1.2 ns pulse starts (the slow
process, 1.14 V and -40 C, vcp 0.6 V). There the slopes of the two lines fell from -0.5 and 0.0
% to -1.5 and -1.1 % with the resistor alone. The cause of that loss has not been separated from
the waveforms yet.
