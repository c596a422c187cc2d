# Deliberate test bug: the corner has no vddl
[[corner]]
name = "typ"
process = "tt"
vdd = 1.2
temp = 25
