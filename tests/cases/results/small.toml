include = "tests/cases/results/small.limits.toml"

[[cell]]
name = "amp"
schematic = "tests/cases/results/amp.spice"

[[cell]]
name = "core"
schematic = "tests/cases/results/core.spice"
layout = "build/layout/core.gds"
extracted = "build/extracted/core.spice"

[[bench]]
name = "dc_levels"
deck = "tests/cases/results/pair.sp"

[[bench]]
name = "power"
command = "true"
cell = ["amp", "core"]

[[bench]]
name = "model"
command = "true"
cell = ["amp", "core"]

[[spec]]
name = "pulse"
figure = "dc_levels.pulse_ns"
min = 8
max = 12
unit = "ns"
about = "width of the first pulse"

[[spec]]
name = "offset"
figure = "dc_levels.offset_mv"
max = 1
samples = 4
statistic = "sigma"
unit = "mV"
about = "input offset, spread over mismatch samples"
