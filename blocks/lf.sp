* Third-order loop filter with band-search hold

.subckt lf vdd gnd vcp vtune hold holdref

* filter
xr_zero vcp c1top gnd rppd w=1u l=72.7u ; 18.5 kOhm, sets the bandwidth at tt near 1 MHz with trim 4 and the measured Kvco
xc1 c1top gnd cap_cmim w=57.7u l=57.7u m=20 ; 100 pF in twenty 5 pF tiles
xc2 vcp gnd cap_cmim w=40.8u l=40.8u ; 2.5 pF, C1/40
xr_pole vcp vtune gnd rppd w=1u l=60u ; 15.5 kOhm, pole at 5.1 MHz with C3 and the 1 pF varactor load
xc3 vtune gnd cap_cmim w=25.8u l=25.8u ; 1 pF

* hold control
xhold_inv_n hold_b hold gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xhold_inv_p hold_b hold vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* hold buffer, powered only while hold is high
* A follower from cpbias's bandgap level. Its load is capacitive, so the output sits within the
* pair's offset of holdref, and the mirror's diode drops about as much as the load at 0.6 V.
xhb_inp hb_mir holdref hb_tail gnd sg13_lv_nmos w=40u l=4u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u  ; long, so the drain step between the two sides moves the offset little
xhb_inn hold_bus hold_bus hb_tail gnd sg13_lv_nmos w=40u l=4u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u
xhb_mir hb_mir hb_mir vdd vdd sg13_lv_pmos w=60u l=2u ng=6 as=14.4p ad=11.4p ps=82.9u pd=62.3u  ; Vsg near vdd less 0.6 V at tt, which keeps the offset within 2.6 mV over the corners
xhb_load hold_bus hb_mir vdd vdd sg13_lv_pmos w=60u l=2u ng=6 as=14.4p ad=11.4p ps=82.9u pd=62.3u
xr_hb_tail hb_tail hb_src gnd rppd w=2u l=9u  ; 1.2 kOhm, about 150 uA at tt
xhb_enable hb_src hold gnd gnd sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u  ; cuts the tail while hold is low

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
