# bbs_ha0_1's recorded drawing drawn again at narrower widths without routing, as for
# bbs_csc0_1 in reuse_csc0.yaml.
base: bbs_ha0_1
reuse:
  bbs_ha0_reuse_least: least
  bbs_ha0_reuse_half: half
  bbs_ha0_reuse_seed1: {seed: 1}
  bbs_ha0_reuse_seed2: {seed: 2}
  bbs_ha0_reuse_seed3: {seed: 3}
