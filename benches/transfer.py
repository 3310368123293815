import json
import re
import sys

wanted = {"fit_slope_mv_per_c": None, "fit_vtemp27_v": None}
for line in sys.stdin:
    for name, value in re.findall(r"(\w+)\s*=\s*([-+0-9.eE]+)", line):
        if name.lower() in wanted:
            wanted[name.lower()] = float(value)
missing = [name for name, value in wanted.items() if value is None]
if missing:
    sys.exit(f"transfer: no {', '.join(missing)} in the tempco output")

print(json.dumps({
    "generated_by": "make transfer, from the tempco bench at the typical corner",
    "slope_V_per_C": wanted["fit_slope_mv_per_c"] * 1e-3,
    "vtemp27_V": wanted["fit_vtemp27_v"],
}, indent=2))
