*SPEF "IEEE 1481-1998"
*DESIGN "arcs"
*DATE "0"
*VENDOR "dicorel"
*PROGRAM "dicorel"
*VERSION "0"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*PORTS
a I
b I
clk I
rst_n I
en I
q_flop O
q_reset O
q_latch O
gclk O

*D_NET n1 3.5
*CONN
*I nand:Y O
*I flop:D I
*I rflop:D I
*I latch:D I
*CAP
1 nand:Y 3.5
*RES
1 nand:Y flop:D 0.001
2 nand:Y rflop:D 0.001
3 nand:Y latch:D 0.001
*END

*D_NET q_flop 1.2
*CONN
*I flop:Q O
*P q_flop O
*CAP
1 flop:Q 1.2
*RES
1 flop:Q q_flop 0.001
*END
