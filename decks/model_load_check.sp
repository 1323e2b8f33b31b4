* %{cell} CLK to Q at one slew and one load, models loaded by: %{models}
* The second CLK edge launches Q rise, the third Q fall.

%{models}
.include %{netlist}
.option noinit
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
let vmid_in = %{vdd}*%{input_pct}/100
let vrise_out = %{vdd}*%{output_rise_pct}/100
let vfall_out = %{vdd}*%{output_fall_pct}/100
let tstep = %{tstep}
let tstop = 4*%{period}
tran $&tstep $&tstop
* Q may settle high at the operating point and fall on edge 1, so the
* targets are the last Q edges rather than the first.
meas tran cell_rise trig v(clk) val=$&vmid_in rise=2 targ v(q) val=$&vrise_out rise=last
meas tran cell_fall trig v(clk) val=$&vmid_in rise=3 targ v(q) val=$&vfall_out fall=last
.endc
.end
