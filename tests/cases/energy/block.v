module dco_control (A, EN, ENTRY, LEAD, RT, Y, VDD, VSS);
 input [1:0] A;
 input EN;
 input ENTRY;
 input LEAD;
 input RT;
 output Y;
 inout VDD;
 inout VSS;

 wire a_n;

 sg13g2_inv_1 u_inv (.A(A[0]), .Y(a_n));
 sg13g2_nand2_1 u_nand (.A(RT), .B(a_n), .Y(Y));
 sg13g2_fill_1 FILLER_0 ();
endmodule
