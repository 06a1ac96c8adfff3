// A half adder whose sum is A or B, which the bench must refuse.
module bbs_ha0_1 (A, B, S, CO);
  input A;
  input B;
  output S;
  output CO;
  assign S = A | B;
  assign CO = A & B;
endmodule
