// A carry box with C31 and C30 swapped, which Figure 3 must refuse.
module bbs_csc0_1 (T0, CI, G0, Y);
  input T0;
  input CI;
  input G0;
  output Y;
  assign Y = ~(G0 & CI | T0);
endmodule
