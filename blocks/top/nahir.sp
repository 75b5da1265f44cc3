* NAHIR loop

.subckt nahir vcc vdd vdda gnd ref m4 m3 m2 m1 m0 band4 band3 band2 band1 band0 amp4 amp3 amp2 amp1 amp0
+ bias_en cp_en trim2 trim1 trim0 hold late_clear fcnt_gate fcnt_clear outp outn fdiv late amp_hi
+ count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0 vtune_low vtune_high

* oscillator
xtail vcc gnd amp4 amp3 amp2 amp1 amp0 vco_ibias itail vco_tail
xvco vcc gnd vtune band4 band3 band2 band1 band0 itail tankp tankn vco_core
xcoil tankp tankn vcc coil
xampdet vcc vdd gnd tankp tankn amp_hi ampdet

* output divider and buffer
xdiv2 vcc gnd tankp tankn divip divin divqp divqn div2
xobuf vcc gnd divip divin outp outn obuf

* feedback divider and band-search counter
xmmd vcc vdd gnd divqp divqn m4 m3 m2 m1 m0 fdiv f8 mmd
xfcnt vdd gnd f8 fcnt_gate fcnt_clear count10 count9 count8 count7 count6 count5 count4 count3
+ count2 count1 count0 fcnt

* detector, pump and filter
xpfd vdd gnd ref fdiv up upb dn dnb late late_clear pfd
xbias vdda gnd bias_en trim2 trim1 trim0 cp_ibias holdref cpbias
xpump vdda gnd cp_en up upb dn dnb cp_ibias vcp cpsw
xfilter vdda gnd vcp vtune hold holdref lf

* vtune window flags for lock detection
xvtmon vdd gnd vtune holdref vtune_low vtune_high vtmon
.ends nahir
