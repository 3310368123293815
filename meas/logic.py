import re
from pathlib import Path

import numpy as np

from .waves import NUMBER, MeasureError, read_text

STATE = re.compile(r"([01U])([srzu])")


def read_logic(path, names):
    path = Path(path)
    lines = read_text(path).splitlines()

    # eprint writes the node names one a line under "Time or Step", then a row for every event
    try:
        first = next(number for number, line in enumerate(lines) if line.strip() == "Time or Step") + 1
    except StopIteration:
        raise MeasureError(f"{path}: no eprint table") from None
    found = []
    while first < len(lines) and lines[first].strip():
        found.append(lines[first].strip().lower())
        first += 1
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise MeasureError(f"{path}: no node {', '.join(missing)} in the table (has {', '.join(found)})")

    times, states = [], []
    for number, line in enumerate(lines[first:], first + 1):
        tokens = line.split()
        if not tokens:
            continue
        if line.startswith("****"):
            break
        if len(tokens) != len(found) + 1 or not NUMBER.fullmatch(tokens[0]):
            raise MeasureError(f"{path}:{number}: not an event row ({line.strip()!r})")
        bad = [token for token in tokens[1:] if not STATE.fullmatch(token)]
        if bad:
            raise MeasureError(f"{path}:{number}: {bad[0]!r} is not a logic state")
        times.append(float(tokens[0]))
        states.append([token[0] for token in tokens[1:]])
    if not times:
        raise MeasureError(f"{path}: the table has no events")

    time = np.array(times)
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: event times decrease")
    table = np.array(states)
    logic = {"time": time}
    for name in names:
        logic[name] = table[:, found.index(name.lower())]
    return logic


def first_unknown(logic, names, start=0.0, stop=np.inf):
    """Earliest moment in [start, stop] at which one of names is unknown, as (time, name), or None."""
    time = logic["time"]
    earliest = None
    for name in names:
        states = logic[name]
        # the state held at start is the last event at or before it
        held = np.searchsorted(time, start, side="right") - 1
        candidates = []
        if held >= 0 and states[held] == "U":
            candidates.append(start)
        inside = np.flatnonzero((time > start) & (time <= stop) & (states == "U"))
        if inside.size:
            candidates.append(float(time[inside[0]]))
        if candidates and (earliest is None or min(candidates) < earliest[0]):
            earliest = (min(candidates), name)
    return earliest
