# An exclusive OR in the branch style with its two input inverters, and the placement
# that the drawer's search found for it with one empty column, without that column.
# The S join runs between the gates of A and A_n, which every other net must cross.
description:
  name: bbs_xor_case
  style: branch
  pins: {A: input, B: input, S: output}
  function: {S: "A ^ B"}
  stages:
    - {output: S, function: "A ^ B"}
  start: {ratio: 1.5, nmos: 0.4, pmos: 0.6}
placement:
  nmos: "C:A_n A_n_N00 C:VSS S_N11 S:S_n1_1 S_N10 C:S S_N00 S:S_n0_1 S_N01 C:VSS B_n_N00 C:B_n"
  pmos: "C:A_n A_n_P00 C:VDD S_P11 S:S_p1_1 S_P10 C:S S_P00 S:S_p0_1 S_P01 C:VDD B_n_P00 C:B_n"
  anchor: "rail rail"
