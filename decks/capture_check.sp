* %{cell} capture at one data offset, %{corner}
* Plain waveforms with absolute times; Q is read at the end and at a
* fixed time after the clock edge.

.include %{models}
.include %{netlist}
.option noinit
.temp %{temp}

VVPWR vpwr 0 %{vdd}
VVGND vgnd 0 0
VCLK clk 0 PWL(%{clock_pwl})
VDATA %{data_node} 0 PWL(%{data_pwl})
%{side_sources}
X1 %{pins} %{cell}
CLOAD q 0 %{load}

.control
set num_threads=1
tran %{tstep} %{tstop}
meas tran q_end find v(q) at=%{t_end}
meas tran q_before find v(q) at=%{t_edge}
meas tran q_after find v(q) at=%{t_check}
.endc
.end
