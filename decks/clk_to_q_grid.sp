* %{cell} CLK to Q delay and slew grid, %{corner}
* Edge 1 stores a low; the second CLK edge launches Q rise, the third Q fall.
* Measures take the last Q edge, since Q may start high and fall on edge 1.
* Measure names end in 100*row + column, both counted from 1. The largest
* step shrinks with the load, so a 20 ps output edge gets a few ps.

.include %{models}
.include %{netlist}
.option noinit
.temp %{temp}

.param vdd=%{vdd}
.param slew=%{slew0} load=%{load0}
.param ramp={slew/%{ramp_share}}
.param period={1n + 3*ramp + load*4e4}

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
set slews = ( %{slews} )
set loads = ( %{loads} )
let vmid_in = %{vdd}*%{input_pct}/100
let vrise_out = %{vdd}*%{output_rise_pct}/100
let vfall_out = %{vdd}*%{output_fall_pct}/100
let vlow_rise = %{vdd}*%{slew_lower_rise_pct}/100
let vhigh_rise = %{vdd}*%{slew_upper_rise_pct}/100
let vlow_fall = %{vdd}*%{slew_lower_fall_pct}/100
let vhigh_fall = %{vdd}*%{slew_upper_fall_pct}/100
let row = 1
foreach s $slews
  let col = 1
  foreach c $loads
    alterparam slew = $s
    alterparam load = $c
    reset
    let period = 1n + 3*$s/%{ramp_share} + $c*4e4
    let tstop = 3*period + 3*$s/%{ramp_share} + 2n + $c*2e4
    let tstep = 1p + $c*2e3
    if tstep gt %{tstep}
      let tstep = %{tstep}
    end
    let k = 100*row + col
    tran $&tstep $&tstop
    meas tran cell_rise_$&k trig v(clk) val=$&vmid_in rise=2 targ v(q) val=$&vrise_out rise=last
    meas tran cell_fall_$&k trig v(clk) val=$&vmid_in rise=3 targ v(q) val=$&vfall_out fall=last
    meas tran rise_transition_$&k trig v(q) val=$&vlow_rise rise=last targ v(q) val=$&vhigh_rise rise=last
    meas tran fall_transition_$&k trig v(q) val=$&vhigh_fall fall=last targ v(q) val=$&vlow_fall fall=last
    destroy all
    let col = col + 1
  end
  let row = row + 1
end
.endc
.end
