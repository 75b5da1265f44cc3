* Pump current reference with trim

.subckt cpbias vdd gnd en trim2 trim1 trim0 ibias holdref

* core branches
* The current is VBE/R1 plus delta-VBE/R2 and every resistor is rppd, so the pump current
* times the filter's rppd stays constant over the res corners.
xcore_a node_a pgate vdd vdd sg13_lv_pmos w=2u l=2u m=13 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; thirteen units, about 10 uA
xcore_b node_b pgate vdd vdd sg13_lv_pmos w=2u l=2u m=13 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; matches core_a
xq_a node_a node_a gnd gnd npn13G2 Nx=1  ; unit emitter
xr1_a node_a gnd gnd rppd w=0.5u l=230u  ; R1, 117 kOhm
xr1_b node_b gnd gnd rppd w=0.5u l=230u  ; R1 of the second branch
xr2 node_b node_e gnd rppd w=0.5u l=34.4u  ; R2, about R1/6.7, flat Icp times R over temperature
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
xsu_en su_mid en gnd gnd sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; keeps the core kick as weak as before, so pgate does not overshoot
xdisable pgate en vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; core off while en is low
xsu_kick_out pdiode sense su_mid_out gnd sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; pulls the output diode and the filter capacitor down together
xsu_en_out su_mid_out en gnd gnd sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; as wide as its kick
xdisable_out pdiode en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; output off while en is low, through the closed bypass

* hold level
* The copy's drain sits at 0.6 V like the pump reference's, so both see the same drain error
* against the core, and the core's mix takes it out over temperature.
xhold_copy holdref pgate vdd vdd sg13_lv_pmos w=2u l=2u m=13 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; same units as the core, 10 uA
xr_hold holdref gnd gnd rppd w=0.5u l=123.4u  ; about 60 kOhm, 0.6 V at tt
xc_hold holdref gnd cap_cmim w=26u l=26u  ; 1 pF, quiets the loop's reference

* copy into the output diode
* The filter removes the noise of every device up to it. The output diode runs at six times
* the output current on small units, so that it charges its own gates and the filter capacitor
* about as fast as the core starts while the bypass is closed.
xcopy ndiode pgate vdd vdd sg13_lv_pmos w=2u l=2u m=26 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; same units as the core, 20 uA, half of it taken back by the loop pair
xndiode ndiode ndiode src_ndiode gnd sg13_lv_nmos w=1u l=1u m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; small gates, charged by 10 uA
xrs_ndiode src_ndiode gnd gnd rppd w=1u l=77u  ; 20 kOhm, lifts ndiode so that the loop pair's right side stays saturated
xnsink pdiode ndiode src_nsink gnd sg13_lv_nmos w=1u l=1u m=57 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; about 140 uA
xrs_nsink src_nsink gnd gnd rppd w=4u l=21.5u  ; 1.4 kOhm, the same drop
xpdiode pdiode pdiode src_pdiode vdd sg13_lv_pmos w=1u l=1u m=208 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; 208 output units, the output's current density
xrs_pdiode src_pdiode vdd gnd rppd w=4u l=15.9u  ; 1 kOhm, 0.15 V like every output group

* pump reference through a replica of the DN path
* The drains of the copy and its NMOS mirror move with vdd and process, and the pump's own
* diode sits below its DN units, so an open mirror missed Icp by up to 13 %. A loop instead
* sets the output diode so that one pump unit, driven as the pump's input diode would be, carries
* the reference current with its drain behind a DN switch and a third of the loop-filter switch
* at the hold level, as the pump's DN units are at vcp 0.6 V.
xp_unit ngate pdiode src_p_unit vdd sg13_lv_pmos w=1u l=1u m=33 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; the output at code 4
xrs_p_unit src_p_unit vdd gnd rppd w=1u l=25u  ; 6.3 kOhm, the same width and drop as the output groups
xn_diode ngate ngate gnd gnd sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u  ; one pump unit as a diode, like the pump's input
xrep_unit rep_d ngate gnd gnd sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u  ; one pump unit
xrep_sw rep_s vdd rep_d gnd sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; one DN switch finger, held on
xrep_tg_n rep_top vdd rep_s gnd sg13_lv_nmos w=2.6u l=0.13u as=0.884p ad=0.884p ps=5.88u pd=5.88u  ; a third of the loop-filter switch, as in the pump's replica
xrep_tg_p rep_top gnd rep_s vdd sg13_lv_pmos w=2.6u l=0.13u as=0.884p ad=0.884p ps=5.88u pd=5.88u
xref_copy rep_top pgate vdd vdd sg13_lv_pmos w=2u l=2u m=34 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 25 uA, a pump unit's current
xc_rep rep_top gnd cap_cmim w=73u l=73u  ; 8 pF, the loop's dominant pole, well below the output diode's with the filter capacitor on it

* loop pair
* Only the pair's right side returns to ndiode, where it takes about half of the copy's
* current, so the loop can move the output both ways. Its tail comes from the core, so the pair
* is balanced when the loop is.
xlp_left vdd rep_top lp_tail gnd sg13_lv_nmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.4u pd=16.8u  ; weak inversion, most gm for its current
xlp_right ndiode holdref lp_tail gnd sg13_lv_nmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.4u pd=16.8u
xlp_copy lp_bias pgate vdd vdd sg13_lv_pmos w=2u l=2u m=26 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 20 uA, as the copy
xlp_diode lp_bias lp_bias gnd gnd sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xlp_tail lp_tail lp_bias gnd gnd sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u  ; low Vdsat under the pair at ss and -40 C

* output gate filter
xr_filter pdiode pfilter gnd rppd w=0.5u l=3940u  ; 2 MOhm, corner near 16 kHz
xc_filter pfilter vdd cap_cmim w=58u l=58u  ; 5 pF to vdd, so the gate follows the supply

* bypass of the filter after enable
* The bypass is closed while en is low and for about 1.2 us after en rises, while the core,
* the output diode and the reference loop settle. It opens once delay passes the inverter's
* threshold.
xen_inv_n en_b en gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; drives the delay reset only
xen_inv_p en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; twice the NMOS for a mid-rail threshold
xr_delay en delay gnd rppd w=0.5u l=985u  ; 500 kOhm
xc_delay delay gnd cap_cmim w=58u l=58u  ; 5 pF, 1.2 us at tt with the 500 kOhm, past the loop's settling at every corner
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
xw_holdref holdref gnd cparasitic c=20f  ; estimated wire load, the route to lf
xw_rep_top rep_top gnd cparasitic c=5f  ; estimated wire load

.ends cpbias
