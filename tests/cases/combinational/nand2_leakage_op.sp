* nand2_1 supply current with A at ALEVEL V and B low, cold, one operating point

.include MODELS
.include NETLIST
.option noinit abstol=1e-16 gmin=GMIN
.temp -40

VVPWR vpwr 0 1.6
VVGND vgnd 0 0
VA a 0 ALEVEL
VB b 0 0
X1 a b vgnd vgnd vpwr vpwr y sky130_fd_sc_hd__nand2_1

.control
set num_threads=1
op
let supply = -i(vvpwr)
print supply
.endc
.end
