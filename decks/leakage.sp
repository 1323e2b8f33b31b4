* %{cell} leakage in each listed state, %{corner}
* Tight abstol and gmin, because leakage at the cold corner is a few
* picoamperes. Each state is solved a decade of gmin lower until two readings agree.

.include %{models}
.include %{netlist}
.option noinit abstol=1e-16 gmin=1e-16
.temp %{temp}

.param vdd=%{vdd} clk_level=0 d_level=0 q_level=0 held=0
%{side_params}

* The operating point takes each source at time zero, so held=1 starts the
* sources at the state's levels.
.param clk_start={held ? clk_level*vdd : 0}
.param data_start={held ? d_level*vdd : q_level*vdd}

* Seeds are the inner nodes at the end of the store transient, because an
* unseeded operating point may pick either state of each latch.
.param %{seed_params}
.nodeset %{nodesets}

VVPWR vpwr 0 {vdd}
VVGND vgnd 0 0
VCLK %{clock_node} 0 PWL(0 {clk_start} 1n {clk_start} 1.05n {vdd} 5n {vdd} 5.05n {clk_level*vdd})
VDATA %{data_node} 0 PWL(0 {data_start} 3n {data_start} 3.05n {d_level*vdd})
%{side_sources}
X1 %{pins} %{cell}

.control
set num_threads=1
compose clk_levels values %{clk_levels}
compose d_levels values %{d_levels}
compose q_levels values %{q_levels}
compose gmins values %{gmins}
%{side_vectors}
let k = 0
while k < length(clk_levels)
  let c = clk_levels[k]
  let dv = d_levels[k]
  let qv = q_levels[k]
  alterparam clk_level = $&c
  alterparam d_level = $&dv
  alterparam q_level = $&qv
%{side_alters}

  * store
  alterparam held = 0
  reset
  tran %{tstep} %{store_time}
  let seed_index = 0
  foreach node %{inner_nodes}
    let seed_index = seed_index + 1
    let seed = v(x1.$node)[length(time) - 1]
    alterparam seed_$&seed_index = $&seed
  end

  * hold at the state's levels, one operating point a gmin until two agree
  alterparam held = 1
  destroy all
  let g = 0
  set previous = 0
  while g < length(gmins)
    let gmin_value = gmins[g]
    reset
    option gmin=$&gmin_value
    op
    let reading = 100*(k + 1) + g + 1
    let supply_current_$&reading = i(vvpwr)
    let q_$&reading = v(%{out_node})
    print supply_current_$&reading q_$&reading
    if g > 0
      let change = abs(i(vvpwr) - ($previous))
      if change <= %{agreement}*abs(i(vvpwr))
        destroy all
        break
      end
    end
    let present = i(vvpwr)
    set previous = "$&present"
    destroy all
    let g = g + 1
  end
  let k = k + 1
end
.endc
.end
