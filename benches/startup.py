import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from attempt import SimulationError, deck_lines, report, run_until_complete, setting

CASES = (1, 2, 3)
STARTED_BY = 300e-6


def main():
    folder = Path(setting("DIR"))
    # The compiled sequencer is copied beside the decks and named there without a path, because ngspice folds
    # the .model line to lower case and a project path with capitals is then not found.
    shutil.copy(ROOT / "build" / "seq" / "seq_cosim.vvp", folder / "seq_cosim.vvp")
    text = (ROOT / "benches" / "seq_cosim.inc").read_text()
    if "$ROOT/build/seq/seq_cosim.vvp" not in text:
        sys.exit("startup: benches/seq_cosim.inc no longer names $ROOT/build/seq/seq_cosim.vvp")
    cosim = folder / "seq_cosim.inc"
    cosim.write_text(text.replace("$ROOT/build/seq/", "./"))

    for case in CASES:
        def deck():
            lines = deck_lines(ROOT / "benches" / "startup.sp", f"case={case}")
            return [f".include {cosim}" if line.endswith("/seq_cosim.inc") else line for line in lines]

        try:
            attempt = run_until_complete(folder, f"startup_{case}", deck)
        except SimulationError as error:
            sys.exit(f"startup: {error}")
        print(f"attempts_{case} = {attempt}")
        (folder / "startup.txt").rename(folder / f"startup_{case}.txt")
        (folder / "startup_logic.txt").rename(folder / f"startup_{case}_logic.txt")

    report(folder, ["startup", ",".join(map(str, CASES)), ",".join(f"{STARTED_BY:g}" for _ in CASES)])


if __name__ == "__main__":
    main()
