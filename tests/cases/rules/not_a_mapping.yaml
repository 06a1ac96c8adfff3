# Cnt.b given as a bare number.
expect: "Cnt.b is not a mapping"
rules:
  Cnt.b: 0.18
