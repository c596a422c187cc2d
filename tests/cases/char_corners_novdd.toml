# Deliberate test bug: the corner has no vdd
[[corner]]
name = "typ"
process = "tt"
temp = 25
params = {vddl = 1.2}
