include = "tests/cases/char_corners_base.toml"

[spice]
options = "method=gear"
