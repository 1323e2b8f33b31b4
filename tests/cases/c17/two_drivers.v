// Two nand2_1 outputs on one net, which the SPEF writer must refuse.
module c17_top (a, b, y);
  input a, b;
  output y;

  sky130_fd_sc_hd__nand2_1 g1 (.A(a), .B(b), .Y(y));
  sky130_fd_sc_hd__nand2_1 g2 (.A(b), .B(a), .Y(y));
endmodule
