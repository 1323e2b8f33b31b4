// c17 between launch, latch, clock gate and capture registers.
module c17_top (clk, rst_n, in1, in2, in3, in6, in7, scan_in, scan_enable,
                clock_enable, data_enable, direct_in, q22, q23, direct_q);
  input clk, rst_n;
  input in1, in2, in3, in6, in7;
  input scan_in, scan_enable, clock_enable, data_enable, direct_in;
  output q22, q23, direct_q;
  wire N1, N2, N3, N6, N7, N22, N23;
  wire clk_n, gclk, latch_q, direct_launch_q, direct_latch_q;

  // LAUNCH
  sky130_fd_sc_hd__dfxtp_1 u_n1 (.CLK(clk), .D(in1), .Q(N1));
  sky130_fd_sc_hd__dfrtp_4 u_n2 (.CLK(clk), .D(in2), .RESET_B(rst_n), .Q(N2));
  sky130_fd_sc_hd__dfxtp_1 u_n3 (.CLK(clk), .D(in3), .Q(N3));
  sky130_fd_sc_hd__dfrtp_4 u_n6 (.CLK(clk), .D(in6), .RESET_B(rst_n), .Q(N6));
  sky130_fd_sc_hd__dfxtp_1 u_n7 (.CLK(clk), .D(in7), .Q(N7));

  c17 u_c17 (.N1(N1), .N2(N2), .N3(N3), .N6(N6), .N7(N7), .N22(N22), .N23(N23));

  // CLOCKS
  sky130_fd_sc_hd__clkinv_1 u_clock_inverter (.A(clk), .Y(clk_n));
  sky130_fd_sc_hd__dlclkp_2 u_clock_gate (.CLK(clk), .GATE(clock_enable), .GCLK(gclk));

  // LATCH STAGE
  sky130_fd_sc_hd__dlxtp_1 u_latch (.D(N23), .GATE(clk_n), .Q(latch_q));  // open while clk is low

  // CAPTURE
  sky130_fd_sc_hd__sdfxtp_1 u_n22 (.CLK(gclk), .D(N22), .SCD(scan_in), .SCE(scan_enable), .Q(q22));
  sky130_fd_sc_hd__edfxtp_1 u_latch_capture (.CLK(clk), .D(latch_q), .DE(data_enable), .Q(q23));

  // DIRECT PATH
  sky130_fd_sc_hd__dfxtp_1 u_direct_launch (.CLK(clk), .D(direct_in), .Q(direct_launch_q));
  sky130_fd_sc_hd__dlxtp_1 u_direct_latch (.D(direct_launch_q), .GATE(clk_n), .Q(direct_latch_q));
  sky130_fd_sc_hd__sdfxtp_1 u_direct_capture (.CLK(gclk), .D(direct_latch_q), .SCD(scan_in), .SCE(scan_enable),
                                              .Q(direct_q));
endmodule
