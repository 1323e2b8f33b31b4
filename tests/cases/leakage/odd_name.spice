* An inner node whose name is not a plain word
.subckt odd_name A VGND VNB VPB VPWR Y
X0 a_10_20# A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 Y a_10_20# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
.ends odd_name
