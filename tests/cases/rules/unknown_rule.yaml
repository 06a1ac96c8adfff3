# A rule name that the deck does not have.
expect: "the deck has no rule Cnt.z"
rules:
  Cnt.z:
    value: 0.18
    description: Min. Cont space
    section: 5.14 cont
