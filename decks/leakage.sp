* %{cell} leakage in each listed state, %{corner}
* The clock edge at 1 ns stores Q, then D and the clock move to the state's
* levels. Floating inner nodes take microseconds to settle through leakage, so
* the transient runs to %{tstop} with large steps and the supply current is
* averaged near its end. Tight abstol and gmin, because leakage at the cold
* corner is a few picoamperes.

.include %{models}
.include %{netlist}
.option noinit abstol=1e-16 gmin=1e-16
.temp %{temp}

.param vdd=%{vdd} clk_level=0 d_level=0 q_level=0

VVPWR vpwr 0 {vdd}
VVGND vgnd 0 0
VCLK %{clock_node} 0 PWL(0 0 1n 0 1.05n {vdd} 5n {vdd} 5.05n {clk_level*vdd})
VDATA %{data_node} 0 PWL(0 {q_level*vdd} 3n {q_level*vdd} 3.05n {d_level*vdd})
X1 %{pins} %{cell}

.control
set num_threads=1
compose clk_levels values %{clk_levels}
compose d_levels values %{d_levels}
compose q_levels values %{q_levels}
let k = 0
while k < length(clk_levels)
  let c = clk_levels[k]
  let dv = d_levels[k]
  let qv = q_levels[k]
  alterparam clk_level = $&c
  alterparam d_level = $&dv
  alterparam q_level = $&qv
  reset
  tran 10p %{tstop} 0 %{max_step}
  let n = k + 1
  meas tran supply_current_$&n avg i(vvpwr) from=%{window_start} to=%{tstop}
  meas tran q_$&n find v(%{out_node}) at=%{tstop}
  destroy all
  let k = k + 1
end
.endc
.end
