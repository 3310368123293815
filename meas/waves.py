import re
from pathlib import Path

import numpy as np

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
NOT_FINITE = re.compile(r"[+-]?(nan|inf|infinity)", re.IGNORECASE)


class MeasureError(Exception):
    pass


def read_text(path):
    try:
        return path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: not a text file") from None
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None


def read_waves(path, names=None):
    path = Path(path)
    text = read_text(path)

    rows = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not rows:
        raise MeasureError(f"{path}: empty file")

    # optional header from wr_vecnames
    header = None
    if not any(NUMBER.fullmatch(token) or NOT_FINITE.fullmatch(token) for token in rows[0][1]):
        header = rows[0][1]
        rows = rows[1:]
        if not rows:
            raise MeasureError(f"{path}: header but no data")

    width = len(header) if header else len(rows[0][1])
    lines = [number for number, _ in rows]
    data = np.array([parse_row(path, number, tokens, width) for number, tokens in rows])

    vectors, columns = layout(path, header, names, data)
    time, keep = merge_repeats(path, data[:, 0], lines)
    waves = {"time": time}
    for name, column in zip(vectors, columns):
        waves[name] = data[keep, column]
    return waves


def parse_row(path, number, tokens, width):
    if len(tokens) != width:
        raise MeasureError(f"{path}:{number}: ragged row, {len(tokens)} columns where the file has {width}")

    for column, token in enumerate(tokens, 1):
        if NUMBER.fullmatch(token):
            continue
        if NOT_FINITE.fullmatch(token):
            raise MeasureError(f"{path}:{number}: column {column} is not finite ({token})")
        raise MeasureError(f"{path}:{number}: column {column} is not a number ({token!r})")
    return [float(token) for token in tokens]


def layout(path, header, names, data):
    width = data.shape[1]
    if width < 2:
        raise MeasureError(f"{path}: {width} column, need the x column and at least one vector")

    # repeated x columns (x y1 x y2 ...) or one x column (wr_singlescale)
    if header:
        repeated = width % 2 == 0 and all(name == header[0] for name in header[::2])
        found = header[1::2] if repeated else header[1:]
    else:
        repeated = width % 2 == 0 and all(np.array_equal(data[:, 0], data[:, column]) for column in range(0, width, 2))
        count = width // 2 if repeated else width - 1
        if names is None:
            found = [f"y{index}" for index in range(1, count + 1)]
        elif len(names) > 1 and width == 2 * len(names) and not repeated:
            raise MeasureError(f"{path}: x columns differ from column 1, columns are out of step")
        elif len(names) != count:
            raise MeasureError(f"{path}: {width} columns do not fit the names {' '.join(names)}")
        else:
            found = list(names)

    columns = list(range(1, width, 2)) if repeated else list(range(1, width))
    if repeated:
        for column in range(2, width, 2):
            if not np.array_equal(data[:, 0], data[:, column]):
                raise MeasureError(f"{path}: x column {column + 1} differs from column 1, columns are out of step")

    if header and names is not None:
        lower = [name.lower() for name in found]
        picked = []
        for name in names:
            if name.lower() not in lower:
                raise MeasureError(f"{path}: no vector {name} in the header (has {', '.join(found)})")
            picked.append(columns[lower.index(name.lower())])
        return list(names), picked
    return found, columns


def merge_repeats(path, time, lines):
    steps = np.diff(time)
    falling = np.flatnonzero(steps < 0)
    if falling.size:
        index = falling[0]
        raise MeasureError(
            f"{path}:{lines[index + 1]}: time decreases from {time[index]:.9g} to {time[index + 1]:.9g}"
        )

    # A time point written twice at a breakpoint keeps its later row, which holds the value after the breakpoint.
    keep = np.append(steps > 0, True)
    return time[keep], keep
