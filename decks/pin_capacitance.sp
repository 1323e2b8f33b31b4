* %{cell} input capacitance of %{pin}, %{corner}
* Charge drawn from the pin's source over a rising and a falling ramp,
* divided by the swing. Other inputs are held as listed.

.include %{models}
.include %{netlist}
.option noinit
.temp %{temp}

.param vdd=%{vdd} ramp=%{ramp}
.param t1=1n t2={t1 + ramp + %{settle}} t3={t2 + ramp + %{settle}}

VVPWR vpwr 0 {vdd}
VVGND vgnd 0 0
VPIN %{pin_node} 0 PWL(0 0 {t1} 0 {t1+ramp} {vdd} {t2} {vdd} {t2+ramp} 0)
%{side_sources}
X1 %{pins} %{cell}

.control
set num_threads=1
let t1 = 1n
let t2 = t1 + %{ramp} + %{settle}
let t3 = t2 + %{ramp} + %{settle}
tran %{tstep} $&t3
meas tran rise_charge integ i(vpin) from=$&t1 to=$&t2
meas tran fall_charge integ i(vpin) from=$&t2 to=$&t3
.endc
.end
