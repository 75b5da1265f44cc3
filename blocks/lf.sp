* Third-order loop filter with band-search hold

.subckt lf vdd gnd vcp vtune hold

* filter
xr_zero vcp c1top gnd rppd w=1u l=72.7u ; 18.5 kOhm, sets the bandwidth at tt near 1 MHz with trim 4 and the measured Kvco
xc1 c1top gnd cap_cmim w=57.7u l=57.7u m=20 ; 100 pF in twenty 5 pF tiles
xc2 vcp gnd cap_cmim w=40.8u l=40.8u ; 2.5 pF, C1/40
xr_pole vcp vtune gnd rppd w=1u l=60u ; 15.5 kOhm, pole at 5.1 MHz with C3 and the 1 pF varactor load
xc3 vtune gnd cap_cmim w=25.8u l=25.8u ; 1 pF

* hold control
xhold_inv_n hold_b hold gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xhold_inv_p hold_b hold vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* divider, powered only while hold is high
xdiv_top div_top hold_b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xr_top div_top div_mid gnd rppd w=1u l=14.9u ; 3.9 kOhm, shorter than the bottom to offset the switch resistances
xr_bottom div_mid div_bottom gnd rppd w=1u l=15.3u ; 4 kOhm
xdiv_bottom div_bottom hold gnd gnd sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* hold switches
xhc1_n c1top hold div_mid gnd sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u  ; drives C1 directly, 2 kOhm with the divider settles it within 2 us
xhc1_p c1top hold_b div_mid vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xhtune_n vtune hold div_mid gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; holds vtune against the pump while hold is high
xhtune_p vtune hold_b div_mid vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire loads
xw_vcp vcp gnd cparasitic c=10f ; estimated wire load
xw_vtune vtune gnd cparasitic c=10f ; estimated wire load

.ends lf
