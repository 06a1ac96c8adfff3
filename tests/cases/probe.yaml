# Cells of the plan's table that the drawer is probed on before they are library cells.
# Branch cells give their stages.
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
