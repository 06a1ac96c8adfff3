// Figure 3 of "Design of a Branch-Based Carry-Select Adder IP Portable in 0.25 um Bulk
// and Silicon-On-Insulator CMOS Technologies" against the cell models. C31 is T0, C30
// is G0 and CIN is CI, and bbs_csc0_1 gives the carry at low polarity.
`timescale 1ns / 1ps

module figure3_tb;
  reg c31, c30, cin;
  reg a, b;
  wire y, s, co;
  wire c3 = c31 & cin | c30;
  integer vector, checked, failed;

  bbs_csc0_1 carry (.T0(c31), .CI(cin), .G0(c30), .Y(y));
  bbs_ha0_1 half (.A(a), .B(b), .S(s), .CO(co));

  initial begin
    checked = 0;
    failed = 0;

    // Every vector of C3
    for (vector = 0; vector < 8; vector = vector + 1) begin
      {c31, c30, cin} = vector;
      #1;
      checked = checked + 1;
      if (y !== ~c3) begin
        failed = failed + 1;
        $display("FAIL C3: C31=%b C30=%b CIN=%b gives Y=%b, Figure 3 gives C3=%b",
                 c31, c30, cin, y, c3);
      end
    end

    // Every vector of the half adder
    for (vector = 0; vector < 4; vector = vector + 1) begin
      {a, b} = vector;
      #1;
      checked = checked + 1;
      if (s !== (a ^ b) || co !== (a & b)) begin
        failed = failed + 1;
        $display("FAIL half adder: A=%b B=%b gives S=%b CO=%b", a, b, s, co);
      end
    end

    $display("figure3: %0d vectors checked, %0d failed", checked, failed);
    if (failed != 0 || checked != 12)
      $fatal(1, "figure3: the models disagree with Figure 3");
    $finish;
  end
endmodule
