* Phase-frequency detector

.subckt pfd vdd gnd ref div up upb dn dnb late late_clear

* Hold each flop clock high from its own edge until the reset has ended. The kit flop resets
* through its master when the clock is high and through its slave when it is low, and an fdiv
* edge falling inside the reset moved DN against UP by up to 67 ps at the slow corner.

* up clock hold
xref_inv_n refb ref gnd gnd sg13_lv_nmos w=0.42u l=0.13u ad=0.143p as=0.143p pd=1.52u ps=1.52u $ light load on the ref buffer
xref_inv_p refb ref vdd vdd sg13_lv_pmos w=0.64u l=0.13u ad=0.218p as=0.218p pd=1.96u ps=1.96u $ same
xup_hold_n1 up_clock refb up_hold1 gnd sg13_lv_nmos w=0.74u l=0.13u ad=0.252p as=0.252p pd=2.16u ps=2.16u $ stack of three, pulls the clock low after the reset
xup_hold_n2 up_hold1 rstb up_hold2 gnd sg13_lv_nmos w=0.74u l=0.13u ad=0.252p as=0.252p pd=2.16u ps=2.16u $ same
xup_hold_n3 up_hold2 upqb gnd gnd sg13_lv_nmos w=0.74u l=0.13u ad=0.252p as=0.252p pd=2.16u ps=2.16u $ Q_N at the bottom, so its gate load is the same whatever ref does
xup_hold_p1 up_clock refb vdd vdd sg13_lv_pmos w=0.74u l=0.13u ad=0.252p as=0.252p pd=2.16u ps=2.16u $ drives the flop clock input
xup_hold_p2 up_clock rstb vdd vdd sg13_lv_pmos w=0.74u l=0.13u ad=0.252p as=0.252p pd=2.16u ps=2.16u $ same
xup_hold_p3 up_clock upqb vdd vdd sg13_lv_pmos w=0.74u l=0.13u ad=0.252p as=0.252p pd=2.16u ps=2.16u $ same

* dn clock hold
xdiv_inv_n divb div gnd gnd sg13_lv_nmos w=0.42u l=0.13u ad=0.143p as=0.143p pd=1.52u ps=1.52u $ mirror of up side
xdiv_inv_p divb div vdd vdd sg13_lv_pmos w=0.64u l=0.13u ad=0.218p as=0.218p pd=1.96u ps=1.96u $ mirror of up side
xdn_hold_n1 dn_clock divb dn_hold1 gnd sg13_lv_nmos w=0.74u l=0.13u ad=0.252p as=0.252p pd=2.16u ps=2.16u $ mirror of up side
xdn_hold_n2 dn_hold1 rstb dn_hold2 gnd sg13_lv_nmos w=0.74u l=0.13u ad=0.252p as=0.252p pd=2.16u ps=2.16u $ mirror of up side
xdn_hold_n3 dn_hold2 dnqb gnd gnd sg13_lv_nmos w=0.74u l=0.13u ad=0.252p as=0.252p pd=2.16u ps=2.16u $ mirror of up side
xdn_hold_p1 dn_clock divb vdd vdd sg13_lv_pmos w=0.74u l=0.13u ad=0.252p as=0.252p pd=2.16u ps=2.16u $ mirror of up side
xdn_hold_p2 dn_clock rstb vdd vdd sg13_lv_pmos w=0.74u l=0.13u ad=0.252p as=0.252p pd=2.16u ps=2.16u $ mirror of up side
xdn_hold_p3 dn_clock dnqb vdd vdd sg13_lv_pmos w=0.74u l=0.13u ad=0.252p as=0.252p pd=2.16u ps=2.16u $ mirror of up side

* edge flops
xup_flop upq upqb up_clock vdd rstb vdd gnd sg13g2_dfrbp_1
xdn_flop dnq dnqb dn_clock vdd rstb vdd gnd sg13g2_dfrbp_1

* reset with overlap delay
xreset_nand rstn upq dnq vdd gnd sg13g2_nand2_1
xreset_delay rstb rstn vdd gnd sg13g2_dlygate4sd3_1

* up and upb drivers
xup_pass_n upqb vdd upqd gnd sg13_lv_nmos w=0.55u l=0.13u ad=0.187p as=0.187p pd=1.78u ps=1.78u $ pass gate stands in for the inverter that Q has over Q_N
xup_pass_p upqb gnd upqd vdd sg13_lv_pmos w=0.74u l=0.13u ad=0.252p as=0.252p pd=2.16u ps=2.16u $ wider pmos speeds the falling up edge to match upb
xup_out_n up upqd gnd gnd sg13_lv_nmos w=0.74u l=0.13u ad=0.252p as=0.252p pd=2.16u ps=2.16u $ drives a pump inverter and wire, near 8 fF
xup_out_p up upqd vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ narrower than upb to align the crossings
xupb_out_n upb upq gnd gnd sg13_lv_nmos w=0.74u l=0.13u ad=0.252p as=0.252p pd=2.16u ps=2.16u $ same load as up
xupb_out_p upb upq vdd vdd sg13_lv_pmos w=1.12u l=0.13u ad=0.381p as=0.381p pd=2.92u ps=2.92u $ same load as up

* dn and dnb drivers
xdn_pass_n dnqb vdd dnqd gnd sg13_lv_nmos w=0.55u l=0.13u ad=0.187p as=0.187p pd=1.78u ps=1.78u $ mirror of up side
xdn_pass_p dnqb gnd dnqd vdd sg13_lv_pmos w=0.74u l=0.13u ad=0.252p as=0.252p pd=2.16u ps=2.16u $ mirror of up side
xdn_out_n dn dnqd gnd gnd sg13_lv_nmos w=0.74u l=0.13u ad=0.252p as=0.252p pd=2.16u ps=2.16u $ mirror of up side
xdn_out_p dn dnqd vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ mirror of up side
xdnb_out_n dnb dnq gnd gnd sg13_lv_nmos w=0.74u l=0.13u ad=0.252p as=0.252p pd=2.16u ps=2.16u $ mirror of up side
xdnb_out_p dnb dnq vdd vdd sg13_lv_pmos w=1.12u l=0.13u ad=0.381p as=0.381p pd=2.92u ps=2.92u $ mirror of up side

* The timer sets late after an RC delay followed by a copy of the reset's NAND and delay cell,
* so the threshold follows the reset overlap over process, supply and temperature while the RC
* covers the MASH's fixed 0.95 ns. The NOR on Q stays at 1 um pmos and 0.74 um nmos, because the
* reset overlap and the UP/DN drivers were tuned with that load on Q.

* pulse detect
xpulse_pu pulse_p upq vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ the load on Q that the overlap was tuned with
xpulse_pd pulse_n dnq pulse_p vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ same
xpulse_nu pulse_n upq gnd gnd sg13_lv_nmos w=0.74u l=0.13u ad=0.252p as=0.252p pd=2.16u ps=2.16u $ same
xpulse_nd pulse_n dnq gnd gnd sg13_lv_nmos w=0.74u l=0.13u ad=0.252p as=0.252p pd=2.16u ps=2.16u $ same
xpulse_inv_n pulse pulse_n gnd gnd sg13_lv_nmos w=0.74u l=0.13u ad=0.252p as=0.252p pd=2.16u ps=2.16u $ drives the timer switches and the set NOR
xpulse_inv_p pulse pulse_n vdd vdd sg13_lv_pmos w=1.12u l=0.13u ad=0.381p as=0.381p pd=2.92u ps=2.92u $ same

* pulse timer
xtimer_charge timer pulse vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ refills the cap within a short gap
xtimer_discharge timer_r pulse gnd gnd sg13_lv_nmos w=0.74u l=0.13u ad=0.252p as=0.252p pd=2.16u ps=2.16u $ small beside rppd
xtimer_res timer timer_r gnd rppd w=0.5u l=28u $ about 15 kohm, so 1.5 ns of RC covers the 0.95 ns and the margin with fast passives
xtimer_cap timer gnd cap_cmim w=10u l=10u $ about 150 fF
xthreshold_n expired timer gnd gnd sg13_lv_nmos w=0.42u l=0.13u ad=0.143p as=0.143p pd=1.52u ps=1.52u $ minimum
xthreshold_p expired timer vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.286p as=0.286p pd=2.36u ps=2.36u $ twice the nmos for a threshold near vdd/2

* Tie the NAND's second input high, so its output falls through the same two-transistor stack
* as the reset NAND.

* tracking delay
xtrack_nand expired_n expired vdd vdd gnd sg13g2_nand2_1
xtrack_delay delayed_n expired_n vdd gnd sg13g2_dlygate4sd3_1

* Set only while the pulse lasts. The timer node needs a few hundred picoseconds to climb back
* over the threshold after the pulse ends, which would otherwise shorten the threshold.

* set
xtrack_nor set pulse_n expired_n delayed_n vdd gnd sg13g2_nor3_1

* Clear on the rising edge of late_clear only, for about 0.3 ns, so late_clear must fall between
* two clears. The logic holds late_clear high for a whole fdiv cycle, and a level clear would
* drop a long pulse that falls inside it.

* clear edge
xclear_inv1_n clear1 late_clear gnd gnd sg13_lv_nmos w=0.42u l=0.13u ad=0.143p as=0.143p pd=1.52u ps=1.52u $ minimum
xclear_inv1_p clear1 late_clear vdd vdd sg13_lv_pmos w=0.42u l=0.13u ad=0.143p as=0.143p pd=1.52u ps=1.52u $ minimum
xclear_inv2_n clear2 clear1 gnd gnd sg13_lv_nmos w=0.42u l=0.5u ad=0.143p as=0.143p pd=1.52u ps=1.52u $ long channel sets the clear width
xclear_inv2_p clear2 clear1 vdd vdd sg13_lv_pmos w=0.42u l=0.5u ad=0.143p as=0.143p pd=1.52u ps=1.52u $ same
xclear_inv3_n clear3 clear2 gnd gnd sg13_lv_nmos w=0.42u l=0.5u ad=0.143p as=0.143p pd=1.52u ps=1.52u $ same
xclear_inv3_p clear3 clear2 vdd vdd sg13_lv_pmos w=0.42u l=0.5u ad=0.143p as=0.143p pd=1.52u ps=1.52u $ same
xclear_nand_n1 clearb late_clear clear_stack gnd sg13_lv_nmos w=0.74u l=0.13u ad=0.252p as=0.252p pd=2.16u ps=2.16u $ stack of two
xclear_nand_n2 clear_stack clear3 gnd gnd sg13_lv_nmos w=0.74u l=0.13u ad=0.252p as=0.252p pd=2.16u ps=2.16u $ same
xclear_nand_p1 clearb late_clear vdd vdd sg13_lv_pmos w=0.42u l=0.13u ad=0.143p as=0.143p pd=1.52u ps=1.52u $ minimum
xclear_nand_p2 clearb clear3 vdd vdd sg13_lv_pmos w=0.42u l=0.13u ad=0.143p as=0.143p pd=1.52u ps=1.52u $ minimum

* flag latch, set over clear
xflag_hold_n1 late_n late flag_stack gnd sg13_lv_nmos w=0.42u l=0.13u ad=0.143p as=0.143p pd=1.52u ps=1.52u $ hold path, minimum
xflag_hold_n2 flag_stack clearb gnd gnd sg13_lv_nmos w=0.42u l=0.13u ad=0.143p as=0.143p pd=1.52u ps=1.52u $ hold path, minimum
xflag_set_n late_n set gnd gnd sg13_lv_nmos w=0.74u l=0.13u ad=0.252p as=0.252p pd=2.16u ps=2.16u $ set wins against the pull-up
xflag_hold_p1 flag_p late vdd vdd sg13_lv_pmos w=0.42u l=0.13u ad=0.143p as=0.143p pd=1.52u ps=1.52u $ minimum
xflag_hold_p2 flag_p clearb vdd vdd sg13_lv_pmos w=0.42u l=0.13u ad=0.143p as=0.143p pd=1.52u ps=1.52u $ minimum
xflag_set_p late_n set flag_p vdd sg13_lv_pmos w=0.42u l=0.13u ad=0.143p as=0.143p pd=1.52u ps=1.52u $ minimum
xflag_out_n late late_n gnd gnd sg13_lv_nmos w=0.74u l=0.13u ad=0.252p as=0.252p pd=2.16u ps=2.16u $ drives the synchroniser flop and wire
xflag_out_p late late_n vdd vdd sg13_lv_pmos w=1.12u l=0.13u ad=0.381p as=0.381p pd=2.92u ps=2.92u $ same

* wire loads
xwire_rstb rstb gnd cparasitic c=4f $ estimated wire load, spans both flops and holds
xwire_upq upq gnd cparasitic c=1.5f $ estimated wire load
xwire_upqb upqb gnd cparasitic c=1.5f $ estimated wire load
xwire_dnq dnq gnd cparasitic c=1.5f $ estimated wire load
xwire_dnqb dnqb gnd cparasitic c=1.5f $ estimated wire load
xwire_clearb clearb gnd cparasitic c=1f $ estimated wire load
xwire_pulse pulse gnd cparasitic c=1.5f $ estimated wire load
xwire_expired_n expired_n gnd cparasitic c=1f $ estimated wire load
xwire_delayed_n delayed_n gnd cparasitic c=1f $ estimated wire load

.ends pfd
