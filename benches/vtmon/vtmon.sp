* vtmon bench

.include "header.spice"
.include "cells.spice"

* stimulus levels
.param threshold_low=0.35 threshold_high=0.85 inset=0.03 step=0.2
.param ramp_span=0.1 ramp_time=40u
.param ripple_fast=0.3 frequency_fast=4.2e9 ripple_slow=0.02 frequency_slow=150e6
.csparam vdd_level={vdd}
.csparam threshold_low={threshold_low}
.csparam threshold_high={threshold_high}
.csparam inset={inset}
.csparam step={step}
.csparam ramp_span={ramp_span}
.csparam ramp_time={ramp_time}
.csparam ripple_fast={ripple_fast}
.csparam frequency_fast={frequency_fast}
.csparam ripple_slow={ripple_slow}
.csparam frequency_slow={frequency_slow}

* supply
vvdd vdd 0 {vdd}

* bandgap level as cpbias gives it, 60 kOhm and 1 pF
vvref vref_source 0 0.6
xr_vref vref_source vref 0 rppd w=0.5u l=123.4u
xc_vref vref 0 cap_cmim w=26u l=26u

* vtune as a level, a move and a ripple in series
vlevel vtune_level 0 0.6
vmove vtune_move vtune_level pwl(0 0 1u 0)
vripple vtune vtune_move sin(0 0 1e9)

* cell and the logic's inputs
xvtmon vdd 0 vtune vref low high vtmon
xlow_load low 0 cparasitic c=5f
xhigh_load high 0 cparasitic c=5f

.control
set noaskquit
setplot const
let half = vdd_level / 2
print vdd_level

* measure the DC currents below, inside and above the window
let level_below = 0.2
let level_inside = 0.6
let level_above = 1.0
foreach place below inside above
  setplot const
  let level = level_{$place}
  alter vlevel dc = $&level
  op
  let supply_current_{$place} = -i(vvdd)
  let vtune_current_{$place} = i(vlevel)
  let vref_current_{$place} = i(vvref)
  print supply_current_{$place} vtune_current_{$place} vref_current_{$place}
end

* ramp slowly through each threshold and back
setplot const
let low_bottom = threshold_low - ramp_span / 2
let low_top = threshold_low + ramp_span / 2
let high_bottom = threshold_high - ramp_span / 2
let high_top = threshold_high + ramp_span / 2
let low_up = 2e-6
let low_peak = low_up + ramp_time
let low_down = low_peak + ramp_time
let high_jump = low_down + 2e-6
let high_up = low_down + 4e-6
let high_peak = high_up + ramp_time
let high_down = high_peak + ramp_time
let ramp_stop = high_down + 2e-6
alter vlevel dc = 0
alter @vmove[pwl] = [ 0 $&low_bottom $&low_up $&low_bottom $&low_peak $&low_top $&low_down $&low_bottom $&high_jump $&high_bottom $&high_up $&high_bottom $&high_peak $&high_top $&high_down $&high_bottom ]
tran 10n $&ramp_stop 0 20n
meas tran low_clear_v find v(vtune) when v(low)=$&half fall=1
meas tran low_set_v find v(vtune) when v(low)=$&half rise=1
meas tran high_set_v find v(vtune) when v(high)=$&half rise=1
meas tran high_clear_v find v(vtune) when v(high)=$&half fall=1

* step across each threshold both ways
setplot const
let low_above = threshold_low + step / 2
let low_below = threshold_low - step / 2
let high_above = threshold_high + step / 2
let high_below = threshold_high - step / 2
let edge = 1e-9
let low_set_at = 2e-6
let low_clear_at = 4e-6
let high_move_at = 6e-6
let high_set_at = 8e-6
let high_clear_at = 10e-6
let step_stop = 12e-6
let low_set_end = low_set_at + edge
let low_clear_end = low_clear_at + edge
let high_move_end = high_move_at + edge
let high_set_end = high_set_at + edge
let high_clear_end = high_clear_at + edge
alter @vmove[pwl] = [ 0 $&low_above $&low_set_at $&low_above $&low_set_end $&low_below $&low_clear_at $&low_below $&low_clear_end $&low_above $&high_move_at $&low_above $&high_move_end $&high_below $&high_set_at $&high_below $&high_set_end $&high_above $&high_clear_at $&high_above $&high_clear_end $&high_below ]

* Split the charge into vtune at each step. The first 30 ns charge the filter and the gates,
* and all that follows, up to 1.9 us, is the comparator's own switching.
foreach name low_set low_clear high_set high_clear
  let {$name}_load_from = {$name}_at - 1e-9
  let {$name}_load_to = {$name}_at + 30e-9
  let {$name}_kick_to = {$name}_at + 1.9e-6
end
tran 100p $&step_stop 0 1n
meas tran low_set_delay trig v(vtune) val=$&threshold_low fall=1 targ v(low) val=$&half rise=1
meas tran low_clear_delay trig v(vtune) val=$&threshold_low rise=1 targ v(low) val=$&half fall=1
meas tran high_set_delay trig v(vtune) val=$&threshold_high rise=1 targ v(high) val=$&half rise=1
meas tran high_clear_delay trig v(vtune) val=$&threshold_high fall=1 targ v(high) val=$&half fall=1
set step_plot = $curplot
foreach name low_set low_clear high_set high_clear
  setplot const
  let load_from = {$name}_load_from
  let load_to = {$name}_load_to
  let kick_to = {$name}_kick_to
  setplot $step_plot
  meas tran {$name}_load_charge integ i(vlevel) from=$&load_from to=$&load_to
  meas tran {$name}_kick_charge integ i(vlevel) from=$&load_to to=$&kick_to
end
meas tran vref_max max v(vref) from=1e-6 to=$&step_stop
meas tran vref_min min v(vref) from=1e-6 to=$&step_stop

* ripple at 4.2 GHz and at 150 MHz, at mid-window and 30 mV inside each threshold
alter @vmove[pwl] = [ 0 0 1e-6 0 ]
setplot const
let level_mid = (threshold_low + threshold_high) / 2
let level_low = threshold_low + inset
let level_high = threshold_high - inset
let ripple_stop = 1e-6
foreach speed fast slow
  setplot const
  let amplitude = ripple_{$speed}
  let frequency = frequency_{$speed}
  let max_step = 1 / frequency / 20
  alter @vripple[sin] = [ 0 $&amplitude $&frequency ]
  foreach place mid low high
    setplot const
    let level = level_{$place}
    alter vlevel dc = $&level
    tran $&max_step $&ripple_stop 0 $&max_step
    meas tran ripple_{$speed}_{$place}_low max v(low) from=20e-9 to=$&ripple_stop
    meas tran ripple_{$speed}_{$place}_high max v(high) from=20e-9 to=$&ripple_stop
    meas tran ripple_{$speed}_{$place}_swing pp v(vtune) from=20e-9 to=$&ripple_stop
  end
end
.endc
.end
