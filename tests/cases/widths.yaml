# bbs_inv_1 drawn at the edges of its rows, widths in um. Act.a is 0.15 um, and the
# one-finger maxima that `bbs template` prints are 0.88 um (NMOS) and 1.32 um (PMOS).
# 0.315 um is one grid step under the 0.32 um that a drain contact needed before
# diffusion widened under contacts.
base: bbs_inv_1
variants:
  bbs_inv_n150_p150: {N0: 0.15, P0: 0.15}
  bbs_inv_n315_p315: {N0: 0.315, P0: 0.315}
  bbs_inv_n320_p320: {N0: 0.32, P0: 0.32}
  bbs_inv_n880_p1320: {N0: 0.88, P0: 1.32}
  bbs_inv_n150_p1320: {N0: 0.15, P0: 1.32}
