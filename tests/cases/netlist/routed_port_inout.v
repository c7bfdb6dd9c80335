module pair (Q,
    A,
    Y,
    B,
    VSS,
    VDD);
 output [1:0] Q;
 input A;
 inout Y;
 input [1:0] B;
 inout VSS;
 inout VDD;

 wire _0_;
 wire \u_count.q_n[0] ;

 sg13g2_fill_2 FILLER_0_0 ();
 sg13g2_nand2_1 _1_ (.B(B[1]),
    .A(A),
    .Y(_0_));
 sg13g2_inv_1 _2_ (.A(_0_),
    .Y(Y));
 sg13g2_fill_1 FILLER_0_7 ();
 sg13g2_dfrbp_1 \u_count.g_bit[0].u_flop  (.RESET_B(A),
    .D(\u_count.q_n[0] ),
    .Q(Q[0]),
    .Q_N(\u_count.q_n[0] ),
    .CLK(B[0]));
 sg13g2_dfrbpq_1 _3_ (.RESET_B(A),
    .D(_0_),
    .Q(Q[1]),
    .CLK(B[0]));
endmodule
