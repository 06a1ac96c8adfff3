# A placement file for bbs_ha0_1 whose NMOS row names a device S_N20 that the cell does not have.
nmos: "C:B_n B_n_N00 C:VSS S_N11 S:S_n1_1 S_N20 C:S S_N00 S:S_n0_1 S_N01 C:VSS A_n_N00 C:A_n . C:CO CO_N10 C:VSS CO_N00 C:CO"
pmos: "C:B_n B_n_P00 C:VDD S_P01 S:S_p0_1 S_P00 C:S S_P10 S:S_p1_1 S_P11 C:VDD A_n_P00 C:A_n . C:VDD CO_P01 S:CO_p0_1 CO_P00 C:CO"
anchor: "rail rail"
