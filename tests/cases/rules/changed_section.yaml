# Cnt.b filed under the wrong section.
expect: "Cnt.b section is '5.5 activ', the deck gives '5.14 cont'"
rules:
  Cnt.b:
    value: 0.18
    description: Min. Cont space
    section: 5.5 activ
