# Cells of the plan's table that the drawer is probed on before they are library cells.
# Branch cells give their stages. The conventional half adder lists its transistors,
# S = AOI21(A, B, NOR2(A, B)) and CO = INV(NAND2(A, B)), each as name, type, gate,
# drain and source, all at one width per type in um.
cells:
  - name: bbs_mux2_1
    style: branch
    pins: {A0: input, A1: input, S: input, X: output}
    function: {X: "S * A1 + !S * A0"}
    stages:
      - {output: N, function: "!(S * A1 + !S * A0)"}
      - {output: X, function: "!N"}
    start: {ratio: 1.5, nmos: 0.4, pmos: 0.6}
  - name: bbs_csc1_1
    style: branch
    pins: {T1: input, T0: input, CI: input, G0: input, G1: input, Y: output}
    function: {Y: "!(T1 * T0 * CI + T1 * G0 + G1)"}
    stages:
      - {output: Y, function: "!(T1 * T0 * CI + T1 * G0 + G1)"}
    # Chains of three taper to 2.25 times their top, which stays in one finger here.
    start: {ratio: 1.5, nmos: 0.3, pmos: 0.45}
  - name: bbs_ha0_conv_1
    style: conventional
    pins: {A: input, B: input, S: output, CO: output}
    widths: {nmos: 0.5, pmos: 0.75}
    devices:
      - [NOR_NA, nmos, A, N1, VSS]
      - [NOR_NB, nmos, B, N1, VSS]
      - [NOR_PB, pmos, B, N1, P1]
      - [NOR_PA, pmos, A, P1, VDD]
      - [AOI_NA, nmos, A, S, N2]
      - [AOI_NB, nmos, B, N2, VSS]
      - [AOI_NC, nmos, N1, S, VSS]
      - [AOI_PA, pmos, A, P3, VDD]
      - [AOI_PB, pmos, B, P3, VDD]
      - [AOI_PC, pmos, N1, S, P3]
      - [NAND_NA, nmos, A, M, N4]
      - [NAND_NB, nmos, B, N4, VSS]
      - [NAND_PA, pmos, A, M, VDD]
      - [NAND_PB, pmos, B, M, VDD]
      - [INV_N, nmos, M, CO, VSS]
      - [INV_P, pmos, M, CO, VDD]
