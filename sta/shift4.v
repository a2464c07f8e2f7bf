// Four-bit shift register
module shift4 (
  input  wire       clk,
  input  wire       d,
  output reg  [3:0] q
);

  // shift d in at bit 0
  always @(posedge clk)
    q <= {q[2:0], d};

endmodule
