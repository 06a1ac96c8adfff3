# A CS-C2 carry box as one branch stage, for the count of its groups of side states.
name: csc2_case
pins: {T0: input, CI: input, G0: input, T1: input, G1: input, T2: input, G2: input, Y: output}
function:
  Y: "!(T2 * (T1 * (T0 * CI + G0) + G1) + G2)"
stages:
  - output: Y
    function: "!(T2 * (T1 * (T0 * CI + G0) + G1) + G2)"
