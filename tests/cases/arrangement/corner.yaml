# Two rows that share a rail, where a cell of each row meets the other's at one corner.
# Every row cell, the tap and an empty site take each place on the diagonal, and the tap
# or an empty site each place beside it, at both rails and in both orders.
tap: bbs_tap
diagonal: [bbs_inv_1, bbs_csc0_1, bbs_ha0_1, bbs_csc0_conv_1, bbs_ha0_conv_1, bbs_tap, empty]
beside: [bbs_tap, empty]
rails: [VDD, VSS]
orders: [rising, falling]
