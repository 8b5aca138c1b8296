module small_reg(clk, rst_n, d, q, q_n, flag);
  input clk;
  wire clk;
  input rst_n;
  wire rst_n;
  input [1:0] d;
  wire [1:0] d;
  output [1:0] q;
  wire [1:0] q;
  output q_n;
  wire q_n;
  output flag;
  wire flag;
  wire _0_;
  wire \held.bit ;
  sg13g2_nand2_1 _1_ (
    .A(d[0]),
    .B(d[1]),
    .Y(_0_)
  );
  /* flops */
  sg13g2_dfrbpq_1 _2_ (
    .CLK(clk),
    .D(_0_),
    .Q(q[0]),
    .RESET_B(rst_n)
  );
  sg13g2_dfrbp_1 \bank.flop  (
    .CLK(clk),
    .D(d[1]),
    .Q(\held.bit ),
    .Q_N(),
    .RESET_B(rst_n)
  );
  // inverted copy of the held bit
  sg13g2_inv_1 _3_ (
    .A(\held.bit ),
    .Y(q_n)
  );
  sg13g2_buf_1 _4_ (.A(\held.bit ), .X(q[1]));
  sg13g2_tiehi _5_ (
    .L_HI(flag)
  );
endmodule
