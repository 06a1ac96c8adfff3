// Every input vector of ripple8 against A + B + CI. Icarus applies the specify delays
// of the cell models only under -gspecify. The largest delays along the longest path,
// from B[0] through the eight carries to S[7], add up to 3.9 ns, and SETTLE leaves more
// than twice that.
`timescale 1ns / 1ps

module ripple8_tb;
  parameter SETTLE = 10;
  parameter SHOWN = 8;
  localparam VECTORS = 1 << 17;

  reg [7:0] a, b;
  reg ci;
  wire [7:0] s;
  wire co;
  reg [8:0] expected;
  integer vector, checked, failed;

  ripple8 adder (.A(a), .B(b), .CI(ci), .S(s), .CO(co));

  initial begin
    checked = 0;
    failed = 0;

    // Every vector of A, B and CI
    for (vector = 0; vector < VECTORS; vector = vector + 1) begin
      {a, b, ci} = vector;
      #SETTLE;
      expected = a + b + ci;
      checked = checked + 1;
      if ({co, s} !== expected) begin
        failed = failed + 1;
        if (failed <= SHOWN)
          $display("FAIL: A=%h B=%h CI=%b gives CO=%b S=%h, A + B + CI gives CO=%b S=%h",
                   a, b, ci, co, s, expected[8], expected[7:0]);
      end
    end

    if (failed > SHOWN)
      $display("ripple8: %0d more failing vectors not shown", failed - SHOWN);
    $display("ripple8: %0d vectors checked, %0d failed", checked, failed);
    if (failed != 0 || checked != VECTORS)
      $fatal(1, "ripple8: the netlist disagrees with A + B + CI");
    $finish;
  end
endmodule
