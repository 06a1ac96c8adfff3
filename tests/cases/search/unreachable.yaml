# bbs_ha0_1 at the widest candidate of its arrangement of one finger in every stage
# (ratio 1.25, scale 1, every device at its row's maximum or tapered from it), as
# name, type, gate, drain, source and width in um, and the first placement that the
# search ranks for it. With the rows filled, gate poly cannot leave its column past
# the diffusion, and no path on the fixed shapes joins the gates of B_n.
cell: bbs_ha0_1
pins: [A, B, S, CO]
devices:
  - [A_n_N00, nmos, A, A_n, VSS, 0.88]
  - [A_n_P00, pmos, A, A_n, VDD, 1.32]
  - [B_n_N00, nmos, B, B_n, VSS, 0.88]
  - [B_n_P00, pmos, B, B_n, VDD, 1.32]
  - [S_N00, nmos, A, S, S_n0_1, 0.705]
  - [S_N01, nmos, B, S_n0_1, VSS, 0.88]
  - [S_N10, nmos, A_n, S, S_n1_1, 0.705]
  - [S_N11, nmos, B_n, S_n1_1, VSS, 0.88]
  - [S_P00, pmos, A_n, S, S_p0_1, 1.055]
  - [S_P01, pmos, B, S_p0_1, VDD, 1.32]
  - [S_P10, pmos, A, S, S_p1_1, 1.055]
  - [S_P11, pmos, B_n, S_p1_1, VDD, 1.32]
  - [CO_N00, nmos, A_n, CO, VSS, 0.88]
  - [CO_N10, nmos, B_n, CO, VSS, 0.88]
  - [CO_P00, pmos, A_n, CO, CO_p0_1, 1.055]
  - [CO_P01, pmos, B_n, CO_p0_1, VDD, 1.32]
placement:
  nmos: "C:B_n B_n_N00 C:VSS S_N11 S:S_n1_1 S_N10 C:S S_N00 S:S_n0_1 S_N01 C:VSS A_n_N00 C:A_n . C:CO CO_N10 C:VSS CO_N00 C:CO"
  pmos: "C:B_n B_n_P00 C:VDD S_P01 S:S_p0_1 S_P00 C:S S_P10 S:S_p1_1 S_P11 C:VDD A_n_P00 C:A_n . C:VDD CO_P01 S:CO_p0_1 CO_P00 C:CO"
  anchor: "rail rail"
