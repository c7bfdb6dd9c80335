module timing_ripple (RT, OUT);
 input RT;
 output OUT;

 wire a_q;
 wire a_n;
 wire b_q;
 wire b_n;
 wire tie;

 sg13g2_tiehi u_tie (.L_HI(tie));
 sg13g2_dfrbp_1 u_bit_a (.CLK(RT), .D(a_n), .RESET_B(tie), .Q(a_q), .Q_N(a_n));
 sg13g2_dfrbp_1 u_bit_b (.CLK(a_q), .D(b_n), .RESET_B(tie), .Q(b_q), .Q_N(b_n));
 sg13g2_inv_1 u_out (.A(b_q), .Y(OUT));
endmodule
