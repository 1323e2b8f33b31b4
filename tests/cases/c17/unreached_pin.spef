*SPEF "IEEE 1481-1998"
*DESIGN "c17_top"
*DATE ""
*VENDOR "dicorel"
*PROGRAM "dicorel::design::spef_text, N11 resistor to g19:B removed"
*VERSION "0.1"
*DESIGN_FLOW "NAME_SCOPE LOCAL"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*D_NET clk 0.005500
*CONN
*P clk I
*I u_clock_gate:CLK I *D sky130_fd_sc_hd__dlclkp_2
*I u_clock_inverter:A I *D sky130_fd_sc_hd__clkinv_1
*I u_direct_launch:CLK I *D sky130_fd_sc_hd__dfxtp_1
*I u_latch_capture:CLK I *D sky130_fd_sc_hd__edfxtp_1
*I u_n1:CLK I *D sky130_fd_sc_hd__dfxtp_1
*I u_n2:CLK I *D sky130_fd_sc_hd__dfrtp_4
*I u_n3:CLK I *D sky130_fd_sc_hd__dfxtp_1
*I u_n6:CLK I *D sky130_fd_sc_hd__dfrtp_4
*I u_n7:CLK I *D sky130_fd_sc_hd__dfxtp_1
*CAP
1 clk 0.005500
*RES
1 clk u_clock_gate:CLK 0.001
2 clk u_clock_inverter:A 0.001
3 clk u_direct_launch:CLK 0.001
4 clk u_latch_capture:CLK 0.001
5 clk u_n1:CLK 0.001
6 clk u_n2:CLK 0.001
7 clk u_n3:CLK 0.001
8 clk u_n6:CLK 0.001
9 clk u_n7:CLK 0.001
*END

*D_NET clk_n 0.002000
*CONN
*I u_clock_inverter:Y O *D sky130_fd_sc_hd__clkinv_1
*I u_direct_latch:GATE I *D sky130_fd_sc_hd__dlxtp_1
*I u_latch:GATE I *D sky130_fd_sc_hd__dlxtp_1
*CAP
1 u_clock_inverter:Y 0.002000
*RES
1 u_clock_inverter:Y u_direct_latch:GATE 0.001
2 u_clock_inverter:Y u_latch:GATE 0.001
*END

*D_NET clock_enable 0.001500
*CONN
*P clock_enable I
*I u_clock_gate:GATE I *D sky130_fd_sc_hd__dlclkp_2
*CAP
1 clock_enable 0.001500
*RES
1 clock_enable u_clock_gate:GATE 0.001
*END

*D_NET data_enable 0.001500
*CONN
*P data_enable I
*I u_latch_capture:DE I *D sky130_fd_sc_hd__edfxtp_1
*CAP
1 data_enable 0.001500
*RES
1 data_enable u_latch_capture:DE 0.001
*END

*D_NET direct_in 0.001500
*CONN
*P direct_in I
*I u_direct_launch:D I *D sky130_fd_sc_hd__dfxtp_1
*CAP
1 direct_in 0.001500
*RES
1 direct_in u_direct_launch:D 0.001
*END

*D_NET direct_latch_q 0.001500
*CONN
*I u_direct_latch:Q O *D sky130_fd_sc_hd__dlxtp_1
*I u_direct_capture:D I *D sky130_fd_sc_hd__sdfxtp_1
*CAP
1 u_direct_latch:Q 0.001500
*RES
1 u_direct_latch:Q u_direct_capture:D 0.001
*END

*D_NET direct_launch_q 0.001500
*CONN
*I u_direct_launch:Q O *D sky130_fd_sc_hd__dfxtp_1
*I u_direct_latch:D I *D sky130_fd_sc_hd__dlxtp_1
*CAP
1 u_direct_launch:Q 0.001500
*RES
1 u_direct_launch:Q u_direct_latch:D 0.001
*END

*D_NET direct_q 0.001500
*CONN
*I u_direct_capture:Q O *D sky130_fd_sc_hd__sdfxtp_1
*P direct_q O
*CAP
1 u_direct_capture:Q 0.001500
*RES
1 u_direct_capture:Q direct_q 0.001
*END

*D_NET gclk 0.002000
*CONN
*I u_clock_gate:GCLK O *D sky130_fd_sc_hd__dlclkp_2
*I u_direct_capture:CLK I *D sky130_fd_sc_hd__sdfxtp_1
*I u_n22:CLK I *D sky130_fd_sc_hd__sdfxtp_1
*CAP
1 u_clock_gate:GCLK 0.002000
*RES
1 u_clock_gate:GCLK u_direct_capture:CLK 0.001
2 u_clock_gate:GCLK u_n22:CLK 0.001
*END

*D_NET in1 0.001500
*CONN
*P in1 I
*I u_n1:D I *D sky130_fd_sc_hd__dfxtp_1
*CAP
1 in1 0.001500
*RES
1 in1 u_n1:D 0.001
*END

*D_NET in2 0.001500
*CONN
*P in2 I
*I u_n2:D I *D sky130_fd_sc_hd__dfrtp_4
*CAP
1 in2 0.001500
*RES
1 in2 u_n2:D 0.001
*END

*D_NET in3 0.001500
*CONN
*P in3 I
*I u_n3:D I *D sky130_fd_sc_hd__dfxtp_1
*CAP
1 in3 0.001500
*RES
1 in3 u_n3:D 0.001
*END

*D_NET in6 0.001500
*CONN
*P in6 I
*I u_n6:D I *D sky130_fd_sc_hd__dfrtp_4
*CAP
1 in6 0.001500
*RES
1 in6 u_n6:D 0.001
*END

*D_NET in7 0.001500
*CONN
*P in7 I
*I u_n7:D I *D sky130_fd_sc_hd__dfxtp_1
*CAP
1 in7 0.001500
*RES
1 in7 u_n7:D 0.001
*END

*D_NET latch_q 0.001500
*CONN
*I u_latch:Q O *D sky130_fd_sc_hd__dlxtp_1
*I u_latch_capture:D I *D sky130_fd_sc_hd__edfxtp_1
*CAP
1 u_latch:Q 0.001500
*RES
1 u_latch:Q u_latch_capture:D 0.001
*END

*D_NET N1 0.001500
*CONN
*I u_n1:Q O *D sky130_fd_sc_hd__dfxtp_1
*I g10:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 u_n1:Q 0.001500
*RES
1 u_n1:Q g10:B 0.001
*END

*D_NET N2 0.001500
*CONN
*I u_n2:Q O *D sky130_fd_sc_hd__dfrtp_4
*I g16:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 u_n2:Q 0.001500
*RES
1 u_n2:Q g16:A 0.001
*END

*D_NET N3 0.002000
*CONN
*I u_n3:Q O *D sky130_fd_sc_hd__dfxtp_1
*I g10:A I *D sky130_fd_sc_hd__nand2_1
*I g11:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 u_n3:Q 0.002000
*RES
1 u_n3:Q g10:A 0.001
2 u_n3:Q g11:A 0.001
*END

*D_NET N6 0.001500
*CONN
*I u_n6:Q O *D sky130_fd_sc_hd__dfrtp_4
*I g11:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 u_n6:Q 0.001500
*RES
1 u_n6:Q g11:B 0.001
*END

*D_NET N7 0.001500
*CONN
*I u_n7:Q O *D sky130_fd_sc_hd__dfxtp_1
*I g19:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 u_n7:Q 0.001500
*RES
1 u_n7:Q g19:A 0.001
*END

*D_NET N10 0.001500
*CONN
*I g10:Y O *D sky130_fd_sc_hd__nand2_1
*I g22:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 g10:Y 0.001500
*RES
1 g10:Y g22:A 0.001
*END

*D_NET N11 0.002000
*CONN
*I g11:Y O *D sky130_fd_sc_hd__nand2_1
*I g16:B I *D sky130_fd_sc_hd__nand2_1
*I g19:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 g11:Y 0.002000
*RES
1 g11:Y g16:B 0.001
*END

*D_NET N16 0.002000
*CONN
*I g16:Y O *D sky130_fd_sc_hd__nand2_1
*I g22:B I *D sky130_fd_sc_hd__nand2_1
*I g23:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 g16:Y 0.002000
*RES
1 g16:Y g22:B 0.001
2 g16:Y g23:A 0.001
*END

*D_NET N19 0.001500
*CONN
*I g19:Y O *D sky130_fd_sc_hd__nand2_1
*I g23:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 g19:Y 0.001500
*RES
1 g19:Y g23:B 0.001
*END

*D_NET N22 0.001500
*CONN
*I g22:Y O *D sky130_fd_sc_hd__nand2_1
*I u_n22:D I *D sky130_fd_sc_hd__sdfxtp_1
*CAP
1 g22:Y 0.001500
*RES
1 g22:Y u_n22:D 0.001
*END

*D_NET N23 0.001500
*CONN
*I g23:Y O *D sky130_fd_sc_hd__nand2_1
*I u_latch:D I *D sky130_fd_sc_hd__dlxtp_1
*CAP
1 g23:Y 0.001500
*RES
1 g23:Y u_latch:D 0.001
*END

*D_NET q22 0.001500
*CONN
*I u_n22:Q O *D sky130_fd_sc_hd__sdfxtp_1
*P q22 O
*CAP
1 u_n22:Q 0.001500
*RES
1 u_n22:Q q22 0.001
*END

*D_NET q23 0.001500
*CONN
*I u_latch_capture:Q O *D sky130_fd_sc_hd__edfxtp_1
*P q23 O
*CAP
1 u_latch_capture:Q 0.001500
*RES
1 u_latch_capture:Q q23 0.001
*END

*D_NET rst_n 0.002000
*CONN
*P rst_n I
*I u_n2:RESET_B I *D sky130_fd_sc_hd__dfrtp_4
*I u_n6:RESET_B I *D sky130_fd_sc_hd__dfrtp_4
*CAP
1 rst_n 0.002000
*RES
1 rst_n u_n2:RESET_B 0.001
2 rst_n u_n6:RESET_B 0.001
*END

*D_NET scan_enable 0.002000
*CONN
*P scan_enable I
*I u_direct_capture:SCE I *D sky130_fd_sc_hd__sdfxtp_1
*I u_n22:SCE I *D sky130_fd_sc_hd__sdfxtp_1
*CAP
1 scan_enable 0.002000
*RES
1 scan_enable u_direct_capture:SCE 0.001
2 scan_enable u_n22:SCE 0.001
*END

*D_NET scan_in 0.002000
*CONN
*P scan_in I
*I u_direct_capture:SCD I *D sky130_fd_sc_hd__sdfxtp_1
*I u_n22:SCD I *D sky130_fd_sc_hd__sdfxtp_1
*CAP
1 scan_in 0.002000
*RES
1 scan_in u_direct_capture:SCD 0.001
2 scan_in u_n22:SCD 0.001
*END
