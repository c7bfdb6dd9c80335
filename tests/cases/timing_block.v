module timing_block (RT, ENTRY, LOAD, SEL);
 input RT;
 input ENTRY;
 input LOAD;
 output SEL;

 wire entry_late;
 wire count_clock;
 wire run;
 wire q;
 wire q_n;
 wire count;

 sg13g2_dlygate4sd1_1 u_entry_delay (.A(ENTRY), .X(entry_late));
 sg13g2_nand2_1 u_count_gate (.A(RT), .B(entry_late), .Y(count_clock));
 sg13g2_and2_1 u_run (.A(entry_late), .B(LOAD), .X(run));
 sg13g2_dfrbp_1 u_flop (.CLK(count_clock), .D(q_n), .RESET_B(run), .Q(q), .Q_N(q_n));
 sg13g2_xor2_1 u_count (.A(q), .B(LOAD), .X(count));
 sg13g2_nor2_1 u_select (.A(count), .B(ENTRY), .Y(SEL));
endmodule
