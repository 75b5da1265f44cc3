* Pump current reference with trim

.subckt cpbias vdd gnd en trim2 trim1 trim0 ibias

* core branches
* The current is VBE/R1 plus delta-VBE/R2 and every resistor is rppd, so the pump current
* times the filter's rppd stays constant over the res corners.
xcore_a node_a pgate vdd vdd sg13_lv_pmos w=2u l=2u m=13 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; thirteen units, about 10 uA
xcore_b node_b pgate vdd vdd sg13_lv_pmos w=2u l=2u m=13 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; matches core_a
xq_a node_a node_a gnd gnd npn13G2 Nx=1  ; unit emitter
xr1_a node_a gnd gnd rppd w=0.5u l=230u  ; R1, 117 kOhm
xr1_b node_b gnd gnd rppd w=0.5u l=230u  ; R1 of the second branch
xr2 node_b node_e gnd rppd w=0.5u l=38u  ; R2, R1/6 for zero temperature slope
xq_b node_e node_e gnd gnd npn13G2 Nx=8  ; eight emitters for delta-VBE

* amplifier
xamp_inb amp_mir node_b amp_tail gnd sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; its noise is filtered before the output
xamp_ina pgate node_a amp_tail gnd sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; matches amp_inb
xamp_mir amp_mir amp_mir vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; Vsg near vdd less pgate, small systematic offset
xamp_load pgate amp_mir vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; matches amp_mir
xr_tail amp_tail gnd gnd rppd w=0.5u l=70u  ; 35 kOhm tail, a few uA
xcomp pgate vdd cap_cmim w=26u l=26u  ; 1 pF, dominant pole

* start-up and enable
xsu_pull sense gnd vdd vdd sg13_lv_pmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; weak pull-up, well under 1 uA
xsu_sense sense node_a gnd gnd sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; ends the kicks once node_a rises
xsu_kick pgate sense su_mid gnd sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; pulls the core gate down
xsu_kick_out pdiode sense su_mid_out gnd sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; pulls the output diode and the filter capacitor down together
xsu_en su_mid en gnd gnd sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; keeps the core kick as weak as before, so pgate does not overshoot
xsu_en_out su_mid_out en gnd gnd sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; as wide as its kick
xdisable pgate en vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; core off while en is low
xdisable_out pdiode en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; output off while en is low, through the closed bypass

* copy into the output diode
* The filter removes the noise of every device up to it. The output diode runs at six times
* the output current on small units, so that it charges its own gates and the filter capacitor
* about as fast as the core starts while the bypass is closed.
xcopy ndiode pgate vdd vdd sg13_lv_pmos w=2u l=2u m=13 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; same units as the core, 10 uA
xndiode ndiode ndiode gnd gnd sg13_lv_nmos w=1u l=1u m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; small gates, charged by 10 uA
xnsink pdiode ndiode gnd gnd sg13_lv_nmos w=1u l=1u m=57 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; about 140 uA, its count sets Icp at trim 4
xpdiode pdiode pdiode src_pdiode vdd sg13_lv_pmos w=1u l=1u m=208 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; 208 output units, the output's current density
xrs_pdiode src_pdiode vdd gnd rppd w=4u l=15.9u  ; 1 kOhm, 0.15 V like every output group

* output gate filter
xr_filter pdiode pfilter gnd rppd w=0.5u l=3940u  ; 2 MOhm, corner near 16 kHz
xc_filter pfilter vdd cap_cmim w=58u l=58u  ; 5 pF to vdd, so the gate follows the supply

* bypass of the filter after enable
* The bypass is closed while en is low and for 0.4 to 0.65 us after en rises, while the core
* and the output diode settle. It opens once delay passes the inverter's threshold.
xen_inv_n en_b en gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; drives the delay reset only
xen_inv_p en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; twice the NMOS for a mid-rail threshold
xr_delay en delay gnd rppd w=0.5u l=985u  ; 500 kOhm
xc_delay delay gnd cap_cmim w=36.7u l=36.7u  ; 2 pF, 0.5 us at tt with the 500 kOhm
xdelay_reset delay en_b gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; empties the delay at once when en falls
xbyp_inv1_n bypass delay gnd gnd sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; long, low current while delay ramps through
xbyp_inv1_p bypass delay vdd vdd sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; same
xbyp_inv2_n bypass_b bypass gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; sharp edge for the PMOS side
xbyp_inv2_p bypass_b bypass vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; twice the NMOS
xbyp_n pdiode bypass pfilter gnd sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u  ; as wide as the PMOS, so their gate kicks at opening about cancel
xbyp_p pdiode bypass_b pfilter vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u  ; wide enough that the filter capacitor keeps up with the diode at start

* output, code 4 gives 33 units
* Each group drops 0.15 V in its rppd source resistor, which cuts the gate noise that reaches
* ibias about five times.
xout_base ibias pfilter src_base vdd sg13_lv_pmos w=1u l=1u m=29 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; 29 units, small like the diode's
xrs_base src_base vdd gnd rppd w=1u l=28.5u  ; 7.2 kOhm
xout_t0 trim_s0 pfilter src_t0 vdd sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; one unit, about 3 % of the current
xrs_t0 src_t0 vdd gnd rppd w=0.5u l=416u  ; 211 kOhm
xout_t1 trim_s1 pfilter src_t1 vdd sg13_lv_pmos w=1u l=1u m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; two units
xrs_t1 src_t1 vdd gnd rppd w=0.5u l=208u  ; 106 kOhm
xout_t2 trim_s2 pfilter src_t2 vdd sg13_lv_pmos w=1u l=1u m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; four units
xrs_t2 src_t2 vdd gnd rppd w=0.5u l=104u  ; 53 kOhm
xsw_t0 ibias trim0 trim_s0 gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; NMOS passes well at the 0.4 V ibias node
xsw_t1 ibias trim1 trim_s1 gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; same
xsw_t2 ibias trim2 trim_s2 gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; same

* wire loads
xw_pdiode pdiode gnd cparasitic c=5f  ; estimated wire load
xw_pfilter pfilter gnd cparasitic c=10f  ; estimated wire load, the gate line to four groups
xw_ibias ibias gnd cparasitic c=5f  ; estimated wire load

.ends cpbias
