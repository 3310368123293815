import json
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from attempt import LOOSE, SimulationError, run_until_complete
from figures import checked_drift
from meas import MeasureError, read_waves, settled_value, worst

PERIOD = 8e-6
SETTLE = 138e-6
HOLD = 32e-6
DRIFT = 0.7e-3
TEMPERATURES = (-40.0, 27.0, 85.0)
TAPS = [f"tap{index}" for index in range(32)]


def environment(name):
    value = os.environ.get(f"SIGNOFF_{name}")
    if value is None:
        raise MeasureError(f"SIGNOFF_{name} is not set")
    return value


def transfer():
    data = json.loads((ROOT / "benches" / "transfer.json").read_text())
    return float(data["slope_V_per_C"]), float(data["vtemp27_V"])


def trim_sources(schedule, dvdd):
    lines = []
    for bit in range(5):
        points = []
        for index, (start, code) in enumerate(schedule):
            level = dvdd * ((code >> bit) & 1)
            if index:
                points.append(f"{start:.9g} {points[-1].split()[1]}")
                points.append(f"{start + 2.5e-9:.9g} {level:.6g}")
            else:
                points.append(f"0 {level:.6g}")
        lines.append(f"VT{bit} T{bit}S 0 pwl({' '.join(points)})")
        lines.append(f"RT{bit} T{bit}S T{bit} 10k")
    return lines


def simulate(name, temperature, schedule, stop, taps=False):
    folder = Path(environment("DIR"))
    dvdd = float(environment("DVDD"))
    vectors = " ".join(["v(vtemp)", *(f"v(xdut.xtrim.{tap})" for tap in TAPS if taps)])
    deck = [f"trim search {name}",
            f".include {environment('HEADER')}",
            f".include {environment('NETLIST')}",
            f".include {ROOT}/analog/thermo_top.spice",
            f".include {ROOT}/benches/supplies.inc",
            f".include {ROOT}/benches/awake_fixture.inc",
            f".param vdd={environment('VDD')} dvdd={dvdd}",
            LOOSE,
            *trim_sources(schedule, dvdd),
            ".control",
            "optran 1 1 1 100n 300u 0",
            f"set temp = {temperature:g}",
            f".include {ROOT}/benches/awake_start.inc",
            f"save {vectors}",
            f"tran 0.2u {stop:.9g}",
            "rusage all",
            f"wrdata {name}.txt {vectors}",
            ".endc",
            ".end"]
    run_until_complete(folder, name, lambda: deck)
    return read_waves(folder / f"{name}.txt", ["vtemp", *(TAPS if taps else [])])


def window(data, stop, label, drifts, periods=3, compared=3):
    drifts.append(checked_drift(label, data["time"], data["vtemp"], DRIFT, periods=compared, stop=stop))
    return settled_value(data["time"], data["vtemp"], PERIOD, periods=periods, stop=stop)


def main():
    slope, vtemp27 = transfer()
    schedule = [(0.0, 16), (SETTLE, 0), (SETTLE + HOLD, 31)]
    search = simulate("search", 27.0, schedule, SETTLE + 2 * HOLD, taps=True)
    drifts = []
    middle = window(search, SETTLE, "code 16", drifts)
    # Each code is held four periods and its first two still carry the change, so the window is the last two
    # and the drift compares them.
    bottom = window(search, SETTLE + HOLD, "code 0", drifts, periods=2, compared=1)
    top = window(search, SETTLE + 2 * HOLD, "code 31", drifts, periods=2, compared=1)
    step = (top - bottom) / 31
    if step <= 0:
        raise MeasureError(f"the trim does not raise VTEMP: code 0 gives {bottom:.6g} V and code 31 {top:.6g} V")
    code = min(31, max(0, round(16 + (vtemp27 - middle) / step)))

    # The string's taps are read while code 16 is held; the code moves only the switch tree, not the string.
    taps = np.array([settled_value(search["time"], search[tap], PERIOD, periods=3, stop=SETTLE) for tap in TAPS])
    if np.any(np.diff(taps) <= 0):
        raise MeasureError("the string's taps do not rise from code 0 to code 31")

    errors = {}
    trimmed = {}
    for temperature in TEMPERATURES:
        data = simulate(f"trimmed_{temperature:g}", temperature, [(0.0, code)], SETTLE)
        expected = vtemp27 + slope * (temperature - 27.0)
        trimmed[temperature] = window(data, SETTLE, f"code {code} at {temperature:g} C", drifts)
        errors[temperature] = (trimmed[temperature] - expected) / slope

    # steps at 27 C in C by this part's own sensitivity, each tap step scaled by the stage's gain from the search
    sensitivity = (trimmed[85.0] - trimmed[-40.0]) / 125.0
    if sensitivity <= 0:
        raise MeasureError(f"VTEMP does not rise with temperature at code {code}")
    steps = (top - bottom) * np.diff(taps) / (taps[-1] - taps[0]) / sensitivity

    print(f"trim_code = {code}")
    print(f"step_mV = {step * 1e3:.6g}")
    print(f"vtemp16_mV = {middle * 1e3:.6g}")
    print(f"untrimmed_error_C = {(middle - vtemp27) / slope:.6g}")
    print(f"sensitivity_mV_per_C = {sensitivity * 1e3:.6g}")
    print(f"step_max_C = {steps.max():.6g}")
    print(f"span_C = {(top - bottom) / sensitivity:.6g}")
    for temperature, error in errors.items():
        print(f"error_at_{int(temperature) + 40} = {error:.6g}")
    print(f"temp_error_C = {worst(list(errors.values())):.6g}")
    print(f"vtemp_drift_mV = {worst(drifts) * 1e3:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, SimulationError, OSError, KeyError, ValueError) as error:
        print(f"trim27: {error}", file=sys.stderr)
        sys.exit(1)
