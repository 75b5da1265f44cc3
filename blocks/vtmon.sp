* Vtune window comparator

.subckt vtmon vdd gnd vtune vref low high

* bias
xr_bias vdd nbias gnd rppd w=0.5u l=1800u  ; about 900 kOhm, 1 uA at tt
xn_bias nbias nbias gnd gnd sg13_lv_nmos w=1u l=2u m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; two units of 0.5 uA, long for matching
xn_pref pbias nbias gnd gnd sg13_lv_nmos w=1u l=2u m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; 1 uA into the PMOS diode
xp_bias pbias pbias vdd vdd sg13_lv_pmos w=4u l=1u m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; two PMOS units, weak inversion

* threshold ladder
* A loop holds the ladder's middle tap at vref, so the two thresholds are 7/12 and 17/12 of the
* bandgap level and vref sees one gate only.
xn_rtail rtail nbias gnd gnd sg13_lv_nmos w=1u l=2u m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; 1 uA
xn_rfb rdiode tap_mid rtail gnd sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; matches rref
xn_rref rout vref rtail gnd sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 4 um2 for matching, its offset reaches the high threshold times 17/12
xp_rdiode rdiode rdiode vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; the bias's PMOS unit
xp_rout rout rdiode vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; matches rdiode
xp_pass tap_high rout vdd vdd sg13_lv_pmos w=4u l=1u m=5 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; five units for the 2.5 uA ladder, its gate near rdiode
xc_miller rout tap_high cap_cmim w=18u l=18u  ; about 0.5 pF, splits the poles of the pass gate and the ladder top
xr_top1 tap_high top1 gnd rppd w=0.5u l=40u  ; 20 kOhm units of 0.05 V, five to the middle tap
xr_top2 top1 top2 gnd rppd w=0.5u l=40u
xr_top3 top2 top3 gnd rppd w=0.5u l=40u
xr_top4 top3 top4 gnd rppd w=0.5u l=40u
xr_top5 top4 tap_mid gnd rppd w=0.5u l=40u
xr_mid1 tap_mid mid1 gnd rppd w=0.5u l=40u  ; five units to the low tap
xr_mid2 mid1 mid2 gnd rppd w=0.5u l=40u
xr_mid3 mid2 mid3 gnd rppd w=0.5u l=40u
xr_mid4 mid3 mid4 gnd rppd w=0.5u l=40u
xr_mid5 mid4 tap_low gnd rppd w=0.5u l=40u
xr_low1 tap_low low1 gnd rppd w=0.5u l=40u  ; seven units to ground
xr_low2 low1 low2 gnd rppd w=0.5u l=40u
xr_low3 low2 low3 gnd rppd w=0.5u l=40u
xr_low4 low3 low4 gnd rppd w=0.5u l=40u
xr_low5 low4 low5 gnd rppd w=0.5u l=40u
xr_low6 low5 low6 gnd rppd w=0.5u l=40u
xr_low7 low6 gnd gnd rppd w=0.5u l=40u

* input filter
* A pair rectifies ripple at 4.2 GHz, because its source node can't follow, so the ripple is
* taken off ahead of the gates. vtune sees the resistor's body and the two gates only.
xr_input vtune vtune_f gnd rppd w=0.5u l=300u  ; about 150 kOhm, corner near 50 MHz with its body and the gates

* high comparator
* vtune drives the diode side of the mirror, whose node moves little, so the output's swing
* does not couple back into vtune.
xn_htail htail nbias gnd gnd sg13_lv_nmos w=1u l=2u m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; 1 uA
xn_hin hdiode vtune_f htail gnd sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 2 um2, matching weighed against the channel charge that reaches vtune while vdd rises
xn_href hout tap_high htail gnd sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; matches hin
xp_hdiode hdiode hdiode vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; low Vsg, keeps the pair saturated at 1.14 V
xp_hout hout hdiode vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; matches hdiode
xc_hout hout gnd cap_cmim w=11.5u l=11.5u  ; about 0.2 pF, averages the pump's ripple, the flag follows a 0.2 V step within 0.2 us
xp_hgain high_b hout vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; copy of the diode, trips where the pair balances
xn_hload high_b nbias gnd gnd sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; 0.5 uA, half the tail
xn_hdrive high high_b gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; small driver, a synchroniser input and its wire
xp_hdrive high high_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; twice the NMOS

* high hysteresis
xp_hhys hhys pbias vdd vdd sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; a small fraction of the tail, about 5 mV each way
xp_hhys_set hout high_b hhys vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; holds hout up while high is set
xp_hhys_clear hdiode high hhys vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; holds hout down while high is clear

* low comparator
xp_ltail ltail pbias vdd vdd sg13_lv_pmos w=4u l=1u m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; 1 uA
xp_lin ldiode vtune_f ltail ltail sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; PMOS pair for the 0.35 V level, well at its source, small gate
xp_lref lout tap_low ltail ltail sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; matches lin
xn_ldiode ldiode ldiode gnd gnd sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; the bias's 0.5 uA unit
xn_lout lout ldiode gnd gnd sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; matches ldiode
xc_lout lout gnd cap_cmim w=11.5u l=11.5u  ; about 0.2 pF, as on hout
xn_lgain lraw lout gnd gnd sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; copy of the diode
xp_lload lraw pbias vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; 0.5 uA
xn_lbuf low_b lraw gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; small, drives the next inverter and a hysteresis switch
xp_lbuf low_b lraw vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; twice the NMOS
xn_ldrive low low_b gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; small driver, a synchroniser input and its wire
xp_ldrive low low_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; twice the NMOS

* low hysteresis
xn_lhys lhys nbias gnd gnd sg13_lv_nmos w=0.5u l=24u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; a small fraction of the tail, about 5 mV each way
xn_lhys_set lout low lhys gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; holds lout down while low is set
xn_lhys_clear ldiode low_b lhys gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; holds lout up while low is clear

* wire loads
xw_vtune_f vtune_f gnd cparasitic c=2f  ; estimated wire load
xw_tap_high tap_high gnd cparasitic c=5f  ; estimated wire load
xw_tap_low tap_low gnd cparasitic c=5f  ; estimated wire load
xw_vref vref gnd cparasitic c=2f  ; estimated wire load
xw_low low gnd cparasitic c=5f  ; estimated wire load, the route to the logic
xw_high high gnd cparasitic c=5f  ; estimated wire load, the route to the logic

.ends vtmon
