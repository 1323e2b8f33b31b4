// Four-bit shift register for mapping onto our Liberty.
module shift_register (clk, serial_in, serial_out, taps);
  input clk, serial_in;
  output serial_out;
  output [3:0] taps;
  reg [3:0] stages;

  always @(posedge clk)
    stages <= {stages[2:0], serial_in};

  assign taps = stages;
  assign serial_out = stages[3];
endmodule
