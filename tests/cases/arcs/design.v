module arcs (clk, rst_n, en, a, b, q_flop, q_reset, q_latch, gclk);
  input clk, rst_n, en, a, b;
  output q_flop, q_reset, q_latch, gclk;
  wire n1;

  sky130_fd_sc_hd__nand2_1 nand (.A(a), .B(b), .Y(n1));
  sky130_fd_sc_hd__dfxtp_1 flop (.CLK(clk), .D(n1), .Q(q_flop));
  sky130_fd_sc_hd__dfrtp_4 rflop (.CLK(clk), .D(n1), .RESET_B(rst_n), .Q(q_reset));
  sky130_fd_sc_hd__dlxtp_1 latch (.GATE(clk), .D(n1), .Q(q_latch));
  sky130_fd_sc_hd__dlclkp_2 icg (.CLK(clk), .GATE(en), .GCLK(gclk));
endmodule
