# A denser placement of the half adder bbs_ha0_1 for the drawer's probe, in which each row's two XOR chains meet at one S contact and the splits fall on the A columns.
nmos: "C:A_n A_n_N00 C:VSS S_N11 S:S_n1_1 S_N10 C:S S_N00 S:S_n0_1 S_N01 C:VSS B_n_N00 C:B_n . C:CO CO_N10 C:VSS CO_N00 C:CO"
pmos: "C:A_n A_n_P00 C:VDD S_P11 S:S_p1_1 S_P10 C:S S_P00 S:S_p0_1 S_P01 C:VDD B_n_P00 C:B_n . C:VDD CO_P01 S:CO_p0_1 CO_P00 C:CO"
anchor: "rail rail"
