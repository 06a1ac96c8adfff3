# Cnt.b left out of the table.
expect: "Cnt.b is missing"
rules:
  Cnt.b: null
