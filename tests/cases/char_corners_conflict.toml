# Deliberate test bug: the typical corner gets a second vdd
include = "tests/cases/char_corners_base.toml"

[[corner]]
name = "typ"
vdd = 1.32
