kind = "analog"
kit = "ihp-sg13g2"

[library]
cells = ["bgr_core"]
layout = "build/layout/{cell}.gds"

[[corner]]
name = "typ"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 2.7
temp = -40

[[corner]]
name = "fast"
process = "ff"
vdd = 3.6
temp = 85

[[spec]]
name = "dvbe_ratio"
figure = "bgr_core_dvbe.dvbe_ratio"
min = 0.99
max = 1.05
unit = "kT/q ln 8"
