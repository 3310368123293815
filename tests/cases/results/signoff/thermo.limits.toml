kind = "models"
kit = "ihp-sg13g2"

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
name = "temp_error"
figure = "trim27.temp_error_C"
min = -3.0
max = 3.0
unit = "C"

[[spec]]
name = "sensitivity"
figure = "tempco.sens_mV_per_C"
min = 13.58
max = 14.42
unit = "mV/C"

[[spec]]
name = "loop_offset_stretch"
figure = "offset.offset_mV"
samples = 30
corners = ["slow"]
statistic = "3sigma"
min = -0.1
max = 0.1
unit = "mV"
stretch = true
