import sys
from pathlib import Path

from attempt import SimulationError, deck_lines, report, run_until_complete, setting

TEMPERATURES = ("-40", "0", "27", "55", "85")
SWEEP = "foreach t " + " ".join(TEMPERATURES)


def main():
    folder = Path(setting("DIR"))
    lines = deck_lines(Path(__file__).resolve().parent / "tempco.sp")
    if sum(line.strip() == SWEEP for line in lines) != 1:
        sys.exit(f"tempco: benches/tempco.sp no longer has the line '{SWEEP}'")
    # one ngspice run a temperature, so a stall repeats only its own temperature
    for temperature in TEMPERATURES:
        single = [f"foreach t {temperature}" if line.strip() == SWEEP else line for line in lines]
        try:
            attempt = run_until_complete(folder, f"tempco_{temperature}", lambda: single)
        except SimulationError as error:
            sys.exit(f"tempco: {error}")
        print(f"attempts_at_{int(temperature) + 40} = {attempt}")
    report(folder, ["tempco"])


if __name__ == "__main__":
    main()
