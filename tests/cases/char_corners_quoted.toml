# Deliberate test bug: vdd is a string
[[corner]]
name = "typ"
process = "tt"
vdd = "1.2"
temp = 25
