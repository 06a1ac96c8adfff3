# bbs_csc0_1 drawn at the edges of its rows, widths in um. Act.a is 0.15 um, and the
# one-finger maxima that `bbs template` prints are 0.88 um (NMOS) and 1.32 um (PMOS).
# The folded case takes the T0-CI chain one grid step past the NMOS maximum, as the
# starting taper would from a top width of 0.59 um. The split case puts both gates of the
# recorded placement's split column, CI below and G0 above, at their row maxima, where
# that placement does not wire, so it takes the placement of the search below.
base: bbs_csc0_1
variants:
  bbs_csc0_least: {Y_N00: 0.15, Y_N01: 0.15, Y_N10: 0.15, Y_P00: 0.15, Y_P01: 0.15, Y_P10: 0.15, Y_P11: 0.15}
  bbs_csc0_most: {Y_N00: 0.88, Y_N01: 0.88, Y_N10: 0.88, Y_P00: 1.32, Y_P01: 1.32, Y_P10: 1.32, Y_P11: 1.32}
  bbs_csc0_mixed: {Y_N00: 0.15, Y_N01: 0.88, Y_N10: 0.315, Y_P00: 1.32, Y_P01: 0.15, Y_P10: 0.32, Y_P11: 1.32}
  bbs_csc0_split: {Y_N01: 0.88, Y_P01: 1.32}
  bbs_csc0_folded: {Y_N00: {width: 0.59, fingers: 2}, Y_N01: {width: 0.89, fingers: 2}}
# Placements that the drawer's search found for these cases, so that a build wires them
# again in seconds. The search for bbs_csc0_most routed 171 placements over 18 minutes on
# one core.
placements:
  bbs_csc0_least:
    nmos: ". . . . C:VSS Y_N01 S:Y_n0_1 Y_N00 C:Y Y_N10 C:VSS"
    pmos: "C:Y Y_P10 S:Y_p1_1 Y_P11 C:VDD Y_P01 S:Y_p0_1 Y_P00 C:Y . ."
    anchor: "rail rail"
  bbs_csc0_split:
    nmos: ". . C:Y Y_N00 S:Y_n0_1 Y_N01 C:VSS Y_N10 C:Y"
    pmos: "C:Y Y_P00 S:Y_p0_1 Y_P01 C:VDD Y_P11 S:Y_p1_1 Y_P10 C:Y"
    anchor: "rail rail"
  bbs_csc0_most:
    nmos: ". . C:VSS Y_N01 S:Y_n0_1 Y_N00 C:Y Y_N10 C:VSS . . . ."
    pmos: ". . . . C:Y Y_P00 S:Y_p0_1 Y_P01 C:VDD Y_P11 S:Y_p1_1 Y_P10 C:Y"
    anchor: "rail rail"
  bbs_csc0_mixed:
    nmos: "C:Y Y_N00 S:Y_n0_1 Y_N01 C:VSS Y_N10 C:Y . . . ."
    pmos: ". . C:Y Y_P10 S:Y_p1_1 Y_P11 C:VDD Y_P01 S:Y_p0_1 Y_P00 C:Y"
    anchor: "rail rail"
