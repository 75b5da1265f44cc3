* Oscillator tail current DAC

.subckt vco_tail vcc gnd amp4 amp3 amp2 amp1 amp0 ibias itail

* PTAT reference, one 0.2 mA unit that rises with temperature as the coil's loss does
XMmirror_a mirror_a mirror_a vcc vcc sg13_hv_pmos w=20u l=1u ng=4 m=8 as=6.8p ad=6.8p ps=40.7u pd=40.7u    $ 160 um, 0.2 mA at about 1 V of Vsg, 1 um for output resistance
XMmirror_b ptat_base mirror_a vcc vcc sg13_hv_pmos w=20u l=1u ng=4 m=8 as=6.8p ad=6.8p ps=40.7u pd=40.7u   $ as XMmirror_a
XMmirror_out ibias mirror_a vcc vcc sg13_hv_pmos w=20u l=1u ng=4 m=8 as=6.8p ad=6.8p ps=40.7u pd=40.7u    $ as XMmirror_a
XQptat_unit ptat_base ptat_base gnd gnd npn13G2 Nx=1      $ unit device
XQptat_wide mirror_a ptat_base ptat_emitter gnd npn13G2 Nx=1 m=8   $ eight units, 54 mV of Vbe difference at 27 C
XRptat ptat_emitter gnd gnd rppd w=4u l=5.0u              $ 340, sets 0.2 mA as kT/q ln 8 over R
XRstart mirror_a gnd gnd rppd w=0.5u l=384u               $ 200k, about 7 uA keeps the cell out of its zero-current state
XQref ibias ibias emitter_ref gnd npn13G2 Nx=1            $ unit device, 0.2 mA is well below ikf
XRdegen_ref emitter_ref gnd gnd rppd w=2u l=5.73u         $ 750, 0.15 V of degeneration for matching

* fixed 2 mA
XQfixed itail ibias emitter_fixed gnd npn13G2 Nx=1 m=10   $ ten units
XRdegen_fixed emitter_fixed gnd gnd rppd w=2u l=5.73u m=10  $ ten units

* switched binary segments, the switch in the emitter keeps itail free of switch capacitance
XQamp0 itail ibias emitter0 gnd npn13G2 Nx=1 m=1          $ one unit
XRdegen0 emitter0 switch0 gnd rppd w=2u l=5.73u m=1       $ one unit
XMamp0 switch0 amp0 gnd gnd sg13_lv_nmos w=4u l=0.13u ng=1 m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u     $ 16 um, about 40 ohm, 5 % of the degeneration

XQamp1 itail ibias emitter1 gnd npn13G2 Nx=1 m=2          $ two units
XRdegen1 emitter1 switch1 gnd rppd w=2u l=5.73u m=2       $ two units
XMamp1 switch1 amp1 gnd gnd sg13_lv_nmos w=4u l=0.13u ng=1 m=8 as=1.36p ad=1.36p ps=8.68u pd=8.68u     $ two units

XQamp2 itail ibias emitter2 gnd npn13G2 Nx=1 m=4          $ four units
XRdegen2 emitter2 switch2 gnd rppd w=2u l=5.73u m=4       $ four units
XMamp2 switch2 amp2 gnd gnd sg13_lv_nmos w=4u l=0.13u ng=1 m=16 as=1.36p ad=1.36p ps=8.68u pd=8.68u    $ four units

XQamp3 itail ibias emitter3 gnd npn13G2 Nx=1 m=8          $ eight units
XRdegen3 emitter3 switch3 gnd rppd w=2u l=5.73u m=8       $ eight units
XMamp3 switch3 amp3 gnd gnd sg13_lv_nmos w=4u l=0.13u ng=1 m=32 as=1.36p ad=1.36p ps=8.68u pd=8.68u    $ eight units

XQamp4 itail ibias emitter4 gnd npn13G2 Nx=1 m=16         $ sixteen units
XRdegen4 emitter4 switch4 gnd rppd w=2u l=5.73u m=16      $ sixteen units
XMamp4 switch4 amp4 gnd gnd sg13_lv_nmos w=4u l=0.13u ng=1 m=64 as=1.36p ad=1.36p ps=8.68u pd=8.68u    $ sixteen units

* wiring
XWitail itail gnd cparasitic c=20f                        $ estimated wire load
XWibias ibias gnd cparasitic c=10f                        $ estimated wire load
XWmirror mirror_a gnd cparasitic c=10f                    $ estimated wire load
XWptat ptat_base gnd cparasitic c=5f                      $ estimated wire load

.ends vco_tail
