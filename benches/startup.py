import re
import shutil
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from attempt import SimulationError, cosim_include, deck_lines, report, run_until_complete, setting, with_cosim
from meas import MeasureError

# name, deck case, VDD ramp time, stop time, further parameters
# The PD case is the whole bench's stimulus, so it ends once the core has reached its operating point, about
# 140 us after PD falls at slow, and held it four periods; the others run until READY and eight settled
# periods after it. With PD low from the start, VDD_OK stays low for more than four clock periods in the 1 ms
# VDD cases, which wait for the 72-period count; the 10 us VDD ramp and DVDD last release within three
# periods and take the short count. The power sequences release PD 700 us into a 1 ms VDD ramp, ramp both
# supplies together, or ramp VDD with DVDD at its low end, where the VDD detector trips earliest.
CASES = (
    ("pd", 1, 10e-6, 200e-6, {}),
    ("vdd_fast", 2, 10e-6, 360e-6, {}),
    ("vdd_slow", 2, 1e-3, None, {}),
    ("dvdd_last", 3, 10e-6, 360e-6, {}),
    ("low_current", 4, 10e-6, 205e-6, {}),
    ("pd_in_ramp", 5, 1e-3, None, {"tpd": 705e-6}),
    ("together", 6, 1e-3, None, {}),
    ("dvdd_low", 2, 1e-3, None, {"dvdd": 1.08}),
)
# The 1 ms ramps stop 640 us after VDD passes DVDD + 1.2 V, at or above the detector's trip at every corner
# (2.08 V at DVDD 1.08 V, 2.49 V at 1.32 V), which leaves the 72-period count after it, and at least 100 us
# after VDD has reached its final value.
RAMP_START = 5e-6
TRIP_ABOVE_DVDD = 1.2
AFTER_PRESENT = 640e-6
AFTER_RAMP = 100e-6
TRAN = "tran 0.2u 900u"
LOW_CURRENT = 0.5e-6
HOLD_UNTIL = 45e-6


def low_current_gate(folder):
    """GATE at which one 5 uA mirror unit gives a tenth of its current: the core's low-current point."""
    deck = [
        "* low-current point of the core mirror",
        f".include {setting('HEADER')}",
        f"VDD VDD 0 {setting('VDD')}",
        "VG G 0 0",
        "VD D 0 0.65",
        "XMA D G VDD VDD sg13_hv_pmos w=8u l=8u as=2.32p ad=2.32p ps=16.58u pd=16.58u",
        ".control",
        f"dc VG {float(setting('VDD')) - 1.6:.4g} {setting('VDD')} 1m",
        "wrdata gate_sweep.txt i(VD)",
        ".endc",
        ".end",
    ]
    run_until_complete(folder, "gate_sweep", lambda: deck)
    data = np.loadtxt(folder / "gate_sweep.txt")
    gate, current = data[:, 0], np.abs(data[:, 1])
    if not (current.max() > LOW_CURRENT > current.min()):
        raise MeasureError(f"the mirror unit never carries {LOW_CURRENT * 1e6:g} uA in the sweep")
    order = np.argsort(current)
    return float(np.interp(LOW_CURRENT, current[order], gate[order]))


def hold_lines(gate):
    """GATE held through a switch until HOLD_UNTIL, then let go."""
    return [
        f"VHOLD GATEHOLD 0 {gate:.6g}",
        f"VHOLDON HOLDON 0 pwl(0 1 {HOLD_UNTIL:g} 1 {HOLD_UNTIL + 10e-9:g} 0)",
        "SHOLD xdut.xanalog.gate GATEHOLD HOLDON 0 gatehold",
        ".model gatehold sw vt=0.5 vh=0.1 ron=10 roff=1e12",
    ]


def run_case(folder, cosim, name, case, ramp, stop, parameters, extra):
    here = folder / name
    here.mkdir(exist_ok=True)
    settings = " ".join(f"{key}={value:g}" for key, value in parameters.items() if key != "dvdd")

    def deck():
        lines = deck_lines(ROOT / "benches" / "startup.sp", f"case={case} tramp={ramp:g} {settings}".rstrip())
        if "dvdd" in parameters:
            lines = [re.sub(r"\bdvdd=\S+", f"dvdd={parameters['dvdd']:g}", line) if line.startswith(".param vdd=")
                     else line for line in lines]
        lines = with_cosim(lines, cosim)
        if sum(line.strip() == TRAN for line in lines) != 1:
            raise SimulationError(f"benches/startup.sp no longer has the line '{TRAN}'")
        lines = [f"tran 0.2u {stop:g}" if line.strip() == TRAN else line for line in lines]
        return lines[:-1] + extra + lines[-1:]

    attempt = run_until_complete(here, "startup", deck)
    shutil.copy(here / "startup.txt", folder / f"startup_{name}.txt")
    shutil.copy(here / "startup_logic.txt", folder / f"startup_{name}_logic.txt")
    return attempt


def main():
    names = sys.argv[1:] or [name for name, *_ in CASES[:5]]
    unknown = sorted(set(names) - {name for name, *_ in CASES})
    if unknown:
        sys.exit(f"startup: no case named {', '.join(unknown)}")
    cases = [case for case in CASES if case[0] in names]
    vdd = float(setting("VDD"))
    dvdd = float(setting("DVDD"))
    cases = [(name, case, ramp,
              stop or max(RAMP_START + ramp * (parameters.get("dvdd", dvdd) + TRIP_ABOVE_DVDD) / vdd + AFTER_PRESENT,
                          RAMP_START + ramp + AFTER_RAMP), parameters)
             for name, case, ramp, stop, parameters in cases]
    folder = Path(setting("DIR"))
    try:
        cosim = cosim_include(folder, "../")
    except SimulationError as error:
        sys.exit(f"startup: {error}")

    extra = {}
    if "low_current" in names:
        try:
            gate = low_current_gate(folder)
        except (SimulationError, MeasureError, OSError, ValueError) as error:
            sys.exit(f"startup: {error}")
        print(f"gate_hold_V = {gate:.6g}")
        extra["low_current"] = hold_lines(gate)

    # one case at a time, each in its own folder and ngspice process
    for name, case, ramp, stop, parameters in cases:
        try:
            attempt = run_case(folder, cosim, name, case, ramp, stop, parameters, extra.get(name, []))
            print(f"attempts_{name} = {attempt}")
        except SimulationError as error:
            sys.exit(f"startup: {name}: {error}")

    report(folder, ["startup", ",".join(name for name, *_ in cases)])


if __name__ == "__main__":
    main()
