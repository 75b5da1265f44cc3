* Switched charge pump with loop-filter switch

* upb and dnb are not connected. Both current switches are timed from up and dn through
* lines of the same structure, so the pump does not depend on the skew of the complements.
.subckt cpsw vdd gnd en up upb dn dnb ibias vcp

* bias and current sources
xbias_decap ibias gnd cap_cmim w=36u l=36u ; 2 pF, holds the DN gates against the steps of their drains
xbias_in ibias ibias gnd gnd sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u  ; NMOS unit for 25 uA, L = 1 um for output resistance
xdn_source source_dn ibias gnd gnd sg13_lv_nmos w=8u l=1u ng=2 m=3 as=2.72p ad=1.52p ps=17.4u pd=8.76u  ; three units, 75 uA
xup_source source_up pbias vdd vdd sg13_lv_pmos w=24u l=1u ng=6 m=3 as=5.76p ad=4.56p ps=34.9u pd=26.3u  ; wide for headroom at vcp 0.85 V and vdd 1.14 V

* replica branch
xrep_n rep_n ibias gnd gnd sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u  ; one unit, a third of the pump current
xrep_nsw rep_ns vdd rep_n gnd sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; one DN switch finger, held on
xrep_ntg_n replica vdd rep_ns gnd sg13_lv_nmos w=2.6u l=0.13u as=0.884p ad=0.884p ps=5.88u pd=5.88u  ; about a third of the loop-filter switch, held on
xrep_ntg_p replica gnd rep_ns vdd sg13_lv_pmos w=2.6u l=0.13u as=0.884p ad=0.884p ps=5.88u pd=5.88u
xrep_ptg_n rep_ps vdd replica gnd sg13_lv_nmos w=2.6u l=0.13u as=0.884p ad=0.884p ps=5.88u pd=5.88u  ; same for the UP side
xrep_ptg_p rep_ps gnd replica vdd sg13_lv_pmos w=2.6u l=0.13u as=0.884p ad=0.884p ps=5.88u pd=5.88u
xrep_psw rep_ps gnd rep_p vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; one UP switch finger, held on
xrep_p rep_p pbias vdd vdd sg13_lv_pmos w=24u l=1u ng=6 as=5.76p ad=4.56p ps=34.9u pd=26.3u  ; one unit

* replica amplifier
xra_inp ra_mir replica ra_tail gnd sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; weak inversion keeps the tail alive at vcp 0.35 V
xra_inn pbias vcp ra_tail gnd sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xra_mir ra_mir ra_mir vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xra_out pbias ra_mir vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xra_tail ra_tail ibias gnd gnd sg13_lv_nmos w=1.6u l=1u as=0.544p ad=0.544p ps=3.88u pd=3.88u  ; a fifth of a unit, 5 uA
xra_comp pbias replica cap_cmim w=12u l=12u ; 0.2 pF Miller capacitor across the replica PMOS
xra_decap pbias vdd cap_cmim w=63u l=63u ; 6 pF, holds the UP gate against the step of its drain during a pulse

* hold buffer
xhb_inp hb_out vcp hb_tail gnd sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xhb_inn hb_mir vhold hb_tail gnd sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xhb_mir hb_mir hb_mir vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u  ; low Vsg keeps the input pair saturated at vcp 0.85 V
xhb_load hb_out hb_mir vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xhb_tail hb_tail ibias gnd gnd sg13_lv_nmos w=12.8u l=1u ng=2 as=4.35p ad=2.43p ps=27u pd=13.6u  ; 40 uA, for speed at vcp 0.35 V
xhb_drive vhold hb_out vdd vdd sg13_lv_pmos w=80u l=0.5u ng=16 as=16.7p ad=15.2p ps=96.7u pd=86.1u  ; ten times the mirror
xhb_sink vhold ibias gnd gnd sg13_lv_nmos w=8u l=1u ng=2 m=6 as=2.72p ad=1.52p ps=17.4u pd=8.76u  ; 150 uA, more than a dumped UP current, 200 uA left vhold 4.7 mV low at vcp 0.35 V
xhb_comp hb_out vhold cap_cmim w=11u l=11u ; 0.2 pF Miller capacitor, 0.4 pF was too slow at vcp 0.35 V
xhb_decap hold_decap gnd cap_cmim w=63u l=63u ; 6 pF, carries the dumped current through a long pulse, 12 pF cost linearity at vcp 0.35 V

* UP delay line, its first stage a NAND with en so that the currents stay on vhold until release
xup_enable_n up_gate en gnd gnd sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; wide, so the slow stage still sets the delay
xup_enable_p up_slow en vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; holds the line off while en is low
xud1_n up_slow up up_gate gnd sg13_lv_nmos w=0.7u l=1.6u as=0.238p ad=0.238p ps=2.08u pd=2.08u  ; slow stage, most of the 0.3 ns, large because its mismatch moves the static phase error
xud1_p up_slow up vdd vdd sg13_lv_pmos w=1.3u l=0.8u as=0.442p ad=0.442p ps=3.28u pd=3.28u
xud2_n up_mid up_slow gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xud2_p up_mid up_slow vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xud3_n upd_b up_mid gnd gnd sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xud3_p upd_b up_mid vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xud4_n upd upd_b gnd gnd sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xud4_p upd upd_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* DN delay line, gated like the UP line
xdn_enable_n dn_gate en gnd gnd sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdn_enable_p dn_slow en vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdd1_n dn_slow dn dn_gate gnd sg13_lv_nmos w=0.57u l=1.6u as=0.194p ad=0.194p ps=1.82u pd=1.82u  ; narrower than the UP stage, evens out the extra inversion
xdd1_p dn_slow dn vdd vdd sg13_lv_pmos w=1.3u l=0.8u as=0.442p ad=0.442p ps=3.28u pd=3.28u
xdd2_n dn_mid dn_slow gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdd2_p dn_mid dn_slow vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdd3_n dnd_b dn_mid gnd gnd sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdd3_p dnd_b dn_mid vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xdd4_n dnd dnd_b gnd gnd sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdd4_p dnd dnd_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* current switches
xup_on pump upd_b source_up vdd sg13_lv_pmos w=2u l=0.13u m=3 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; same width as the DN switch so their gate kicks cancel
xup_off vhold upd source_up vdd sg13_lv_pmos w=2u l=0.13u m=3 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdn_on pump dnd source_dn gnd sg13_lv_nmos w=2u l=0.13u m=3 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdn_off vhold dnd_b source_dn gnd sg13_lv_nmos w=2u l=0.13u m=3 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xup_dummy pump upd pump vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; half of the UP switch, takes back its channel charge
xdn_dummy pump dnd_b pump gnd sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; half of the DN switch

* switch control
* The switch takes its delay from a copy of the lines' slow and middle stages behind the AND of
* upd and dnd, so that it opens about one line delay after the later current is on and closes
* one line delay after both stop, and tracks the current switches over process, supply and
* temperature.
xlfs_nand_a lfs_n upd lfs_nmid gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; small, a light load on the switch drives
xlfs_nand_b lfs_nmid dnd gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlfs_nand_c lfs_n upd vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlfs_nand_d lfs_n dnd vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlfs_and_n lfs_both lfs_n gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlfs_and_p lfs_both lfs_n vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlfs_slow_n lfs_slow lfs_both gnd gnd sg13_lv_nmos w=0.7u l=1.6u as=0.238p ad=0.238p ps=2.08u pd=2.08u  ; the UP line's slow stage, so the opening follows the currents' turn-on
xlfs_slow_p lfs_slow lfs_both vdd vdd sg13_lv_pmos w=1.3u l=0.8u as=0.442p ad=0.442p ps=3.28u pd=3.28u  ; and the closing their turn-off
xlfs_mid_n lfs_s lfs_slow gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; the lines' second stage
xlfs_mid_p lfs_s lfs_slow vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlfs_inv_n lfs_sb lfs_s gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlfs_inv_p lfs_sb lfs_s vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlfs_pass_n lfs_sd vdd lfs_s gnd sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u  ; sized to the inverter delay so open and open_b cross together
xlfs_pass_p lfs_sd gnd lfs_s vdd sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u
xlfs_open_n lfs_open lfs_sb gnd gnd sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlfs_open_p lfs_open lfs_sb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xlfs_openb_n lfs_open_b lfs_sd gnd gnd sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlfs_openb_p lfs_open_b lfs_sd vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* loop-filter switch
xlfs_n pump lfs_open_b vcp gnd sg13_lv_nmos w=10u l=0.13u ng=2 as=3.40p ad=1.90p ps=21.4u pd=10.76u  ; settles the pump node before opening at mid-rail, 1.14 V and -40 C
xlfs_p pump lfs_open vcp vdd sg13_lv_pmos w=9.75u l=0.13u ng=2 as=3.32p ad=1.85p ps=20.9u pd=10.51u  ; its width against the NMOS centres the charge that passes the switch over tt, ss and ff

* hold switch
xhold_n pump lfs_open vhold gnd sg13_lv_nmos w=7u l=0.13u ng=2 as=2.38p ad=1.33p ps=15.4u pd=7.76u  ; narrower than the loop-filter switch PMOS, evens that charge over vcp 0.35 to 0.85 V
xhold_p pump lfs_open_b vhold vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u

* hold decap damping
* Listed after the pump's other devices, because the fixed-seed samples draw mismatch in the
* netlist's order.
xhb_damp vhold hold_decap gnd rppd w=2u l=3.6u ; 0.5 kOhm, damps the ringing of vhold between the zero rows

* wire loads
xw_pump pump gnd cparasitic c=5f ; estimated wire load
xw_vhold vhold gnd cparasitic c=5f ; estimated wire load
xw_vcp vcp gnd cparasitic c=5f ; estimated wire load

.ends cpsw
