* %{cell} %{input} to %{out} delay and slew grid, %{corner}

.include %{models}
.include %{netlist}
.option noinit %{options}
.temp %{temp}

.param vdd=%{vdd}
.param ramp=0.1n load=1f t1=1n t2=2n

VVPWR vpwr 0 {vdd}
VVGND vgnd 0 0
VIN %{input_node} 0 PWL(0 0 {t1} 0 {t1+ramp} {vdd} {t2} {vdd} {t2+ramp} 0)
%{side_sources}
X1 %{pins} %{cell}
CLOAD %{out_node} 0 {load}

.control
set num_threads=1
compose labels values %{labels}
compose ramps values %{ramps}
compose loads values %{loads}
compose rises values %{rises}
compose falls values %{falls}
compose stops values %{stops}
compose time_steps values %{time_steps}
compose max_steps values %{max_steps}

let vin_rise = %{vdd}*%{input_rise_pct}/100
let vin_fall = %{vdd}*%{input_fall_pct}/100
let vout_rise = %{vdd}*%{output_rise_pct}/100
let vout_fall = %{vdd}*%{output_fall_pct}/100
let vlow_rise = %{vdd}*%{slew_lower_rise_pct}/100
let vhigh_rise = %{vdd}*%{slew_upper_rise_pct}/100
let vlow_fall = %{vdd}*%{slew_lower_fall_pct}/100
let vhigh_fall = %{vdd}*%{slew_upper_fall_pct}/100

* The largest step is the point's time step but at least 5 ps, because
* with 2 ps ngspice stops with "Timestep too small" where a 1.5 ns input
* ramp leaves a long flat stretch (A to Y, hot, 0.5 fF).
* State is created here, in the const plot, because a vector first made
* after a tran lives in that tran's plot and goes with destroy all.
let k = 0
let value = 0
let tstop = 0
let tstep = 0
let tmax = 0

let i = 0
while i < length(labels)
  let k = labels[i]
  let value = ramps[i]
  alterparam ramp = $&value
  let value = loads[i]
  alterparam load = $&value
  let value = rises[i]
  alterparam t1 = $&value
  let value = falls[i]
  alterparam t2 = $&value
  let tstop = stops[i]
  let tstep = time_steps[i]
  let tmax = max_steps[i]
  reset
  tran $&tstep $&tstop 0 $&tmax
  meas tran cell_%{after_rise}_$&k trig v(%{input_node}) val=$&vin_rise rise=1 targ v(%{out_node}) val=$&vout_%{after_rise} %{after_rise}=1
  meas tran cell_%{after_fall}_$&k trig v(%{input_node}) val=$&vin_fall fall=1 targ v(%{out_node}) val=$&vout_%{after_fall} %{after_fall}=1
  meas tran rise_transition_$&k trig v(%{out_node}) val=$&vlow_rise rise=1 targ v(%{out_node}) val=$&vhigh_rise rise=1
  meas tran fall_transition_$&k trig v(%{out_node}) val=$&vhigh_fall fall=1 targ v(%{out_node}) val=$&vlow_fall fall=1
  destroy all
  let i = i + 1
end
.endc
.end
