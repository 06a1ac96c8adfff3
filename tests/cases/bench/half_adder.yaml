# The half adder under two functions, each bounding one of its outputs.
sum:
  reference: sg13g2_xor2_1
  cells: [bbs_ha0_1]
  output: S
half_carry:
  reference: sg13g2_and2_1
  cells: [bbs_ha0_1]
  output: CO
