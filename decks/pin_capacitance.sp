* %{cell} input capacitance of %{pin}, %{corner}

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
let rise_end = t1 + %{ramp}
let fall_end = t2 + %{ramp}
tran %{tstep} $&t3

* Charge from a running integral, because meas integ leaves out the first
* interval when from= falls on a time point, and the current jumps there.
let charge = integ(i(vpin))
meas tran rise_start find charge at=$&t1
meas tran rise_stop find charge at=$&rise_end
meas tran fall_start find charge at=$&t2
meas tran fall_stop find charge at=$&fall_end
let rise_charge = rise_stop - rise_start
let fall_charge = fall_stop - fall_start
print rise_charge fall_charge
.endc
.end
