# A placement of bbs_ha0_1 whose CO follows the XOR on its rail contacts, which folds wrongly where CO has two fingers.
nmos: "C:A_n A_n_N00 C:VSS S_N11 S:S_n1_1 S_N10 C:S S_N00 S:S_n0_1 S_N01 C:VSS CO_N10 C:CO CO_N00 C:VSS . C:B_n B_n_N00 C:VSS"
pmos: "C:A_n A_n_P00 C:VDD S_P11 S:S_p1_1 S_P10 C:S S_P00 S:S_p0_1 S_P01 C:VDD CO_P01 S:CO_p0_1 CO_P00 C:CO . C:B_n B_n_P00 C:VDD"
anchor: "rail rail"
