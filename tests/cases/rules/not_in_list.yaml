# A rule of the deck that the drawing does not use.
expect: "Gat.a1 is not one of the rules that rules_from_deck.py writes"
rules:
  Gat.a1:
    value: 0.13
    description: Min. GatPoly width for channel length of 1.2V NFET
    section: 5.8 gatpoly
