import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
HERE = ROOT / "benches"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(HERE))

from attempt import SimulationError, deck_lines, run_until_complete, setting
from figures import OFFSET_DRIFT, TEMPCO_DRIFT, checked_drift
from meas import MeasureError, period_averages, read_waves, settled_value, settling_time, slope_fit, worst

PERIOD = 8e-6
WAKE = 5e-6
OFFSET_FROM = 2e-6
SETTLE_TOLERANCE = 1.4e-3
WAKE_DRIFT = 0.14e-3
TEMPERATURES = (-40.0, 0.0, 27.0, 55.0, 85.0)
SENSITIVITY_POINTS = (-40.0, 27.0, 85.0)
TEMPCO_SWEEP = "foreach t " + " ".join(f"{t:g}" for t in TEMPERATURES)
PACKAGE = "thermo_parameters.sv"


def column(data, name, count):
    if data["time"].size != count:
        raise MeasureError(f"{name}: {data['time'].size} points where the sweep has {count}")
    return data[name]


def operating_point(low, high, offset):
    """The core's voltages where VB - VA equals the loop's offset, between two sweeps on either side."""
    error_low, error_high = low["error"] - offset, high["error"] - offset
    if not np.all(error_low * error_high < 0):
        raise MeasureError("the two core sweeps do not straddle the loop's offset at every temperature")
    share = error_low / (error_low - error_high)
    return {name: low[name] + share * (high[name] - low[name]) for name in ("vbe", "vbg")}


def quadratic(temperature, value):
    """Value, slope and curvature about 27 C, and the largest residual."""
    curvature, slope, at_27 = np.polyfit(temperature - 27.0, value, 2)
    residual = value - np.polyval([curvature, slope, at_27], temperature - 27.0)
    return at_27, slope, curvature, float(np.max(np.abs(residual)))


def core(folder, offset):
    sides = []
    for side in ("low", "high"):
        data = read_waves(folder / f"model_core_{side}.txt", ["error", "vbe", "vbg"])
        if data["time"][0] != -40.0 or data["time"][-1] != 85.0:
            raise MeasureError(f"model_core_{side}.txt does not run from -40 to 85 C")
        sides.append(data)
    if not np.array_equal(sides[0]["time"], sides[1]["time"]):
        raise MeasureError("the two core sweeps have different temperatures")
    return sides[0]["time"], operating_point(*sides, offset)


def detector_trip(folder, dvdd):
    data = read_waves(folder / "model_detector.txt", ["ok"])
    high = data["ok"] > dvdd / 2
    if high[0] or not high[-1]:
        raise MeasureError("the VDD detector does not switch inside its sweep")
    return float(data["time"][np.argmax(high)])


def stage(folder):
    data = read_waves(folder / "model_gain.txt", ["vtemp", "vbein", "vref", "vbe"])
    vtemp = column(data, "vtemp", 11)
    # The gain is taken against the stage's own input, because Rin's current moves the VBE node too.
    slope, _, _ = slope_fit(data["vbein"], vtemp)
    gain = -slope
    middle = int(np.argmin(np.abs(data["time"])))
    offset = (vtemp[middle] + gain * data["vbe"][middle]) / (1.0 + gain) - data["vref"][middle]
    return gain, offset


def headroom(folder, vdd):
    data = read_waves(folder / "model_rails.txt", ["vtemp"])
    vtemp = column(data, "vtemp", 81)
    # VREFSTEP lowers the stage's VREF input by its own value, so the sweep starts at the upper rail
    if abs(vtemp[0] - vtemp[2]) > 1e-3:
        raise MeasureError("the VTEMP stage does not reach its upper rail in the sweep")
    return vdd - float(np.max(vtemp))


def settling_constant(folder):
    data = read_waves(folder / "model_wake.txt", ["vtemp"])
    time, vtemp = data["time"], data["vtemp"]
    drift = checked_drift("VTEMP of the wake run", time, vtemp, WAKE_DRIFT)
    final = settled_value(time, vtemp, PERIOD)
    settled = settling_time(time, vtemp, PERIOD, WAKE, SETTLE_TOLERANCE, final=final) + PERIOD
    # The lag is set so that a first-order rise from ground reaches the tolerance when the transistors do.
    return settled, settled / math.log(final / SETTLE_TOLERANCE), drift


def loop_offset(folder):
    """VB - VA of the running chopped loop, averaged over its last whole periods, run in its own folder."""
    run = folder / "offset"
    run.mkdir(exist_ok=True)
    run_until_complete(run, "model_offset", lambda: deck_lines(HERE / "offset.sp"))
    data = read_waves(run / "offset.txt", ["error"])
    _, means = period_averages(data["time"], data["error"], PERIOD, start=OFFSET_FROM)
    if means.size < 8:
        raise MeasureError(f"the offset run has {means.size} chopped periods, need 8")
    drift = checked_drift("VB - VA of the offset run", data["time"], data["error"], OFFSET_DRIFT,
                          stop=OFFSET_FROM + PERIOD * means.size)
    return float(np.mean(means[-4:])), drift


def extract(folder):
    """Run the block decks in folder and write the model's parameter package there."""
    vdd, dvdd = float(setting("VDD")), float(setting("DVDD"))
    # one ngspice run at a time, because signoff counts the bench as one worker
    for deck in ("model_blocks", "model_wake"):
        run_until_complete(folder, deck, lambda: deck_lines(HERE / f"{deck}.sp"))
    offset, offset_drift = loop_offset(folder)

    codes = read_waves(folder / "model_codes.txt", ["vbg", "vref"])
    taps = column(codes, "vref", 32) / codes["vbg"]
    temperature, point = core(folder, offset)
    vbe = quadratic(temperature, point["vbe"])
    vbg = quadratic(temperature, point["vbg"])
    gain, stage_offset = stage(folder)
    settled, constant, wake_drift = settling_constant(folder)

    parameters = {
        "VBE_27": vbe[0], "VBE_SLOPE": vbe[1], "VBE_CURVATURE": vbe[2],
        "VBG_27": vbg[0], "VBG_SLOPE": vbg[1], "VBG_CURVATURE": vbg[2],
        "GAIN": gain, "STAGE_OFFSET": stage_offset, "HEADROOM": headroom(folder, vdd),
        "SETTLING_TIME_NS": constant * 1e9, "VDD_TRIP": detector_trip(folder, dvdd),
    }
    lines = ["package thermo_parameters;"]
    lines += [f"    localparam real {name} = {value:.12g};" for name, value in parameters.items()]
    lines += ["", "    function automatic real tap_ratio(input logic [4:0] code);", "        case (code)"]
    lines += [f"            5'd{code}: return {ratio:.12g};" for code, ratio in enumerate(taps)]
    lines += ["            default: return 0.0;", "        endcase", "    endfunction", "endpackage"]
    (folder / PACKAGE).write_text("\n".join(lines) + "\n")

    for name, value in parameters.items():
        print(f"{name.lower()} = {value:.9g}")
    print(f"loop_offset_mV = {offset * 1e3:.6g}")
    print(f"loop_offset_drift_uV = {offset_drift * 1e6:.4g}")
    print(f"vbe_fit_residual_mV = {vbe[3] * 1e3:.4g}")
    print(f"vbg_fit_residual_mV = {vbg[3] * 1e3:.4g}")
    print(f"unchopped_settled_us = {(settled - WAKE) * 1e6:.4g}")
    print(f"wake_drift_mV = {wake_drift * 1e3:.4g}")
    return folder / PACKAGE


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise MeasureError(f"{name} is not on PATH")
    return path


def kit_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MeasureError("PDK_ROOT is not set")
    cells = Path(root, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "verilog")
    return [str(cells / "sg13g2_stdcell.v"), str(cells / "sg13g2_udp.v")]


def simulate_model(folder, package, bench, top, parameters=(), name=None):
    """Compile the model, the sequencer and a bench in Icarus, run it and return what it printed."""
    name = name or top
    binary = folder / f"{name}.vvp"
    command = [tool("iverilog"), "-g2012", "-gno-specify", "-o", str(binary), "-s", top]
    command += [f"-P{top}.{key}={value}" for key, value in parameters]
    command += [str(package), str(ROOT / "rtl" / "seq.sv"), str(ROOT / "model" / "thermo_model.sv"), str(bench)]
    command += kit_models()
    compiled = subprocess.run(command, capture_output=True, text=True, timeout=300)
    (folder / f"{name}_compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise MeasureError(f"iverilog failed on {name}; see {folder / (name + '_compile.log')}")
    run = subprocess.run([tool("vvp"), "-n", str(binary)], capture_output=True, text=True, timeout=600, cwd=folder)
    (folder / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise MeasureError(f"vvp failed on {name}; see {folder / (name + '.log')}")
    return run.stdout


def sweeps(output):
    """VTEMP over the 32 codes and over the temperatures, from the model bench's lines."""
    codes = {int(code): float(value) for code, value in re.findall(r"(?m)^code (\d+) vtemp (\S+)$", output)}
    curve = {float(t): float(v) for t, v, _ in re.findall(r"(?m)^temperature (\S+) vtemp (\S+) vbg (\S+)$", output)}
    if sorted(codes) != list(range(32)):
        raise MeasureError(f"the model bench printed codes {sorted(codes)}, not 0 to 31")
    if sorted(curve) != sorted(TEMPERATURES):
        raise MeasureError(f"the model bench printed temperatures {sorted(curve)}, not {list(TEMPERATURES)}")
    down = re.search(r"(?m)^powered_down vtemp (\S+) vbg (\S+) ready (\S+)$", output)
    if down is None or float(down[1]) != 0.0 or float(down[2]) != 0.0 or down[3] != "0":
        raise MeasureError("the model's outputs are not at ground in power-down")
    values = [*codes.values(), *curve.values()]
    if not all(math.isfinite(value) for value in values):
        raise MeasureError("the model bench printed a value that is not finite")
    return np.array([codes[code] for code in range(32)]), curve


def trim_figures(codes, curve):
    """Largest step, span and reversals of the trim, in C by the sensitivity of the model's own curve."""
    sensitivity, _, _ = slope_fit(SENSITIVITY_POINTS, [curve[t] for t in SENSITIVITY_POINTS])
    if sensitivity <= 0:
        raise MeasureError(f"the model's sensitivity is {sensitivity * 1e3:.4g} mV/C")
    steps = np.diff(codes)
    direction = 1.0 if codes[-1] >= codes[0] else -1.0
    return {
        "sens_mV_per_C": sensitivity * 1e3,
        "trim_step_max_C": float(np.max(np.abs(steps))) / sensitivity,
        "trim_step_min_C": float(np.min(np.abs(steps))) / sensitivity,
        "trim_span_C": float(codes[-1] - codes[0]) / sensitivity,
        "trim_reversals": int(np.sum(steps * direction <= 0)),
    }


def transistor_curve(folder):
    """Settled VTEMP at code 16 and its worst drift, from the tempco deck, one ngspice run a temperature."""
    lines = deck_lines(HERE / "tempco.sp")
    if sum(line.strip() == TEMPCO_SWEEP for line in lines) != 1:
        raise MeasureError(f"benches/tempco.sp no longer has the line '{TEMPCO_SWEEP}'")

    def settled(temperature):
        single = [f"foreach t {temperature:g}" if line.strip() == TEMPCO_SWEEP else line for line in lines]
        run = folder / f"tempco_{temperature:g}"
        run.mkdir(exist_ok=True)
        run_until_complete(run, "tempco", lambda: single)
        data = read_waves(run / f"tempco_{temperature:g}.txt", ["vtemp"])
        drift = checked_drift(f"VTEMP at {temperature:g} C", data["time"], data["vtemp"], TEMPCO_DRIFT)
        return settled_value(data["time"], data["vtemp"], PERIOD), drift

    results = {temperature: settled(temperature) for temperature in TEMPERATURES}
    return {t: value for t, (value, _) in results.items()}, worst([drift for _, drift in results.values()])


def main():
    compared = setting("CORNER") in sys.argv[1:]
    folder = Path(setting("DIR"))

    package = extract(folder)
    output = simulate_model(folder, package, HERE / "model_tb.sv", "model_tb", [("SUPPLY", float(setting("VDD")))])
    codes, curve = sweeps(output)
    for name, value in trim_figures(codes, curve).items():
        print(f"{name} = {value:.6g}")
    for temperature in TEMPERATURES:
        print(f"model_vtemp_at_{int(temperature) + 40} = {curve[temperature]:.6g}")

    # against the transistors where the agreement is judged
    if compared:
        settled, drift = transistor_curve(folder)
        errors = [curve[t] - settled[t] for t in TEMPERATURES]
        for temperature, error in zip(TEMPERATURES, errors):
            print(f"transistor_vtemp_at_{int(temperature) + 40} = {settled[temperature]:.6g}")
            print(f"vtemp_err_at_{int(temperature) + 40}_mV = {error * 1e3:.4g}")
        print(f"vtemp_err_mV = {max(abs(error) for error in errors) * 1e3:.4g}")
        print(f"transistor_vtemp_drift_mV = {drift * 1e3:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, SimulationError, OSError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
