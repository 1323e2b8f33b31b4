// Yosys's two-input NAND onto the kit's nand2_1.
module \$_NAND_ (A, B, Y);
  input A, B;
  output Y;

  sky130_fd_sc_hd__nand2_1 _TECHMAP_REPLACE_ (.A(A), .B(B), .Y(Y));
endmodule
