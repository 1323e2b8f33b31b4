* %{cell} CLK to Q delay and slew grid, %{corner}

.include %{models}
.include %{netlist}
.option noinit %{options}
.temp %{temp}

.param vdd=%{vdd}
.param ramp=%{ramp} load=%{load} period=%{period}

VVPWR vpwr 0 {vdd}
VVGND vgnd 0 0
VCLK clk 0 PWL(0 0 {period} 0 {period+ramp} {vdd} {1.5*period} {vdd} {1.5*period+ramp} 0
+ {2*period} 0 {2*period+ramp} {vdd} {2.5*period} {vdd} {2.5*period+ramp} 0
+ {3*period} 0 {3*period+ramp} {vdd})
VD d 0 PWL(0 0 {1.7*period} 0 {1.7*period+ramp} {vdd} {2.7*period} {vdd} {2.7*period+ramp} 0)
X1 %{pins} %{cell}
CLOAD q 0 {load}

.control
set num_threads=1

* SCHEDULE, ONE ENTRY A GRID POINT
compose labels values %{labels}
compose ramps values %{ramps}
compose loads values %{loads}
compose periods values %{periods}
compose stops values %{stops}
compose time_steps values %{time_steps}

let vmid_in = %{vdd}*%{input_pct}/100
let vrise_out = %{vdd}*%{output_rise_pct}/100
let vfall_out = %{vdd}*%{output_fall_pct}/100
let vlow_rise = %{vdd}*%{slew_lower_rise_pct}/100
let vhigh_rise = %{vdd}*%{slew_upper_rise_pct}/100
let vlow_fall = %{vdd}*%{slew_lower_fall_pct}/100
let vhigh_fall = %{vdd}*%{slew_upper_fall_pct}/100
let i = 0
while i < length(labels)
  let k = labels[i]
  let value = ramps[i]
  alterparam ramp = $&value
  let value = loads[i]
  alterparam load = $&value
  let value = periods[i]
  alterparam period = $&value
  let tstop = stops[i]
  let tstep = time_steps[i]
  reset
  tran $&tstep $&tstop

  * Q may start high and fall on edge 1, so the last edge is measured
  meas tran cell_rise_$&k trig v(clk) val=$&vmid_in rise=2 targ v(q) val=$&vrise_out rise=last
  meas tran cell_fall_$&k trig v(clk) val=$&vmid_in rise=3 targ v(q) val=$&vfall_out fall=last
  meas tran rise_transition_$&k trig v(q) val=$&vlow_rise rise=last targ v(q) val=$&vhigh_rise rise=last
  meas tran fall_transition_$&k trig v(q) val=$&vhigh_fall fall=last targ v(q) val=$&vlow_fall fall=last
  destroy all
  let i = i + 1
end
.endc
.end
