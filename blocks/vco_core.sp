* LC oscillator core

.subckt vco_core vcc gnd vtune band4 band3 band2 band1 band0 itail outp outn

* base bias
XRbias_a vcc vbb gnd rppd w=0.5u l=19.2u                  $ 10k, with XRbias_b about 100 uA, vbb near 0.6 vcc
XRbias_b vbb gnd gnd rppd w=0.5u l=28.8u                  $ 15k
XCvbb vbb gnd cap_cmim w=36.5u l=36.5u                    $ 2 pF, holds vbb against the base current pulses

* varactor gate ladder on a diode that tracks the varactors' threshold
XRladder_a vcc vgate3 gnd rppd w=0.5u l=119.7u            $ 62.3k, about 20 uA, vgate3 near 1.25 V
XRladder_b vgate3 vgate2 gnd rppd w=0.5u l=18.2u          $ 9.5k, 0.19 V between sections
XRladder_c vgate2 vgate1 gnd rppd w=0.5u l=14.4u          $ 7.5k, 0.15 V between sections
XRladder_d vgate1 vdiode gnd rppd w=0.5u l=41.8u          $ 21.7k, vgate1 near 0.92 V, low enough that the gain holds down to 0.4 V at ff and 125 C
XMdiode vdiode vdiode gnd gnd sg13_lv_nmos w=2u l=0.2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ one varactor finger near threshold, so the biases follow the varactors over process and temperature

* ladder tap capacitors
* A vtune step couples charge through the varactors' gates into the taps, which return it
* through tens of kOhm over hundreds of ns. 15 pF a tap keeps that slow part under about 3 % of
* the gain at tt, ss and ff, and leaves the gates' own return through 31k (6.6 to 10 ns).
XCvgate1 vgate1 gnd cap_cmim w=40.8u l=40.8u m=6          $ 15 pF
XCvgate2 vgate2 gnd cap_cmim w=40.8u l=40.8u m=6          $ 15 pF
XCvgate3 vgate3 gnd cap_cmim w=40.8u l=40.8u m=6          $ 15 pF

* plate bias for switched-off capacitors
XRplate_a vcc vplate gnd rppd w=0.5u l=34.4u              $ 17.9k, vplate near 0.7 V
XRplate_b vplate gnd gnd rppd w=0.5u l=13.4u              $ 7k
XCvplate vplate gnd cap_cmim w=25.8u l=25.8u              $ 1 pF

* cross-coupled pair
XQp outp basep itail gnd npn13G2 Nx=4                     $ Nx=4 keeps the 8 mA peak below ikf
XQn outn basen itail gnd npn13G2 Nx=4                     $ Nx=4, as XQp
XCcouple_p outn basep cap_cmim w=8u l=8u                  $ 96 fF, about three quarters of the swing reaches the base
XCcouple_n outp basen cap_cmim w=8u l=8u                  $ 96 fF, as XCcouple_p
XRbase_p basep vbb gnd rppd w=0.5u l=9.97u                $ 5.2k, loads the tank by under 2 %
XRbase_n basen vbb gnd rppd w=0.5u l=9.97u                $ 5.2k, as XRbase_p
XCtail itail gnd cap_cmim w=36.5u l=36.5u                 $ 2 pF, lets the pair draw its current in pulses at the peaks, 40 % more swing

* fixed tank capacitance
XCfixed_p outp gnd cap_cmim w=25.55u l=25.55u             $ 0.98 pF, centres the band set on 4.2 GHz with the slice off
XCfixed_n outn gnd cap_cmim w=25.55u l=25.55u             $ 0.98 pF, as XCfixed_p

* varactor section 1 (low vtune)
XCvar1_p outp gate1p cap_cmim w=12.9u l=12.9u             $ 250 fF, with the section's own capacitance sets the swing on its gates
XCvar1_n outn gate1n cap_cmim w=12.9u l=12.9u             $ 250 fF, as XCvar1_p
XRvar1_p gate1p vgate1 gnd rppd w=0.5u l=59.6u            $ 31k, loads the tank by under 1 %
XRvar1_n gate1n vgate1 gnd rppd w=0.5u l=59.6u            $ 31k, as XRvar1_p
XMvar1_p vtune gate1p vtune gnd sg13_lv_nmos w=2u l=0.2u ng=1 m=24 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 2 um fingers keep the gate resistance low, m sets the section's weight
XMvar1_n vtune gate1n vtune gnd sg13_lv_nmos w=2u l=0.2u ng=1 m=24 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ as XMvar1_p

* varactor section 2 (middle)
XCvar2_p outp gate2p cap_cmim w=8.33u l=8.33u             $ 104 fF, scaled with m to keep the swing of section 1
XCvar2_n outn gate2n cap_cmim w=8.33u l=8.33u             $ 104 fF, as XCvar2_p
XRvar2_p gate2p vgate2 gnd rppd w=0.5u l=59.6u            $ 31k, as XRvar1_p
XRvar2_n gate2n vgate2 gnd rppd w=0.5u l=59.6u            $ 31k, as XRvar1_p
XMvar2_p vtune gate2p vtune gnd sg13_lv_nmos w=2u l=0.2u ng=1 m=10 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ light, the outer sections already overlap here
XMvar2_n vtune gate2n vtune gnd sg13_lv_nmos w=2u l=0.2u ng=1 m=10 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ as XMvar2_p

* varactor section 3 (high vtune)
XCvar3_p outp gate3p cap_cmim w=7.64u l=7.64u             $ 88 fF, about a third of the swing, so the gate stays within 1.2 V of vtune at 0.35 V
XCvar3_n outn gate3n cap_cmim w=7.64u l=7.64u             $ 88 fF, as XCvar3_p
XRvar3_p gate3p vgate3 gnd rppd w=0.5u l=59.6u            $ 31k, as XRvar1_p
XRvar3_n gate3n vgate3 gnd rppd w=0.5u l=59.6u            $ 31k, as XRvar1_p
XMvar3_p vtune gate3p vtune gnd sg13_lv_nmos w=2u l=0.2u ng=1 m=28 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ heavy, its swing is small and its step is sharp
XMvar3_n vtune gate3n vtune gnd sg13_lv_nmos w=2u l=0.2u ng=1 m=28 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ as XMvar3_p

* temperature section, a fixed varactor whose channel sits on a falling Vbe
XRctat vcc vctat gnd rppd w=0.5u l=115u                   $ 60k, about 27 uA into the diode
XRlift vctat vbe gnd rppd w=0.5u l=3.6u                   $ 1.9k, lifts the channel 50 mV to set the section's slope over the range
XQctat vbe vbe gnd gnd npn13G2 Nx=1                       $ unit diode, its Vbe falls with temperature, so the section's capacitance rises
XCctat vctat gnd cap_cmim w=36.5u l=36.5u                 $ 2 pF, returns the section's channel current
XCvar4_p outp gate4p cap_cmim w=11.5u l=11.5u             $ 200 fF, scaled with m as section 1
XCvar4_n outn gate4n cap_cmim w=11.5u l=11.5u             $ 200 fF, as XCvar4_p
XRvar4_p gate4p vgate3 gnd rppd w=0.5u l=59.6u            $ 31k, as XRvar1_p
XRvar4_n gate4n vgate3 gnd rppd w=0.5u l=59.6u            $ 31k, as XRvar1_p
XMvar4_p vctat gate4p vctat gnd sg13_lv_nmos w=2u l=0.2u ng=1 m=18 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ m sets the correction, about +4 MHz at -40 C and -7.5 MHz at 125 C, one finger less for the slice's load at band4 low
XMvar4_n vctat gate4n vctat gnd sg13_lv_nmos w=2u l=0.2u ng=1 m=18 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ as XMvar4_p

* temperature slice for the upper bands
* Its diode conducts only while band4 is high, so the slice's channel follows a falling Vbe there
* and otherwise sits on a flat 1.15 V, where the slice has its least capacitance.
XRslice_a vcc vslice gnd rppd w=0.5u l=292u               $ 152k, with XRslice_b 1.15 V behind 70k, about 5 uA into the diode
XRslice_b vslice gnd gnd rppd w=0.5u l=249u               $ 130k
XQslice vslice vslice slice_emitter gnd npn13G2 Nx=1      $ unit diode, holds vslice near 0.75 V with band4 high
XMslice slice_emitter band4 gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ 5 uA needs only a small switch
XCslice vslice gnd cap_cmim w=36.5u l=36.5u               $ 2 pF, returns the slice's channel current
XCvar5_p outp gate5p cap_cmim w=5.9u l=5.9u               $ 52 fF, scaled with m as section 1
XCvar5_n outn gate5n cap_cmim w=5.9u l=5.9u               $ 52 fF, as XCvar5_p
XRvar5_p gate5p vgate2 gnd rppd w=0.5u l=59.6u            $ 31k, as XRvar1_p
XRvar5_n gate5n vgate2 gnd rppd w=0.5u l=59.6u            $ 31k, as XRvar1_p
XMvar5_p vslice gate5p vslice gnd sg13_lv_nmos w=2u l=0.2u ng=1 m=5 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ m sets the extra slope, about +1 MHz at -40 C and -1.7 MHz at 125 C
XMvar5_n vslice gate5n vslice gnd sg13_lv_nmos w=2u l=0.2u ng=1 m=5 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ as XMvar5_p

* band capacitors, binary, 49 fF and a 48 um switch per unit
XCband0_p outp plate0p cap_cmim w=5.72u l=5.72u m=1       $ 49 fF unit, about 22 MHz a step at 4.2 GHz
XCband0_n outn plate0n cap_cmim w=5.72u l=5.72u m=1       $ as XCband0_p
XMband0_p plate0p band0 gnd gnd sg13_lv_nmos w=4u l=0.13u ng=1 m=12 as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ 48 um, Q near 60 when on
XMband0_n plate0n band0 gnd gnd sg13_lv_nmos w=4u l=0.13u ng=1 m=12 as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ as XMband0_p
XRband0_p plate0p vplate gnd rppd w=0.5u l=192u           $ 100k, holds an open plate at vplate
XRband0_n plate0n vplate gnd rppd w=0.5u l=192u           $ as XRband0_p

XCband1_p outp plate1p cap_cmim w=5.72u l=5.72u m=2       $ two units
XCband1_n outn plate1n cap_cmim w=5.72u l=5.72u m=2       $ two units
XMband1_p plate1p band1 gnd gnd sg13_lv_nmos w=4u l=0.13u ng=1 m=24 as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ two units
XMband1_n plate1n band1 gnd gnd sg13_lv_nmos w=4u l=0.13u ng=1 m=24 as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ two units
XRband1_p plate1p vplate gnd rppd w=0.5u l=192u           $ 100k
XRband1_n plate1n vplate gnd rppd w=0.5u l=192u           $ 100k

XCband2_p outp plate2p cap_cmim w=5.72u l=5.72u m=4       $ four units
XCband2_n outn plate2n cap_cmim w=5.72u l=5.72u m=4       $ four units
XMband2_p plate2p band2 gnd gnd sg13_lv_nmos w=4u l=0.13u ng=1 m=48 as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ four units
XMband2_n plate2n band2 gnd gnd sg13_lv_nmos w=4u l=0.13u ng=1 m=48 as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ four units
XRband2_p plate2p vplate gnd rppd w=0.5u l=192u           $ 100k
XRband2_n plate2n vplate gnd rppd w=0.5u l=192u           $ 100k

XCband3_p outp plate3p cap_cmim w=5.72u l=5.72u m=8       $ eight units
XCband3_n outn plate3n cap_cmim w=5.72u l=5.72u m=8       $ eight units
XMband3_p plate3p band3 gnd gnd sg13_lv_nmos w=4u l=0.13u ng=1 m=96 as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ eight units
XMband3_n plate3n band3 gnd gnd sg13_lv_nmos w=4u l=0.13u ng=1 m=96 as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ eight units
XRband3_p plate3p vplate gnd rppd w=0.5u l=192u           $ 100k
XRband3_n plate3n vplate gnd rppd w=0.5u l=192u           $ 100k

XCband4_p outp plate4p cap_cmim w=5.70u l=5.70u m=16      $ sixteen units less the slice's step at 27 C
XCband4_n outn plate4n cap_cmim w=5.70u l=5.70u m=16      $ as XCband4_p
XMband4_p plate4p band4 gnd gnd sg13_lv_nmos w=4u l=0.13u ng=1 m=192 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ sixteen units
XMband4_n plate4n band4 gnd gnd sg13_lv_nmos w=4u l=0.13u ng=1 m=192 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ sixteen units
XRband4_p plate4p vplate gnd rppd w=0.5u l=192u           $ 100k
XRband4_n plate4n vplate gnd rppd w=0.5u l=192u           $ 100k

* wiring
XWoutp outp gnd cparasitic c=15f                          $ estimated wire load
XWoutn outn gnd cparasitic c=15f                          $ estimated wire load
XWbasep basep gnd cparasitic c=3f                         $ estimated wire load
XWbasen basen gnd cparasitic c=3f                         $ estimated wire load
XWitail itail gnd cparasitic c=10f                        $ estimated wire load
XWgate4p gate4p gnd cparasitic c=3f                       $ estimated wire load
XWgate4n gate4n gnd cparasitic c=3f                       $ estimated wire load
XWvctat vctat gnd cparasitic c=10f                        $ estimated wire load
XWgate5p gate5p gnd cparasitic c=3f                       $ estimated wire load
XWgate5n gate5n gnd cparasitic c=3f                       $ estimated wire load
XWvslice vslice gnd cparasitic c=10f                      $ estimated wire load
XWslice_emitter slice_emitter gnd cparasitic c=2f          $ estimated wire load

.ends vco_core
