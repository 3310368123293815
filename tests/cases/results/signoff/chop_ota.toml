kind = "analog"
kit = "ihp-sg13g2"

[library]
cells = ["chop_ota"]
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
name = "open_loop_gain"
figure = "chop_ota_gain.gain_db"
min = 80
unit = "dB"
