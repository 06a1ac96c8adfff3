# Cnt.b one grid step below the deck's value.
expect: "Cnt.b value is 0.175, the deck gives 0.18"
rules:
  Cnt.b:
    value: 0.175
    description: Min. Cont space
    section: 5.14 cont
