import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from meas import MeasureError, read_waves
from meas.waves import read_text
from results import ResultsError, read_commit

CORNERS = ("typ", "slow", "fast")
GRID_TEMPERATURES = tuple(range(-40, 90, 5))
TRIM_TEMPERATURE = 27
CODES = tuple(range(32))
MID_CODE = 16
SLOPE = 14.0e-3
WHOLE_DECK = Path(__file__).resolve().parent.parent / "benches" / "whole.sp"
ROUTED = "reports/ihp-sg13g2/seq/base/final_routing.webp.png"
WHOLE_VECTORS = ("vtemp", "ready", "vbg", "o1", "ph1", "ivdd", "idvdd")
SAMPLES = 30
OFFSET_LIMIT_MV = 0.3
FIGURE_SIZE = (6.4, 4.0)
DPI = 100
LARGEST_PNG = 60_000
CAPTION_SIZE = 7
CAPTION_ROOM = 0.05


class PlotError(Exception):
    pass


def nominal(temperature):
    return 0.25 + SLOPE * (np.asarray(temperature, dtype=float) + 40.0)


def read_lines(path):
    lines = [(number, line.strip()) for number, line in enumerate(read_text(path).splitlines(), 1) if line.strip()]
    if not lines:
        raise PlotError(f"{path}: empty file")
    return lines


def number(token, where):
    try:
        value = float(token)
    except ValueError:
        raise PlotError(f"{where}: {token!r} is not a number") from None
    if not math.isfinite(value):
        raise PlotError(f"{where}: {token!r} is not finite")
    return value


def read_csv(path, header):
    lines = read_lines(path)
    found = [name.strip() for name in lines[0][1].split(",")]
    if found != header:
        raise PlotError(f"{path}:{lines[0][0]}: header is {','.join(found)!r}, expected {','.join(header)!r}")
    if len(lines) < 2:
        raise PlotError(f"{path}: header but no data")
    rows = []
    for line_number, line in lines[1:]:
        fields = line.split(",")
        where = f"{path}:{line_number}"
        if len(fields) != len(header):
            raise PlotError(f"{where}: {len(fields)} fields where the header has {len(header)}")
        rows.append([number(field.strip(), where) for field in fields])
    return np.array(rows)


def read_model(path):
    table = {}
    for temperature, code, vtemp in read_csv(path, ["temperature", "code", "vtemp"]):
        if code != round(code):
            raise PlotError(f"{path}: code {code:g} is not a whole number")
        key = (temperature, int(code))
        if key in table:
            raise PlotError(f"{path}: two rows for {temperature:g} C, code {int(code)}")
        table[key] = vtemp
    for temperature in (*GRID_TEMPERATURES, TRIM_TEMPERATURE):
        for code in CODES:
            if (float(temperature), code) not in table:
                raise PlotError(f"{path}: no row for {temperature} C, code {code}")
    return table


def read_offset(path):
    values = []
    for line_number, line in read_lines(path):
        match = re.fullmatch(r"offset_mV\s*=\s*(\S+)", line)
        if match:
            values.append(number(match[1], f"{path}:{line_number}"))
    if len(values) != 1:
        raise PlotError(f"{path}: {len(values)} lines 'offset_mV = number', expected one")
    return values[0]


def pd_falls():
    """PD's falling edge in the whole-circuit bench, its parameter twake."""
    found = re.findall(r"\btwake=(\d+(?:\.\d+)?)u\b", WHOLE_DECK.read_text())
    if len(set(found)) != 1:
        raise PlotError(f"{WHOLE_DECK}: no single 'twake=Nu'")
    return float(found[0]) * 1e-6


def finish(figure, caption):
    """A caption line at the foot of the figure names the run that made its curves."""
    figure.tight_layout(rect=(0, CAPTION_ROOM, 1, 1))
    figure.text(0.01, 0.01, caption, fontsize=CAPTION_SIZE, color="0.3", ha="left", va="bottom")


def save(figure, path):
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    size = path.stat().st_size
    if size > LARGEST_PNG:
        raise PlotError(f"{path}: {size} bytes, more than {LARGEST_PNG}")


def plot_temperature(models, transistors, caption, path):
    figure, axis = plt.subplots(figsize=FIGURE_SIZE, dpi=DPI)
    for corner in CORNERS:
        temperatures = sorted(temperature for temperature, code in models[corner] if code == MID_CODE)
        axis.plot(temperatures, [models[corner][(temperature, MID_CODE)] for temperature in temperatures], label=corner)
    ends = np.array([GRID_TEMPERATURES[0], GRID_TEMPERATURES[-1]])
    axis.plot(ends, nominal(ends), "k--", linewidth=1, label="ideal, 14.0 mV/°C")
    if transistors is not None:
        axis.plot(transistors[:, 0], transistors[:, 1], "ko", markersize=4, fillstyle="none", label="transistors, typ")
    axis.set_xlabel("Temperature (°C)")
    axis.set_ylabel("VTEMP (V)")
    axis.set_title(f"VTEMP against temperature, code {MID_CODE}")
    axis.grid(alpha=0.3)
    axis.legend()
    finish(figure, caption)
    save(figure, path)


def plot_trim(models, caption, path):
    figure, axis = plt.subplots(figsize=FIGURE_SIZE, dpi=DPI)
    for corner in CORNERS:
        axis.plot(CODES, [models[corner][(float(TRIM_TEMPERATURE), code)] for code in CODES], "o-", markersize=3, label=corner)
    axis.set_xlabel("Trim code")
    axis.set_ylabel("VTEMP (V)")
    axis.set_title(f"Trim sweep at {TRIM_TEMPERATURE} °C")
    axis.set_xticks(range(0, 32, 4))
    axis.grid(alpha=0.3)
    axis.legend()
    finish(figure, caption)
    save(figure, path)


def plot_wake(time, waves, falls, caption, path):
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=FIGURE_SIZE, dpi=DPI, gridspec_kw={"height_ratios": [3, 1]})
    microseconds = time * 1e6
    upper.plot(microseconds, waves["vtemp"], linewidth=1, label="VTEMP")
    upper.plot(microseconds, waves["vbg"], linewidth=1, label="VBG")
    lower.plot(microseconds, waves["ready"], "C2", linewidth=1, label="READY")
    for axis in (upper, lower):
        axis.axvline(falls * 1e6, color="k", linestyle=":", linewidth=1)
        axis.grid(alpha=0.3)
    upper.text(falls * 1e6, 0.55, f" PD falls, {falls * 1e6:g} µs", transform=upper.get_xaxis_transform(), fontsize=8)
    upper.set_ylabel("Voltage (V)")
    upper.legend(loc="center right")
    lower.set_ylabel("READY (V)")
    lower.set_xlabel("Time (µs)")
    lower.set_xlim(0, microseconds[-1])
    upper.set_title(f"Wake from power-down, typ, code {MID_CODE}")
    finish(figure, caption)
    save(figure, path)


def plot_offset(offsets, caption, path):
    figure, axis = plt.subplots(figsize=FIGURE_SIZE, dpi=DPI)
    mean, sigma = float(np.mean(offsets)), float(np.std(offsets, ddof=1))
    axis.hist(offsets, bins="auto", color="C0", edgecolor="k", linewidth=0.5)
    axis.axvline(-OFFSET_LIMIT_MV, color="k", linestyle="--", linewidth=1, label=f"limit on mean ±3σ, ±{OFFSET_LIMIT_MV:g} mV")
    for bound in (mean - 3 * sigma, mean + 3 * sigma):
        axis.axvline(bound, color="C3", linestyle=":", linewidth=1, label="mean ±3σ" if bound < mean else None)
    axis.axvline(OFFSET_LIMIT_MV, color="k", linestyle="--", linewidth=1)
    widest = max(OFFSET_LIMIT_MV, float(np.max(np.abs(offsets)))) * 1.15
    axis.set_xlim(-widest, widest)
    axis.set_xlabel("Loop offset (mV)")
    axis.set_ylabel("Seeds")
    axis.set_title(f"Loop offset, slow, {len(offsets)} seeds: mean {mean:.3f} mV, σ {sigma:.3f} mV")
    axis.legend(loc="upper right")
    axis.grid(alpha=0.3, axis="y")
    finish(figure, caption)
    save(figure, path)


def read_picture(path):
    try:
        return plt.imread(path)
    except (OSError, ValueError) as error:
        raise PlotError(f"{path}: {error}") from None


def plot_layout(image, path):
    figure = plt.figure(figsize=(3.2, 3.2), dpi=DPI)
    axis = figure.add_axes([0, 0, 1, 1])
    axis.imshow(image)
    axis.set_axis_off()
    save(figure, path)


def main(arguments):
    if len(arguments) != 5:
        raise PlotError("usage: python3 doc/plots.py SPEC MODEL FLOW OUT RUN, RUN being the .ci/run's build/ci_run.txt")
    spec, model, flow, out, run = (Path(argument) for argument in arguments)

    # Every input is read before the first plot is drawn, so a bad file leaves no new plot behind.
    # runs named on the curves
    commit = read_commit(run)
    model_commit = read_commit(model / "run.txt")
    model_caption = f"bench model, make model_records on {model_commit}: the real-number model"
    ci_caption = f".ci/run of {commit}, core extracted"

    # model tables
    model_paths = {corner: model / f"{corner}.csv" for corner in CORNERS}
    models = {corner: read_model(path) for corner, path in model_paths.items()}
    transistor_path = model / "typ_transistors.csv"
    transistors = read_csv(transistor_path, ["temperature", "vtemp"]) if transistor_path.exists() else None

    # wake waveform
    whole_path = spec / "whole" / "typ" / "whole.txt"
    waves = read_waves(whole_path, WHOLE_VECTORS)
    time = waves["time"]
    falls = pd_falls()
    if time[-1] <= falls:
        raise PlotError(f"{whole_path}: the run ends at {time[-1] * 1e6:g} us, before PD falls")

    # offset seeds
    sample_folder = spec / "offset"
    offset_paths = [sample_folder / f"slow_sample_{sample}" / "command.log" for sample in range(1, SAMPLES + 1)]
    offsets = np.array([read_offset(path) for path in offset_paths])

    # routed sequencer
    picture = flow / ROUTED
    image = read_picture(picture)

    # plots
    out.mkdir(parents=True, exist_ok=True)
    temperature_inputs = [*model_paths.values()] + ([transistor_path] if transistors is not None else [])
    transistor_words = ", transistors at typ from the same records" if transistors is not None else ""
    plot_temperature(models, transistors, model_caption + transistor_words, out / "curve_vtemp_temperature.png")
    print(f"curve_vtemp_temperature.png: {', '.join(map(str, temperature_inputs))}")
    plot_trim(models, model_caption, out / "curve_trim.png")
    print(f"curve_trim.png: {', '.join(map(str, model_paths.values()))}")
    plot_wake(time, waves, falls, f"bench whole at typ, {ci_caption}", out / "curve_wake.png")
    print(f"curve_wake.png: {whole_path}")
    plot_offset(offsets, f"bench offset at slow, {SAMPLES} seeds, {ci_caption}", out / "curve_offset_histogram.png")
    print(f"curve_offset_histogram.png: {sample_folder}/slow_sample_{{1..{SAMPLES}}}/command.log")
    plot_layout(image, out / "layout_seq.png")
    print(f"layout_seq.png: {picture}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (PlotError, MeasureError, ResultsError) as error:
        sys.exit(f"plots: {error}")
