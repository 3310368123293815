import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TONES = (("1k", "supply_tones", "_1k"), ("10k", "supply_ripple", ""), ("50k", "supply_tones", "_50k"),
         ("120k", "supply_tones", "_120k"))
TONE_FIGURES = ("vtemp_deviation", "vbg_deviation", "gate_pp", "vdd_tone", "vtemp_drift")
TONE_UNITS = {"vdd_tone": "mVpp"}
CORNERS = ("typ", "slow", "fast")
LINE_FIGURES = ("line_vtemp_mV_per_V", "line_vtemp_span_mV", "line_vbg_mV_per_V", "line_vbg_span_mV")
SUPPLIES = tuple(range(2700, 3700, 100))


def figures(log):
    """The figures printed as 'name = number' in log, or None when the log is missing."""
    if not log.is_file():
        return None
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", log.read_text(errors="replace"))}


def failure(log):
    """The last line that names a failure in log, for the table."""
    if not log.is_file():
        return "not run"
    lines = [line for line in log.read_text(errors="replace").splitlines() if re.match(r"\w+: ", line)]
    return f"failed: {lines[-1]}" if lines else "failed with no figure"


def tone_length(folder, stem, attempt):
    """The transient's end in the attempt that completed, from its deck."""
    deck = folder / f"{stem}_{attempt}.sp"
    if not deck.is_file():
        return None
    found = re.search(r"(?m)^tran\s+\S+\s+(\S+)", deck.read_text())
    return found[1] if found else None


def tone_rows(spec, missing):
    rows = ["| tone | run ends | attempt | VTEMP deviation | VBG deviation | GATE's period average, pp | VDD tone, "
            "measured | VTEMP drift before the tone |",
            "|---|---|---|---|---|---|---|---|"]
    for label, bench, suffix in TONES:
        folder = spec / bench / "typ"
        log = folder / "command.log"
        values = figures(log) or {}
        names = [f"{figure}{suffix}_{TONE_UNITS.get(figure, 'mV')}" for figure in TONE_FIGURES]
        attempt_name = f"attempts{suffix}"
        if any(name not in values for name in names) or attempt_name not in values:
            missing.append(f"the {label[:-1]} kHz tone ({bench})")
            rows.append(f"| {label[:-1]} kHz | {failure(log)} | | | | | | |")
            continue
        stem = f"supply_ripple{suffix}" if suffix else "attempt"
        attempt = int(values[attempt_name])
        length = tone_length(folder, stem, attempt)
        length = f"{length[:-1]} us" if length and length.endswith("u") else length or "unread"
        deviation, vbg, gate, tone, drift = (values[name] for name in names)
        rows.append(f"| {label[:-1]} kHz | {length} | {attempt} | {deviation:.3f} mV | {vbg:.3f} mV | {gate:.3f} mV "
                    f"| {tone:.2f} mV | {drift:+.4f} mV |")
    return rows


def corner_of(folder):
    """Process, VDD and temperature from the first line of the run's deck, '* run at tt, 3.3 V, 27 C'."""
    deck = folder / "run.sp"
    if not deck.is_file():
        return None
    found = re.match(r"\* run at (\w+), (\S+) V, (\S+) C", deck.read_text())
    return found.groups() if found else None


def line_rows(spec, missing):
    summary = ["| corner | process | temperature | VTEMP slope | VTEMP span | VBG slope | VBG span |",
               "|---|---|---|---|---|---|---|"]
    points = {}
    for corner in CORNERS:
        folder = spec / "line_regulation" / corner
        values = figures(folder / "post.log") or {}
        found = corner_of(folder)
        names = [*LINE_FIGURES, *(f"vtemp_at_{supply}mV" for supply in SUPPLIES)]
        if found is None or any(name not in values for name in names):
            missing.append(f"line regulation at {corner}")
            reason = failure(folder / "post.log") if (folder / "run.sp").is_file() else "not run"
            summary.append(f"| {corner} | {reason} | | | | | |")
            continue
        process, _, temperature = found
        slope, span, vbg_slope, vbg_span = (values[name] for name in LINE_FIGURES)
        summary.append(f"| {corner} | {process} | {temperature} C | {slope:.3f} mV/V | {span:.3f} mV "
                       f"| {vbg_slope:.3f} mV/V | {vbg_span:.3f} mV |")
        points[corner] = [values[f"vtemp_at_{supply}mV"] for supply in SUPPLIES]

    table = ["| VDD | " + " | ".join(f"VTEMP at {corner}" for corner in CORNERS) + " |",
             "|---|" + "---|" * len(CORNERS)]
    for index, supply in enumerate(SUPPLIES):
        cells = [f"{points[corner][index]:.5f} V" if corner in points else "not run" for corner in CORNERS]
        table.append(f"| {supply / 1000:.1f} V | " + " | ".join(cells) + " |")
    return summary, table


def revision():
    """The commit of the tree, and whether the files the runs read had changes on top of it."""
    def git(*arguments):
        return subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    commit = git("rev-parse", "--short", "HEAD") or "unknown"
    changed = git("status", "--porcelain", "--", "analog", "benches", "layout", "signoff")
    return f"{commit}, with uncommitted changes to the netlists, benches or configuration" if changed else commit


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: supply_records.py OUTPUT TONES_SPEC LINE_SPEC")
    output, tones, line = Path(sys.argv[1]), Path(sys.argv[2]), Path(sys.argv[3])
    missing = []
    tone_table = tone_rows(tones, missing)
    summary, points = line_rows(line, missing)
    text = [
        "# Supply records",
        "",
        f"Generated by `doc/supply_records.py`, which `make supply_records` runs after its simulations, from the "
        f"runs in `{tones}` and `{line}` on commit {revision()}; do not edit. Every figure comes from `signoff sim "
        "signoff/thermo.toml` with bgr_core and chop_ota extracted from their layout, capacitance only, and every "
        "other block as its schematic.",
        "",
        "## VDD ripple",
        "",
        "The `supply_ripple` deck holds the macro awake and settled at code 16 and puts a tone of 50 mV pp on VDD "
        "from 122 us, a chopper period boundary. Each figure compares the averages over whole chopper periods of "
        "8 us during the tone with the mean of the four periods before it. The 10 kHz tone is the `supply_ripple` "
        "bench, two of its periods. The other tones are the same deck with another frequency (`supply_tones`), "
        "each run for at least two periods of the tone as the period averages see it, its distance from the "
        "nearest multiple of the 125 kHz chopper frequency, so 120 kHz runs for two of its 5 kHz beats. All run "
        "at typical, 3.3 V and 27 C.",
        "",
        *tone_table,
        "",
        "## DC line regulation",
        "",
        "The `line_regulation` deck holds the awake fixture in each chopper phase with the start-up bypass closed "
        "and takes the mean of the two operating points, the chopped loop's balance, at each VDD from 2.7 to 3.6 V "
        "in steps of 0.1 V, at the corner's process and temperature. These are static points. They show the "
        "loop's DC headroom and regulation, not how it follows a moving supply. The slope is the least-squares "
        "line over the ten points, and the span is the largest less the smallest value.",
        "",
        *summary,
        "",
        *points,
        "",
    ]
    if missing:
        text += [f"Not in this record: {', '.join(missing)}.", ""]
    output.write_text("\n".join(text))
    if missing:
        sys.exit(f"supply_records: missing {', '.join(missing)}")


if __name__ == "__main__":
    main()
