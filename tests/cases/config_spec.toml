include = "tests/cases/char_corners_base.toml"

[[spec]]
name = "lowest"
figure = "vmin.vddl_min_v"
max = 0.3
at = {vddl = 0.30}

[[spec]]
name = "garbled"
figure = "convert.static_pw"
max = "a lot"

[[spec]]
name = "twice"
figure = "convert.converts"
min = 1

[[spec]]
name = "twice"
figure = "convert.converts"
min = 1

[[fault]]
name = "not read"
