# bbs_csc0_1's recorded drawing drawn again at narrower widths without routing: every
# device at Act.a, the shorter chains at half the record's widths (s = 0.5 where the
# record has s = 1.0), and three sets drawn from fixed seeds.
base: bbs_csc0_1
reuse:
  bbs_csc0_reuse_least: least
  bbs_csc0_reuse_half: half
  bbs_csc0_reuse_seed1: {seed: 1}
  bbs_csc0_reuse_seed2: {seed: 2}
  bbs_csc0_reuse_seed3: {seed: 3}
