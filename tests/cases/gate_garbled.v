module small_reg(clk, d, q);
  input clk;
  wire clk;
  input d;
  wire d;
  output q;
  wire q;
  sg13g2_dfrbpq_1 _0_ (
    .CLK(clk),
    .D(d)
    .Q(q),
    .RESET_B(1'b1)
  );
endmodule
