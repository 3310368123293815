import re
import sys
from pathlib import Path

HEADER = [
    "| bench | ngspice runs | stalled attempts | CPU in all | largest run | its CPU | accepted | rejected | iterations |",
    "|---|---|---|---|---|---|---|---|---|",
]


def count(pattern, text):
    found = re.search(pattern, text)
    return int(found[1]) if found else 0


def runs(folder):
    """Each ngspice log under folder that reports its analysis time, with its counts."""
    found = []
    for log in sorted(folder.glob("**/*.log")):
        text = log.read_text(errors="replace")
        seconds = re.search(r"Total analysis time \(seconds\) = (\S+)", text)
        if seconds:
            found.append((float(seconds[1]), log.relative_to(folder), count(r"Accepted timepoints = (\d+)", text),
                          count(r"Rejected timepoints = (\d+)", text), count(r"Total iterations = (\d+)", text),
                          "Timestep too small" in text))
    return found


def main():
    spec = Path(sys.argv[1])
    if not spec.is_dir():
        sys.exit(f"run_usage: {spec} is not a folder")
    lines = list(HEADER)
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        found = runs(bench)
        if not found:
            lines.append(f"| {bench.name} | 0 | | | no ngspice run | | | | |")
            continue
        largest = max(found)
        lines.append(f"| {bench.name} | {len(found)} | {sum(run[5] for run in found)} | {sum(run[0] for run in found):.0f} s "
                     f"| {largest[1]} | {largest[0]:.0f} s | {largest[2]} | {largest[3]} | {largest[4] / 1000:.0f} k |")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
