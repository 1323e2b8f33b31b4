* Two inverters in a row, with wiring capacitance
.subckt two_inverters A VGND VNB VPB VPWR Y
X0 mid A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 mid A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
X2 Y Mid VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X3 Y mid VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
C0 mid VGND 1e-16
C1 A out_wire 2e-17
.ends two_inverters
