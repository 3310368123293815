include = "signoff/thermo.limits.toml"

[[cell]]
name = "bgr_core"
layout = "build/layout/bgr_core.gds"

[[bench]]
name = "whole"
command = "python3 benches/attempt.py benches/whole.sp whole"
cell = ["bgr_core", "vtemp_amp"]

[[bench]]
name = "startup_ramp"
command = "python3 benches/startup.py vdd_slow"
cell = ["bgr_core", "vtemp_amp"]

[[bench]]
name = "supply_sag"
command = "python3 benches/supply_sag.py"
cell = ["bgr_core", "vtemp_amp"]

[[bench]]
name = "lvlshift"
deck = "benches/lvlshift.sp"

[[spec]]
name = "wake_ready_time"
figure = "whole.t_wake_us"
max = 300
unit = "us"

[[spec]]
name = "startup_slow_ramp"
figure = "startup_ramp.vdd_slow_started"
min = 1
unit = "cases"
corners = ["slow", "fast"]

[[spec]]
name = "supply_sag"
figure = "supply_sag.vtemp_sag_mV"
max = 1.4
unit = "mV"
about = "VDD sagging by 0.3 V while awake:   VTEMP's largest move"

[[spec]]
name = "lvlshift_flips"
figure = "lvlshift.flips"
min = 1
unit = "flips"

[[spec]]
name = "lvlshift_duty"
figure = "lvlshift.duty_error_ns"
max = 50
unit = "ns"
