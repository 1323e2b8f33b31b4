* %{cell} leakage in each listed state, %{corner}
* Tight abstol and gmin, because leakage at the cold corner is a few
* picoamperes. Each state is solved a decade of gmin lower until two readings agree.

.include %{models}
.include %{netlist}
.option noinit abstol=1e-16 gmin=1e-16
.temp %{temp}

.param vdd=%{vdd} %{level_params}

VVPWR vpwr 0 {vdd}
VVGND vgnd 0 0
%{input_sources}
X1 %{pins} %{cell}

.control
set num_threads=1
%{level_vectors}
compose gmins values %{gmins}
let k = 0
while k < %{count}
%{level_alters}
  let g = 0
  set previous = 0
  while g < length(gmins)
    let gmin_value = gmins[g]
    reset
    option gmin=$&gmin_value
    op
    let reading = 100*(k + 1) + g + 1
    let supply_current_$&reading = i(vvpwr)
%{output_lets}
    print supply_current_$&reading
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
