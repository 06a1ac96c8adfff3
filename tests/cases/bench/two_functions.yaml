# Two functions of the references, for the test of the bounds at and past a bound.
inverter:
  bench_inverter: sg13g2_inv_1
  reference: sg13g2_inv_1
  cells: [bbs_inv_1]
carry0:
  reference: sg13g2_a21o_1
  cells: [bbs_csc0_1]
