// Written by hand for the timed cell model tests: an sg13g2_a22oi_1 driven through its B1 input with
// A1 = A2 = 0, a state that none of the model's conditional paths names, and an sg13g2_sdfbbp_1 clocked with
// SCE = 0, whose clock to Q path the model gives only as ifnone. Each output edge prints its time in ps.
`timescale 1ns/1ps
module timed_cells_tb;
  reg a1 = 0, a2 = 0, b1 = 0, b2 = 1;
  reg clk = 0, d = 1, set_b = 1, reset_b = 1;
  wire y, q, q_n;
  sg13g2_a22oi_1 u_gate (.Y(y), .A1(a1), .A2(a2), .B1(b1), .B2(b2));
  sg13g2_sdfbbp_1 u_flop (.Q(q), .Q_N(q_n), .CLK(clk), .D(d), .RESET_B(reset_b), .SCD(1'b0), .SCE(1'b0),
                          .SET_B(set_b));
  initial begin
    $sdf_annotate(`SDF, timed_cells_tb);
    #1 reset_b = 0;
    #1 reset_b = 1;
    #1 b1 = 1;
    #1 b1 = 0;
    #1 clk = 1;
    #1 $finish;
  end
  always @(y) if ($time > 0) $display("GATE %0d %b", $realtime * 1000 - 3000 - (y ? 1000 : 0), y);
  always @(q) if ($time > 2) $display("FLOP %0d %b", $realtime * 1000 - 5000, q);
endmodule
