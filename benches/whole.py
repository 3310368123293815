import sys
from pathlib import Path

from attempt import SimulationError, cosim_include, deck_lines, report, run_until_complete, setting


def main():
    folder = Path(setting("DIR"))
    try:
        cosim = cosim_include(folder, "")
        lines = [f".include {cosim}" if line.endswith("/seq_cosim.inc") else line
                 for line in deck_lines(Path(__file__).resolve().parent / "whole.sp")]
        attempt = run_until_complete(folder, "whole", lambda: lines)
    except SimulationError as error:
        sys.exit(f"whole: {error}")
    print(f"attempts = {attempt}")
    report(folder, ["whole"])


if __name__ == "__main__":
    main()
