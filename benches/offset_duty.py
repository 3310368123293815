import os
import re
import sys
from pathlib import Path

from attempt import SimulationError, deck_lines, report, run_until_complete, setting

# The duty moves the chopped offset by the unchopped offset times (2D - 1), so samples 1 and 2 take the seeds
# of most positive and most negative unchopped offset in the 30-seed offset run at slow (doc/clock_duty.md).
WORST_SEEDS = (8, 14)


def main():
    folder = Path(setting("DIR"))
    sample = int(setting("SEED"))
    if not 1 <= sample <= len(WORST_SEEDS):
        sys.exit(f"offset_duty: sample {sample} has no seed; it runs samples 1 to {len(WORST_SEEDS)}")
    seed = WORST_SEEDS[sample - 1]
    header = Path(setting("HEADER")).read_text()
    seeded, count = re.subn(r"(?m)^(\.option\s+seed=)\d+", rf"\g<1>{seed}", header)
    if count != 1:
        sys.exit("offset_duty: the header has no single .option seed line")
    (folder / "header_worst_seed.spice").write_text(seeded)
    os.environ["SIGNOFF_HEADER"] = str(folder / "header_worst_seed.spice")
    deck = Path(__file__).resolve().parent / "offset.sp"
    try:
        attempt = run_until_complete(folder, "attempt", lambda: deck_lines(deck))
    except SimulationError as error:
        sys.exit(f"offset_duty: {error}")
    print(f"seed = {seed}")
    print(f"attempts = {attempt}")
    report(folder, ["offset", "2e-6"])


if __name__ == "__main__":
    main()
