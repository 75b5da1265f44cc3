* Third-order loop filter with band-search hold

.subckt lf vdd gnd vcp vtune hold holdref

* filter
xr_zero vcp c1top gnd rppd w=1u l=62.5u ; 15.9 kOhm, centres the bandwidth over the corners and N with trim 4 and the calibrated Kvco
xc1 c1top gnd cap_cmim w=57.7u l=57.7u m=28 ; 140 pF in 28 tiles of 5 pF, holds the zero well below the lowest crossover
xc2 vcp gnd cap_cmim w=48.3u l=48.3u ; 3.5 pF, C1/40
xr_pole vcp vtune gnd rppd w=1u l=60u ; 15.5 kOhm, pole at 5.1 MHz with C3 and the 1 pF varactor load
xc3 vtune gnd cap_cmim w=25.8u l=25.8u ; 1 pF

* hold control
xhold_inv_n hold_b hold gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xhold_inv_p hold_b hold vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* hold buffer, powered only while hold is high
* A follower from cpbias's bandgap level. Its load is capacitive, so the output sits within the
* pair's offset of holdref, and the mirror's diode drops about as much as the load at 0.6 V.
xhb_inp hb_mir holdref hb_tail gnd sg13_lv_nmos w=60u l=4u ng=4 as=15.9p ad=11.4p ps=92.1u pd=61.5u  ; long, so the drain step between the two sides moves the offset little
xhb_inn hold_bus hold_bus hb_tail gnd sg13_lv_nmos w=60u l=4u ng=4 as=15.9p ad=11.4p ps=92.1u pd=61.5u
xhb_mir hb_mir hb_mir vdd vdd sg13_lv_pmos w=90u l=2u ng=6 as=21.6p ad=17.1p ps=122.9u pd=92.3u  ; Vsg near vdd less 0.6 V at tt, which keeps the offset within 2.6 mV over the corners
xhb_load hold_bus hb_mir vdd vdd sg13_lv_pmos w=90u l=2u ng=6 as=21.6p ad=17.1p ps=122.9u pd=92.3u
xr_hb_tail hb_tail hb_src gnd rppd w=3u l=9u  ; 0.8 kOhm, about 225 uA at tt, so the pair settles C1 within 2 us of hold
xhb_enable hb_src hold gnd gnd sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.4u pd=12.8u  ; cuts the tail while hold is low

* hold switches
xhc1_n c1top hold hold_bus gnd sg13_lv_nmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.1u pd=25.5u  ; near 1 kOhm with the PMOS at mid-rail, 1.14 V and -40 C, so C1 follows the buffer
xhc1_p c1top hold_b hold_bus vdd sg13_lv_pmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.1u pd=25.5u
xhtune_n vtune hold hold_bus gnd sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; holds vtune against R3 from vcp while C1 settles
xhtune_p vtune hold_b hold_bus vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* wire loads
xw_vcp vcp gnd cparasitic c=10f ; estimated wire load
xw_hold_bus hold_bus gnd cparasitic c=10f ; estimated wire load, the buffer to both switches
xw_vtune vtune gnd cparasitic c=10f ; estimated wire load

.ends lf
