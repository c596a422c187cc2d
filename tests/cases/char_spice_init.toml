include = "tests/cases/char_corners_base.toml"

[spice]
init = ["option klu"]
