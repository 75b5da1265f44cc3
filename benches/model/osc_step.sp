* Oscillator vtune step

.include "header.spice"
.include "cells.spice"
* ngspice expands $PDK_ROOT here, so the kit's own standard cell netlist is read in place
.include "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
.options method=trap

* point and step, a vtune_step of 0 giving the reference run
* The step comes 30 ns after the start, because the reference run settles alike and takes out
* the rest. 175 ns after the step are needed to read a slow pole of a few hundred ns.
.param band=15 amp=11
.param vtune_start=0.575 vtune_step=0.05
.param step_time=30n stop_time=205n
.param frequency=4.2e9 steps_per_cycle=50

* code bits
.param band4={floor(band/16)-2*floor(band/32)} band3={floor(band/8)-2*floor(band/16)}
.param band2={floor(band/4)-2*floor(band/8)} band1={floor(band/2)-2*floor(band/4)}
.param band0={band-2*floor(band/2)}
.param amp4={floor(amp/16)-2*floor(amp/32)} amp3={floor(amp/8)-2*floor(amp/16)}
.param amp2={floor(amp/4)-2*floor(amp/8)} amp1={floor(amp/2)-2*floor(amp/4)}
.param amp0={amp-2*floor(amp/2)}

.csparam step_size={1/(frequency*steps_per_cycle)}
.csparam stop_time={stop_time}

* supplies
Vcc_osc vcc_osc 0 {vcc}
Vcc_det vcc_det 0 {vcc}
Vcc_div2 vcc_div2 0 {vcc}
Vdd vdd 0 {vdd}

* The filter's last section is left out to avoid adding its own lag. The source of about 110 ohm
* moves the varactors' channels within a fraction of a nanosecond.
Vtune_source tune_source 0 pwl(0 {vtune_start} {step_time} {vtune_start}
+ {step_time+1n} {vtune_start+vtune_step})
XRtune tune_source vtune 0 rppd w=5u l=1.9u

* static codes, each through the 1k output resistance of a logic driver
Vband4 level_band4 0 {vdd*band4}
XRband4 level_band4 band4 0 rppd w=0.5u l=1.9u
Vband3 level_band3 0 {vdd*band3}
XRband3 level_band3 band3 0 rppd w=0.5u l=1.9u
Vband2 level_band2 0 {vdd*band2}
XRband2 level_band2 band2 0 rppd w=0.5u l=1.9u
Vband1 level_band1 0 {vdd*band1}
XRband1 level_band1 band1 0 rppd w=0.5u l=1.9u
Vband0 level_band0 0 {vdd*band0}
XRband0 level_band0 band0 0 rppd w=0.5u l=1.9u
Vamp4 level_amp4 0 {vdd*amp4}
XRamp4 level_amp4 amp4 0 rppd w=0.5u l=1.9u
Vamp3 level_amp3 0 {vdd*amp3}
XRamp3 level_amp3 amp3 0 rppd w=0.5u l=1.9u
Vamp2 level_amp2 0 {vdd*amp2}
XRamp2 level_amp2 amp2 0 rppd w=0.5u l=1.9u
Vamp1 level_amp1 0 {vdd*amp1}
XRamp1 level_amp1 amp1 0 rppd w=0.5u l=1.9u
Vamp0 level_amp0 0 {vdd*amp0}
XRamp0 level_amp0 amp0 0 rppd w=0.5u l=1.9u

* oscillator, coil, tail and detector
Xcoil outp outn vcc_osc coil
Xvco vcc_osc 0 vtune band4 band3 band2 band1 band0 itail outp outn vco_core
Xtail vcc_osc 0 amp4 amp3 amp2 amp1 amp0 ibias itail vco_tail
XCibias ibias 0 cap_cmim w=40.8u l=40.8u
Xdet vcc_det vdd 0 outp outn amp_hi ampdet
Xamp_hi_load amp_hi_buffered amp_hi vdd 0 sg13g2_buf_1

* divider, its outputs loaded as by the output buffer and the first MMD cell
Xdiv2 vcc_div2 0 outp outn ip in qp qn div2
XCobuf_p ip 0 cparasitic c=50f
XCobuf_n in 0 cparasitic c=50f
XCmmd_p qp 0 cap_cmim w=4.45u l=4.45u
XCmmd_n qn 0 cap_cmim w=4.45u l=4.45u
XWmmd_p qp 0 cparasitic c=10f
XWmmd_n qn 0 cparasitic c=10f

* The pair is symmetric, so a 20 mV offset on one base starts it.
.ic v(xvco.basep)={0.6*vcc+0.02}

.control
save v(outp) v(outn) i(vtune_source)
tran $&step_size $&stop_time 0 $&step_size
let span = time[length(time) - 1] / stop_time
echo "@ span $&span"

* write the tank voltage and the current into vtune after a line with the planned stop, which
* the reader checks
if span > 0.9999
  let vd = v(outp) - v(outn)
  let iv = -i(vtune_source)
  echo "# stop_time $&stop_time" > tank_voltage.txt
  set appendwrite
  set wr_singlescale
  set wr_vecnames
  option numdgt=12
  wrdata tank_voltage.txt vd iv
  echo "@ done"
end
.endc
.end
