/* a toggle flip-flop with an enable */
module toggle(CLK, RST_N, EN, Q);
  input CLK;
  input RST_N;
  input EN;
  output Q;
  wire _0_;
  wire \state[0] ;
  wire inverted;
  (* src = "toggle.v:9" *)
  sg13g2_nand2_1 _1_ (
    .A(EN),
    .B(\state[0] ),
    .Y(_0_)
  );
  sg13g2_inv_9 _2_ (.A(_0_), .Y(inverted));
  sg13g2_dfrbp_1 \state[0]$_DFF_PN0_  (
    .CLK(CLK),
    .D(inverted),
    .Q(\state[0] ),
    .RESET_B(RST_N)
  );
  assign Q = \state[0] ;
endmodule
