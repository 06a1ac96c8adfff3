# A table for another kit.
expect: "kit is 'nokit', the deck is for ihp-sg13g2"
kit: nokit
rules: {}
