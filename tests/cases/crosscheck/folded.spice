* The T0-CI chain of bbs_csc0_1 in two fingers, with the inner nodes named by finger as the
* schematic names them.
.subckt bbs_csc0_1 T0 CI G0 Y VDD VSS
X0 Y T0 y_n0_1_f0 VSS sg13_lv_nmos w=0.29u l=0.13u
X1 y_n0_1_f0 CI VSS VSS sg13_lv_nmos w=0.435u l=0.13u
X2 Y T0 y_n0_1_f1 VSS sg13_lv_nmos w=0.29u l=0.13u
X3 y_n0_1_f1 CI VSS VSS sg13_lv_nmos w=0.435u l=0.13u
.ends
