# A placement file for bbs_ha0_1 that gives no NMOS row.
pmos: "C:B_n B_n_P00 C:VDD S_P01 S:S_p0_1 S_P00 C:S S_P10 S:S_p1_1 S_P11 C:VDD A_n_P00 C:A_n . C:VDD CO_P01 S:CO_p0_1 CO_P00 C:CO"
anchor: "rail rail"
