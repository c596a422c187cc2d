# Deliberate test bug: an unreadable number
[[corner]]
name = "typ"
process = "tt"
vdd = 1.2.0
temp = 25
