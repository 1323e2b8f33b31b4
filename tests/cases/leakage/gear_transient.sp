* %{cell} leakage in one state by a long gear transient, %{corner}

.include %{models}
.include %{netlist}
.option noinit abstol=1e-16 gmin=1e-16 method=gear
.temp %{temp}

.param vdd=%{vdd} clk_level=%{clk_level} d_level=%{d_level} q_level=%{q_level}

VVPWR vpwr 0 {vdd}
VVGND vgnd 0 0
VCLK %{clock_node} 0 PWL(0 0 1n 0 1.05n {vdd} 5n {vdd} 5.05n {clk_level*vdd})
VDATA %{data_node} 0 PWL(0 {q_level*vdd} 3n {q_level*vdd} 3.05n {d_level*vdd})
X1 %{pins} %{cell}

.control
set num_threads=1
tran 10p %{tstop} 0 %{max_step}
meas tran supply_current avg i(vvpwr) from=%{window_start} to=%{tstop}
meas tran q find v(%{out_node}) at=%{tstop}
.endc
.end
