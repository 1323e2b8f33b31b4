* 1 fF on the input, and 2 fF that charges through a diode and keeps its charge
.subckt rectified_cap A VGND VPWR
C1 A VGND 1f
D1 A stored rectifier
C2 stored VGND 2f
.model rectifier d(is=1e-12 n=1)
.ends rectified_cap
