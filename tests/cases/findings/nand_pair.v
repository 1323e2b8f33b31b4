// Two launch registers into one capture register through a nand2_1, under c17's module name so that link_script links it.
module c17_top (clk, a, b, q);
  input clk, a, b;
  output q;
  wire launch_a, launch_b, gate_y;

  sky130_fd_sc_hd__dfxtp_1 u_launch_a (.CLK(clk), .D(a), .Q(launch_a));
  sky130_fd_sc_hd__dfxtp_1 u_launch_b (.CLK(clk), .D(b), .Q(launch_b));
  sky130_fd_sc_hd__nand2_1 u_gate (.A(launch_a), .B(launch_b), .Y(gate_y));
  sky130_fd_sc_hd__dfxtp_1 u_capture (.CLK(clk), .D(gate_y), .Q(q));
endmodule
