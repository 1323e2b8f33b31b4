* %{cell} model and netlist load only
.include %{models}
.include %{netlist}
.control
echo loaded = 1
.endc
.end
