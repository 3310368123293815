import re
import subprocess
import sys
from pathlib import Path

from model import HERE, MeasureError, SimulationError, extract, setting, simulate_model

FIGURES = ("failures", "unknown_outputs")
CASES = {"pd_start": 0, "supply_ramp": 1}


def counts(name, output):
    found = {figure: re.findall(rf"(?m)^{figure} = (\d+)$", output) for figure in FIGURES}
    for figure, values in found.items():
        if len(values) != 1:
            raise MeasureError(f"{name} printed {len(values)} lines '{figure} = N', expected one")
    result = {figure: int(values[0]) for figure, values in found.items()}
    listed = sum(line.startswith("FAIL") for line in output.splitlines())
    if listed != result["failures"]:
        raise MeasureError(f"{name} listed {listed} failures but counted {result['failures']}")
    return result


def main():
    folder = Path(setting("DIR"))
    package = extract(folder)
    totals = dict.fromkeys(FIGURES, 0)
    for case, ramp in CASES.items():
        name = f"seqtb_{case}"
        parameters = [("SUPPLY", float(setting("VDD"))), ("SUPPLY_RAMP", ramp)]
        output = simulate_model(folder, package, HERE / "seqtb.sv", "seqtb", parameters, name=name)
        for line in output.splitlines():
            if line.startswith(("FAIL", "wake")):
                print(f"{case}: {line}", file=sys.stderr)
        for figure, value in counts(name, output).items():
            print(f"{figure}_{case} = {value}")
            totals[figure] += value
    for figure, value in totals.items():
        print(f"{figure} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, SimulationError, OSError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"seqtb: {error}", file=sys.stderr)
        sys.exit(1)
