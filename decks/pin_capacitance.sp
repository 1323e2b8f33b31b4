* %{cell} input capacitance of %{pin}, %{corner}

.include %{models}
.include %{netlist}
.option noinit
.temp %{temp}

.param vdd=%{vdd}

VVPWR vpwr 0 {vdd}
VVGND vgnd 0 0
VPIN %{pin_node} 0 PWL(0 0 %{rise_start} 0 %{rise_end} {vdd} %{fall_start} {vdd} %{fall_end} 0)
%{side_sources}
X1 %{pins} %{cell}

.control
set num_threads=1
tran %{tstep} %{stop}

* Charge from a running integral, because meas integ leaves out the first
* interval when from= falls on a time point, and the current jumps there.
let charge = integ(i(vpin))
meas tran rise_before find charge at=%{rise_start}
meas tran rise_after find charge at=%{rise_end}
meas tran fall_before find charge at=%{fall_start}
meas tran fall_after find charge at=%{fall_end}
let rise_charge = rise_after - rise_before
let fall_charge = fall_after - fall_before
print rise_charge fall_charge
.endc
.end
