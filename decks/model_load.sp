* %{cell} model and netlist load, with one operating point
.include %{models}
.include %{netlist}
VVPWR vpwr 0 1.8
VVGND vgnd 0 0
%{ties}
X1 %{pins} %{cell}
.control
op
echo loaded = 1
.endc
.end
