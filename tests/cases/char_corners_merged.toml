include = "tests/cases/char_corners_base.toml"

[library]
cells = ["fill2h_1"]

[models]
waveform = [
    [0, 0],
    [1, 1],
]
bias = {VPB = "vdd", IB = "open"}

[[corner]]
name = "slow"
lib = [
    "build/lib/slow.lib",   # committed copy in lib/
]

[[rebuilt]]
committed = "lib/*.lib"
built = "build/lib/*.lib"
