* The T0-CI chain of bbs_csc0_1 in two fingers, with the inner nodes unnamed as the
* extracted netlist of a folded cell leaves them.
.subckt bbs_csc0_1 T0 CI G0 Y VDD VSS
X0 Y T0 net_3_120_1_40 VSS sg13_lv_nmos w=0.29u l=0.13u
X1 net_3_120_1_40 CI VSS VSS sg13_lv_nmos w=0.435u l=0.13u
X2 Y T0 net_5_310_1_40 VSS sg13_lv_nmos w=0.29u l=0.13u
X3 net_5_310_1_40 CI VSS VSS sg13_lv_nmos w=0.435u l=0.13u
.ends
