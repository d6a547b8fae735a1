module tiny (phi1, rst_n, a, b, y, q);
  input phi1;
  input rst_n;
  input a;
  input b;
  output y;
  output q;
  wire _0_;
  sg13g2_nand2b_1 _1_ (
    .A_N(a),
    .B(b),
    .Y(_0_)
  );
  sg13g2_mux2_1 _2_ (
    .A0(_0_),
    .A1(b),
    .S(a),
    .X(y)
  );
  sg13g2_dfrbpq_1 _3_ (
    .CLK(phi1),
    .D(1'h1),
    .Q(q),
    .RESET_B(rst_n)
  );
endmodule
