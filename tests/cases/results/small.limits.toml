kind = "models"
kit = "ihp-sg13g2"

[models]
no_liberty = "a known small record for tools/results.py"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 1.08
temp = -40
res = "bcs"

[[corner]]
name = "fast_hot"
process = "ff"
vdd = 1.32
temp = 85
res = "wcs"

[[spec]]
name = "power"
figure = "power.total_uw"
max = 130
unit = "uW"
corners = ["tt"]
reason = "stated at typical only"
about = "from transistors: average power from every supply"

[[spec]]
name = "gain"
figure = "dc_levels.gain_db"
min = 50
unit = "dB"
about = "from transistors: open-loop gain"

[[spec]]
name = "leak"
figure = "dc_levels.leak_na"
max = 10
unit = "nA"
about = "held-node leakage"

[[spec]]
name = "sndr"
figure = "model.sndr_db"
min = 52
unit = "dB"
about = "from the model with extracted parameters: sine at 90% of full scale"

[[spec]]
name = "dnl"
figure = "model.dnl_lsb"
max = 0.8
unit = "LSB"
samples = 2
corners = ["tt"]
reason = "a short record"
about = "largest |DNL|"

[[spec]]
name = "sndr_stretch"
figure = "model.sndr_db"
min = 57
unit = "dB"
stretch = true
