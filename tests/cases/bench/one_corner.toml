# One corner, for the test of the bounds.
[[corner]]
name = "tt"
process = "tt"
vdd = 1.20
temp = 25
