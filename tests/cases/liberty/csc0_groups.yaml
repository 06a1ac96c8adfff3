# The groups of side states of bbs_csc0_1's arcs, reasoned from its chains apart from the code:
# NMOS T0-CI and G0, PMOS T0-G0 and CI-G0, the first gate of each chain at the output.
# T0 and CI each move Y under one state only. G0 moves Y wherever T0 and CI are not both
# high, and each of those states leaves other devices conducting: with both low the two
# PMOS T0 and CI conduct, and with one high only the other one does.
Y:
  T0: [[{CI: 1, G0: 0}]]
  CI: [[{T0: 1, G0: 0}]]
  G0:
    - [{T0: 0, CI: 0}]
    - [{T0: 0, CI: 1}]
    - [{T0: 1, CI: 0}]
