* %{cell} leakage in each listed state, %{corner}
* Tight abstol and gmin, because leakage at the cold corner is a few
* picoamperes.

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
let k = 0
while k < %{count}
%{level_alters}
  reset
  op
  let n = k + 1
  let supply_current_$&n = i(vvpwr)
%{output_lets}
  print supply_current_$&n
  destroy all
  let k = k + 1
end
.endc
.end
