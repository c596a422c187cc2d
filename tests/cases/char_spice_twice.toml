include = "tests/cases/char_spice_base.toml"

[spice]
options = "reltol=1e-4"
