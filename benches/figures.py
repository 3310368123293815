import json
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas import MeasureError, first_unknown, period_averages, read_logic, read_waves, ripple_pp, settled_drift, settled_value, settling_time, slope_fit, worst

PERIOD = 8e-6
FIRST_EDGE = 1e-6
AWAKE_FIRST_EDGE = 2e-6
SLOPE = 14.0e-3
SETTLE_TOLERANCE = 1.4e-3
WAKE_DRIFT = 0.35e-3
CHOPPER_WINDOW = 100e-6
LOGIC = ["xdut.xseq.gated_clock_bit", "xdut.xseq.startup_bit", "xdut.xseq.ready_bit"]

# drift of the settled window against the window before it, each bench's reason in doc/measurement.md
TEMPCO_DRIFT = 0.14e-3
RIPPLE_DRIFT = 0.5e-3
OFFSET_DRIFT = 10e-6
CURRENT_DRIFT = 1e-6
STEP_DRIFT = 0.01
SUPPLY_DRIFT = 0.35e-3

# the VDD movements that supply_moves.inc makes in the supply benches
TONE_PP = 50e-3
SUPPLY_STEP = 0.3
VDD_MAX = 3.6
STIMULUS_TOLERANCE = 0.1


def nominal(temperature):
    return 0.25 + SLOPE * (temperature + 40.0)


def setting(name):
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    if value is None:
        raise MeasureError(f"SIGNOFF_{name.upper()} is not set")
    return float(value)


def waves(name, signals):
    return read_waves(Path(os.environ.get("SIGNOFF_DIR", ".")) / name, signals)


def first_period_after(time):
    return FIRST_EDGE + PERIOD * math.ceil((time - FIRST_EDGE) / PERIOD - 1e-9)


def last_period_end(time, first_edge=FIRST_EDGE):
    return first_edge + PERIOD * math.floor((time - first_edge) / PERIOD + 1e-9)


def rising_edge(time, value, level, after):
    above = (value > level) & (time > after)
    if not above.any():
        return math.inf
    index = int(np.argmax(above))
    if index == 0:
        return float(time[0])
    t0, t1, v0, v1 = time[index - 1], time[index], value[index - 1], value[index]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


def logic_known(name, stop):
    logic = read_logic(Path(os.environ.get("SIGNOFF_DIR", ".")) / name, LOGIC)
    unknown = first_unknown(logic, LOGIC, 0.0, stop)
    if unknown is not None:
        raise MeasureError(f"the sequencer's {unknown[1].split('.')[-1]} is unknown at {unknown[0] * 1e6:.4g} us")
    return logic


def window_end(logic, after):
    """First time after `after` at which the start-up window is shut."""
    times = logic["time"]
    shut = [t for t, state in zip(times, logic[LOGIC[1]]) if t > after and state == "0"]
    if not shut:
        raise MeasureError("the start-up window never closed")
    return float(shut[0])


def show(name, value):
    print(f"{name} = {value:.6g}")


def checked_drift(label, time, value, tolerance, periods=4, stop=None):
    try:
        return settled_drift(time, value, PERIOD, tolerance, periods, stop)
    except MeasureError as error:
        raise MeasureError(f"{label}: {error}") from None


def rising_edges(time, value, level, after):
    above = value > level
    crossings = np.flatnonzero(~above[:-1] & above[1:]) + 1
    return int(np.count_nonzero(time[crossings] > after))


def whole(wake):
    data = waves("whole.txt", ["vtemp", "ready", "vbg", "o1", "ph1", "ivdd", "idvdd"])
    time = data["time"]
    logic = logic_known("whole_logic.txt", time[-1])
    start = first_period_after(wake)
    stop = last_period_end(time[-1])
    drift = checked_drift("VTEMP", time, data["vtemp"], WAKE_DRIFT, stop=stop)
    final = settled_value(time, data["vtemp"], PERIOD, stop=stop)
    settled = start + settling_time(time, data["vtemp"], PERIOD, start, SETTLE_TOLERANCE, final=final,
                                    stop=stop) + PERIOD
    ready = rising_edge(time, data["ready"], setting("dvdd") / 2, wake)
    if not math.isfinite(ready):
        raise MeasureError("READY never rose")
    edges = rising_edges(time, data["ph1"], setting("vdd") / 2, time[-1] - CHOPPER_WINDOW)

    show("t_wake_us", (max(settled, ready) - wake) * 1e6)
    show("ready_margin_us", (ready - settled) * 1e6)
    show("t_settle_us", (settled - wake) * 1e6)
    show("vtemp_V", final)
    show("vtemp_drift_mV", drift * 1e3)
    show("vbg_V", settled_value(time, data["vbg"], PERIOD, stop=stop))
    show("chopper_edges", edges)
    show("vtemp_error_C", (final - nominal(setting("temp"))) / SLOPE)
    awake = time > wake + 10e-6
    show("vbg_min_V", float(np.min(data["vbg"][awake])))
    show("o1_min_V", float(np.min(data["o1"][time > wake])))

    # the core's arrival against the end of the filter's bypass
    arrived = rising_edge(time, data["vbg"], 1.0, wake)
    if not math.isfinite(arrived):
        raise MeasureError("VBG never passed 1.0 V")
    closed = window_end(logic, wake)
    show("t_vbg_1v_us", (arrived - wake) * 1e6)

    # energy drawn from both supplies from PD falling until READY, the cost of one reading
    reading = (time >= wake) & (time <= ready)
    power = -(setting("vdd") * data["ivdd"] + setting("dvdd") * data["idvdd"])
    show("wake_energy_nJ", float(np.trapezoid(power[reading], time[reading])) * 1e9)
    show("t_window_end_us", (closed - wake) * 1e6)
    show("window_margin_us", (closed - arrived) * 1e6)


def tempco(temperatures=(-40.0, 0.0, 27.0, 55.0, 85.0)):
    values, drifts = [], []
    for temperature in temperatures:
        data = waves(f"tempco_{temperature:g}.txt", ["vtemp"])
        drifts.append(checked_drift(f"VTEMP at {temperature:g} C", data["time"], data["vtemp"], TEMPCO_DRIFT))
        values.append(settled_value(data["time"], data["vtemp"], PERIOD))
    values = np.array(values)
    ends = [temperatures.index(t) for t in (-40.0, 27.0, 85.0)]
    slope, _, _ = slope_fit(np.array(temperatures)[ends], values[ends])
    show("sens_mV_per_C", slope * 1e3)
    show("vtemp_drift_mV", worst(drifts) * 1e3)
    fit_slope, fit_intercept, residuals = slope_fit(np.array(temperatures), values)
    show("fit_slope_mV_per_C", fit_slope * 1e3)
    show("fit_vtemp27_V", fit_intercept + 27.0 * fit_slope)
    show("bow_C", worst(residuals) / fit_slope)
    for temperature, value in zip(temperatures, values):
        print(f"vtemp_at_{int(temperature) + 40} = {value:.6g}")
    # the committed transfer comes last, so that make transfer can read the fit before the file exists
    committed = json.loads((Path(__file__).resolve().parent / "transfer.json").read_text())
    show("transfer_shift_C", (fit_intercept + 27.0 * fit_slope - committed["vtemp27_V"]) / committed["slope_V_per_C"])


def ripple():
    data = waves("ripple.txt", ["vtemp", "gate"])
    time = data["time"]
    stop = last_period_end(time[-1], AWAKE_FIRST_EDGE)
    drift = checked_drift("VTEMP", time, data["vtemp"], RIPPLE_DRIFT, stop=stop)
    show("ripple_mVpp", ripple_pp(time, data["vtemp"], PERIOD, stop=stop) * 1e3)
    show("vtemp_drift_mV", drift * 1e3)
    show("gate_uVpp", ripple_pp(time, data["gate"], PERIOD, stop=stop) * 1e6)


def quiet_before(time, vdd, start, size):
    """Raises unless VDD holds still before start, so the stimulus starts where the figures assume."""
    before = vdd[time < start]
    if before.size < 2:
        raise MeasureError(f"no VDD record before {start * 1e6:.4g} us")
    if np.ptp(before) > STIMULUS_TOLERANCE * size:
        raise MeasureError(f"VDD moved {np.ptp(before) * 1e3:.3g} mV before {start * 1e6:.4g} us")


def tone_figures(tone_start, name, suffix=""):
    data = waves(f"{name}.txt", ["vtemp", "vbg", "gate", "vdd"])
    time = data["time"]
    stop = last_period_end(time[-1], AWAKE_FIRST_EDGE)

    # the tone as it reaches the macro
    quiet_before(time, data["vdd"], tone_start, TONE_PP)
    tone = float(np.ptp(data["vdd"][time >= tone_start]))
    if abs(tone - TONE_PP) > STIMULUS_TOLERANCE * TONE_PP:
        raise MeasureError(f"VDD carries {tone * 1e3:.4g} mV pp, not {TONE_PP * 1e3:.3g} mV")

    # period averages over the tone against the periods just before it
    drift = checked_drift("VTEMP before the tone", time, data["vtemp"], SUPPLY_DRIFT, stop=tone_start)
    deviations = {}
    for signal in ("vtemp", "vbg"):
        settled = settled_value(time, data[signal], PERIOD, stop=tone_start)
        _, means = period_averages(time, data[signal], PERIOD, start=tone_start, stop=stop)
        deviations[signal] = worst(means - settled)
    _, gate = period_averages(time, data["gate"], PERIOD, start=tone_start, stop=stop)

    show(f"vtemp_deviation{suffix}_mV", abs(deviations["vtemp"]) * 1e3)
    show(f"vbg_deviation{suffix}_mV", abs(deviations["vbg"]) * 1e3)
    show(f"gate_pp{suffix}_mV", float(np.ptp(gate)) * 1e3)
    show(f"vdd_tone{suffix}_mVpp", tone * 1e3)
    show(f"vtemp_drift{suffix}_mV", drift * 1e3)


def supply_ripple(tone_start):
    tone_figures(tone_start, "supply_ripple")


def supply_tones(tone_start, tones):
    for tone in tones:
        tone_figures(tone_start, f"supply_ripple_{tone}", f"_{tone}")


def supply_step(step_at, step_back):
    data = waves("supply_step.txt", ["vtemp", "vdd"])
    time = data["time"]
    stop = last_period_end(time[-1], AWAKE_FIRST_EDGE)
    if stop - step_back < CHOPPER_WINDOW:
        raise MeasureError(f"the run ends {(stop - step_back) * 1e6:.4g} us after the return, under 100 us")

    # the step as it reaches the macro, up where VDD stays within its range and down otherwise
    expected = SUPPLY_STEP if setting("vdd") + SUPPLY_STEP <= VDD_MAX + 1e-6 else -SUPPLY_STEP
    quiet_before(time, data["vdd"], step_at, SUPPLY_STEP)
    before = settled_value(time, data["vdd"], PERIOD, periods=1, stop=step_at)
    during = settled_value(time, data["vdd"], PERIOD, periods=1, stop=step_back)
    step = during - before
    if abs(step - expected) > STIMULUS_TOLERANCE * SUPPLY_STEP:
        raise MeasureError(f"VDD stepped {step:.4g} V, not {expected:.3g} V")

    # each step's window runs to the next movement or the end, against the value settled before the first
    drift = checked_drift("VTEMP before the step", time, data["vtemp"], SUPPLY_DRIFT, stop=step_at)
    settled = settled_value(time, data["vtemp"], PERIOD, stop=step_at)
    show("step_V", step)
    show("vtemp_peak_mV", worst(data["vtemp"][time >= step_at] - settled) * 1e3)
    show("vtemp_drift_mV", drift * 1e3)
    recoveries = []
    for label, start, end in (("step", step_at, step_back), ("return", step_back, stop)):
        try:
            recovery = settling_time(time, data["vtemp"], PERIOD, start, SETTLE_TOLERANCE, final=settled, periods=1,
                                     stop=end)
        except MeasureError as error:
            raise MeasureError(f"VTEMP after the {label}: {error}") from None
        show(f"recovery_{label}_us", recovery * 1e6)
        recoveries.append(recovery)
    show("recovery_us", max(recoveries) * 1e6)


def line_points(name="line_regulation.txt"):
    """VDD with the chopped loop's VTEMP and VBG, the mean of the two held phases, from line_regulation.sp."""
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / name
    try:
        rows = [row.split() for row in path.read_text().split("\n") if row.strip()]
    except OSError as error:
        raise MeasureError(f"{path.name}: {error.strerror}") from error
    points = {}
    for number, row in enumerate(rows, start=1):
        # the first column is the operating point's scale, which names no sweep
        if len(row) != 5:
            raise MeasureError(f"{path.name}, line {number}: {len(row)} columns, need 5")
        try:
            supply, phase, vtemp, vbg = (float(token) for token in row[1:])
        except ValueError as error:
            raise MeasureError(f"{path.name}, line {number}: {error}") from error
        if not all(math.isfinite(value) for value in (supply, phase, vtemp, vbg)) or phase not in (0.0, 1.0):
            raise MeasureError(f"{path.name}, line {number}: {' '.join(row[1:])} is not a held point")
        key = (round(supply, 6), int(phase))
        if key in points:
            raise MeasureError(f"{path.name}, line {number}: {supply:g} V in phase {int(phase)} twice")
        points[key] = (vtemp, vbg)
    supplies = sorted({supply for supply, _ in points})
    missing = [f"{supply:g} V in phase {phase}" for supply in supplies for phase in (0, 1)
               if (supply, phase) not in points]
    if missing or len(supplies) < 2:
        raise MeasureError(f"{path.name}: missing {', '.join(missing) or 'a second supply'}")
    vtemp = np.array([(points[(supply, 0)][0] + points[(supply, 1)][0]) / 2 for supply in supplies])
    vbg = np.array([(points[(supply, 0)][1] + points[(supply, 1)][1]) / 2 for supply in supplies])
    return np.array(supplies), vtemp, vbg


def line_regulation():
    supplies, vtemp, vbg = line_points()
    if supplies[0] > 2.7 + 1e-6 or supplies[-1] < VDD_MAX - 1e-6:
        raise MeasureError(f"the sweep spans {supplies[0]:g} to {supplies[-1]:g} V, not 2.7 to 3.6 V")
    vtemp_slope, _, _ = slope_fit(supplies, vtemp)
    vbg_slope, _, _ = slope_fit(supplies, vbg)
    show("line_vtemp_mV_per_V", vtemp_slope * 1e3)
    show("line_vtemp_span_mV", float(np.ptp(vtemp)) * 1e3)
    show("line_vbg_mV_per_V", vbg_slope * 1e3)
    show("line_vbg_span_mV", float(np.ptp(vbg)) * 1e3)
    for supply, value in zip(supplies, vtemp):
        print(f"vtemp_at_{round(supply * 1000)}mV = {value:.9g}")
    for supply, value in zip(supplies, vbg):
        print(f"vbg_at_{round(supply * 1000)}mV = {value:.9g}")


def active():
    data = waves("active.txt", ["ivdd"])
    drift = checked_drift("VDD current", data["time"], data["ivdd"], CURRENT_DRIFT)
    show("i_vdd_uA", -settled_value(data["time"], data["ivdd"], PERIOD) * 1e6)
    show("i_vdd_drift_uA", -drift * 1e6)


def powerdown():
    data = waves("pd.txt", ["ivdd", "idvdd", "vbg", "vtemp", "ready"])
    time = data["time"]
    stop = last_period_end(time[-1])
    current = -(settled_value(time, data["ivdd"], PERIOD, periods=4, stop=stop)
                + settled_value(time, data["idvdd"], PERIOD, periods=4, stop=stop))
    show("i_pd_nA", current * 1e9)
    window = time > stop - 4 * PERIOD
    show("outputs_max_mV", max(np.max(np.abs(data[name][window])) for name in ("vbg", "vtemp", "ready")) * 1e3)


def held_offset():
    """VB - VA with the loop held in its first phase, from the operating point that awake_start.inc writes."""
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / "held_offset.txt"
    try:
        rows = path.read_text().split("\n")
    except OSError as error:
        raise MeasureError(f"{path.name}: {error.strerror}") from error
    rows = [row.split() for row in rows if row.strip()]
    if len(rows) != 1 or len(rows[0]) != 2:
        raise MeasureError(f"{path.name} does not hold one operating point")
    try:
        value = float(rows[0][1])
    except ValueError as error:
        raise MeasureError(f"{path.name}: {rows[0][1]!r} is not a number") from error
    if not math.isfinite(value):
        raise MeasureError(f"{path.name} holds {value}")
    return value


def offset(chopped_from):
    data = waves("offset.txt", ["error"])
    time = data["time"]
    centres, means = period_averages(time, data["error"], PERIOD, start=chopped_from)
    drift = checked_drift("VB - VA", time, data["error"], OFFSET_DRIFT, stop=centres[-1] + PERIOD / 2)
    show("offset_mV", float(np.mean(means[-4:])) * 1e3)
    show("offset_drift_uV", drift * 1e6)
    show("offset_dc_mV", held_offset() * 1e3)


def loopstep(step_at):
    data = waves("loopstep.txt", ["vbg"])
    time = data["time"]
    start = first_period_after(step_at) - 4 * PERIOD
    centres, means = period_averages(time, data["vbg"], PERIOD, start=start)
    before = float(np.mean(means[:4]))
    after = means[4:] - before
    final = float(np.mean(after[-4:]))
    if abs(final) < 1e-4:
        raise MeasureError(f"the step moved VBG by only {final * 1e3:.3g} mV")

    # the four periods before the step follow the preset, so their halves are compared
    tolerance = STEP_DRIFT * abs(final)
    before_drift = checked_drift("VBG before the step", time, data["vbg"], tolerance, periods=2,
                                 stop=start + 4 * PERIOD)
    final_drift = checked_drift("VBG after the step", time, data["vbg"], tolerance, stop=start + PERIOD * means.size)
    peak = float(np.max(after / final))
    show("step_mV", final * 1e3)
    show("overshoot_pct", max(peak - 1.0, 0.0) * 100)
    show("before_drift_pct", before_drift / final * 100)
    show("final_drift_pct", final_drift / final * 100)


def startup(cases, begin=5e-6):
    started = {}
    lowest_o1 = math.inf
    for case in cases:
        data = waves(f"startup_{case}.txt", ["vbg", "ready", "vtemp", "o1"])
        time = data["time"]
        logic_known(f"startup_{case}_logic.txt", time[-1])
        near = time >= last_period_end(time[-1]) - 4 * PERIOD
        at_point = bool(np.all(np.abs(data["vbg"][near] - 1.07) < 0.05))
        if case != "low_current":
            lowest_o1 = min(lowest_o1, float(np.min(data["o1"][time > begin])))

        # the PD case ends at the operating point, because READY after PD falls is held by the whole bench
        if case in ("pd", "low_current"):
            started[case] = at_point
            continue

        # each named case runs until READY, which must follow VTEMP's settling
        ready = rising_edge(time, data["ready"], setting("dvdd") / 2, begin)
        if not math.isfinite(ready):
            print(f"startup: READY never rose in case {case}", file=sys.stderr)
            started[case] = False
            continue
        # A case still drifting at its end is printed and counted as not started, so its row is missed with
        # figures rather than left without a value.
        start = first_period_after(begin)
        stop = last_period_end(time[-1])
        show(f"t_ready_{case}_us", (ready - begin) * 1e6)
        try:
            drift = checked_drift(f"VTEMP of case {case}", time, data["vtemp"], WAKE_DRIFT, stop=stop)
        except MeasureError as error:
            print(f"startup: {error}", file=sys.stderr)
            started[case] = False
            continue
        show(f"vtemp_drift_{case}_mV", drift * 1e3)
        final = settled_value(time, data["vtemp"], PERIOD, stop=stop)
        settled = start + settling_time(time, data["vtemp"], PERIOD, start, SETTLE_TOLERANCE, final=final,
                                        stop=stop) + PERIOD
        show(f"ready_margin_{case}_us", (ready - settled) * 1e6)
        started[case] = at_point and ready >= settled

    for case, ok in started.items():
        show(f"{case}_started", int(ok))
    if {"pd", "vdd_fast"} <= started.keys():
        show("cases_started", int(started["pd"]) + int(started["vdd_fast"]))
    if math.isfinite(lowest_o1):
        show("o1_min_V", lowest_o1)


if __name__ == "__main__":
    try:
        command, *arguments = sys.argv[1:]
        figures = {"tempco": tempco, "ripple": ripple, "active": active, "pd": powerdown,
                   "line_regulation": line_regulation}
        if command in figures:
            figures[command]()
        elif command == "whole":
            whole(float(arguments[0]))
        elif command == "offset":
            offset(float(arguments[0]))
        elif command == "supply_ripple":
            supply_ripple(float(arguments[0]))
        elif command == "supply_tones":
            supply_tones(float(arguments[0]), arguments[1].split(","))
        elif command == "supply_step":
            supply_step(float(arguments[0]), float(arguments[1]))
        elif command == "loopstep":
            loopstep(float(arguments[0]))
        elif command == "startup":
            startup(arguments[0].split(","))
        else:
            raise MeasureError(f"no figures for {command!r}")
    except (MeasureError, ValueError, IndexError, OSError, KeyError) as error:
        print(f"figures: {error}", file=sys.stderr)
        sys.exit(1)
