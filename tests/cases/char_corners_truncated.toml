# Deliberate test bug: the file ends inside an array
[[corner]]
name = "typ"
process = "tt"
vdd = 1.2
temp = 25
lib = ["lib/typ.lib",
