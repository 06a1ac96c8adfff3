# A placement file for bbs_ha0_1 that does not parse as YAML.
nmos: "C:B_n B_n_N00 C:VSS
pmos: [C:B_n
