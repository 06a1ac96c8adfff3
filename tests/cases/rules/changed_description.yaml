# Cnt.b with a description that differs from the deck.
expect: "Cnt.b description is 'Min. Contact space', the deck gives 'Min. Cont space'"
rules:
  Cnt.b:
    value: 0.18
    description: Min. Contact space
    section: 5.14 cont
