# Cnt.b without its description.
expect: "Cnt.b lacks description"
rules:
  Cnt.b:
    value: 0.18
    section: 5.14 cont
