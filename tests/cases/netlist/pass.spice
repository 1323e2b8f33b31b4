* Pass gate and inverter, flat, with wire capacitors
.subckt case_pass A EN VGND VNB VPB VPWR Y
X0 en_b EN VGND VNB sky130_fd_pr__nfet_01v8 ad=0.11 pd=1.3 as=0.06 ps=0.7 w=0.42 l=0.15
X1 en_b EN VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.17 pd=1.8 as=0.09 ps=0.9 w=0.64 l=0.15
X2 mid EN A VNB sky130_fd_pr__special_nfet_01v8 ad=0.07 pd=0.75 as=0.07 ps=0.75 w=0.36 l=0.15
X3 mid en_b A VPB sky130_fd_pr__pfet_01v8_hvt
+ ad=0.06 pd=0.7 as=0.06 ps=0.7
+ w=0.42 l=0.15
X4 Y mid VGND VNB sky130_fd_pr__nfet_01v8 ad=0.17 pd=1.8 as=0.09 ps=0.9 w=0.65 l=0.15
X5 Y mid VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.5 as=0.14 ps=1.3 w=1 l=0.15
Cw0 A VGND 2.1e-17
Cw1 EN VNB 1.6e-16
Cw2 mid VGND 3.4e-17
Cw3 mid en_b 8.5e-18
Cw4 Y VPWR 7.7e-17
.ends
