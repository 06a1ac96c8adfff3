# bbs_csc0_1 drawn at the edges of its rows, widths in um. Act.a is 0.15 um, and the
# one-finger maxima that `bbs template` prints are 0.88 um (NMOS) and 1.32 um (PMOS).
# The folded case takes the T0-CI chain one grid step past the NMOS maximum, as the
# starting taper would from a top width of 0.59 um. The split case puts both gates of the
# recorded placement's split column, CI below and G0 above, at their row maxima.
base: bbs_csc0_1
variants:
  bbs_csc0_least: {Y_N00: 0.15, Y_N01: 0.15, Y_N10: 0.15, Y_P00: 0.15, Y_P01: 0.15, Y_P10: 0.15, Y_P11: 0.15}
  bbs_csc0_most: {Y_N00: 0.88, Y_N01: 0.88, Y_N10: 0.88, Y_P00: 1.32, Y_P01: 1.32, Y_P10: 1.32, Y_P11: 1.32}
  bbs_csc0_mixed: {Y_N00: 0.15, Y_N01: 0.88, Y_N10: 0.315, Y_P00: 1.32, Y_P01: 0.15, Y_P10: 0.32, Y_P11: 1.32}
  bbs_csc0_split: {Y_N01: 0.88, Y_P01: 1.32}
  bbs_csc0_folded: {Y_N00: {width: 0.59, fingers: 2}, Y_N01: {width: 0.89, fingers: 2}}
# Variants that the drawer does not draw yet. Each stays in the list and in
# signoff/pending until it draws.
misses:
  bbs_csc0_most: the drawer found no wiring with every device at its row maximum in 40 placements with up to two empty columns, and the wiring that it once found drew a lone contact under Act.d
