# Hold buffer ringing after a long pulse

With its tail raised to 40 uA and its Miller capacitor cut to 0.2 pF, the hold buffer kept a
100 uA output sink, and its loop had too little phase margin with the 6 pF on vhold. After a
1.2 ns pulse at ff, vhold rang about vcp with a period of about 16 ns and still swung by 8 mV
27 ns later. Each overlap during the ringing moved charge between vcp and vhold through the
pump node, for longer than the bench's four settle cycles.

The sink is now 150 uA, which raises the output stage's transconductance and halves the swing
of the ringing. 200 uA damped it further but left vhold 4.7 mV below vcp at vcp 0.35 V (ss).
