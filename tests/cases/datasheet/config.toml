include = "tests/cases/datasheet/base.limits.toml"

[[corner]]
name    = "ff_hot"
process = "ff"
vdd     = 1.32
temp    = 70

[[spec]]
name   = "noise"
figure = "noise.noise_uv"
max    = 120
