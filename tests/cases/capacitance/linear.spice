* Two plain capacitors on one input, 2 fF in all
.subckt linear_cap A VGND VPWR
C1 A VGND 1.5f
C2 A VPWR 0.5f
.ends linear_cap
