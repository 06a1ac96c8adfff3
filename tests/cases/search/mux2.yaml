# Placements of bbs_mux2_1 from tests/cases/probe.yaml at its starting widths. The
# search's order after sites is skewed joins, split columns and near crossings, and
# the comments give it as three counts.
cell: bbs_mux2_1
# Both of 10 sites and order (0, 2, 0), and both wire in one order of the nets. The
# first splits the output join N with an empty column, which spreads N and its
# neighbours, and the second adds its column at the right end, so its estimate of
# wiring is the lower.
spread:
  nmos: "C:S_n S_n_N00 C:VSS N_N11 S:N_n1_1 N_N10 C:N . . . C:N N_N00 S:N_n0_1 N_N01 C:VSS X_N00 C:X"
  pmos: "C:S_n S_n_P00 C:VDD N_P11 S:N_p1_1 N_P10 C:N . . . C:N N_P00 S:N_p0_1 N_P01 C:VDD X_P00 C:X"
  anchor: "rail rail"
packed:
  nmos: "C:S_n S_n_N00 C:VSS N_N11 S:N_n1_1 N_N10 C:N N_N00 S:N_n0_1 N_N01 C:VSS X_N00 C:X . . . ."
  pmos: "C:S_n S_n_P00 C:VDD N_P11 S:N_p1_1 N_P10 C:N N_P00 S:N_p0_1 N_P01 C:VDD X_P00 C:X . . . ."
  anchor: "rail rail"
# Both of 8 sites, order (0, 2, 0) and equal estimates. The first does not wire in one
# order of the nets, and the second does.
failing:
  nmos: "C:S_n S_n_N00 C:VSS N_N01 S:N_n0_1 N_N00 C:N N_N10 S:N_n1_1 N_N11 C:VSS X_N00 C:X"
  pmos: "C:S_n S_n_P00 C:VDD N_P01 S:N_p0_1 N_P00 C:N N_P10 S:N_p1_1 N_P11 C:VDD X_P00 C:X"
  anchor: "rail rail"
wiring:
  nmos: "C:S_n S_n_N00 C:VSS N_N11 S:N_n1_1 N_N10 C:N N_N00 S:N_n0_1 N_N01 C:VSS X_N00 C:X"
  pmos: "C:S_n S_n_P00 C:VDD N_P11 S:N_p1_1 N_P10 C:N N_P00 S:N_p0_1 N_P01 C:VDD X_P00 C:X"
  anchor: "rail rail"
# Of 8 sites and order (0, 2, 1), one near crossing more than failing, with the lower
# estimate of wiring.
crossed:
  nmos: "C:S_n S_n_N00 C:VSS N_N01 S:N_n0_1 N_N00 C:N N_N10 S:N_n1_1 N_N11 C:VSS X_N00 C:X"
  pmos: "C:S_n S_n_P00 C:VDD N_P11 S:N_p1_1 N_P10 C:N N_P00 S:N_p0_1 N_P01 C:VDD X_P00 C:X"
  anchor: "rail rail"
