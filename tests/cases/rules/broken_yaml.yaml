# A table cut off in the middle of a flow sequence.
rules: [Cnt.b, 0.18
