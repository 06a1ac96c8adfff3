# Cnt.b with a value that is not a number.
expect: "Cnt.b value 'wide' is not a number"
rules:
  Cnt.b:
    value: wide
    description: Min. Cont space
    section: 5.14 cont
