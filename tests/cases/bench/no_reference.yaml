# A function without its kit reference, which bbs.bench must refuse.
inverter:
  cells: [bbs_inv_1]
