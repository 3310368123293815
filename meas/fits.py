import numpy as np

from .waves import MeasureError


def slope_fit(x, y):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape:
        raise MeasureError(f"x and y differ in shape ({x.shape} and {y.shape})")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError("x or y is not finite")
    if np.unique(x).size < 2:
        raise MeasureError(f"{np.unique(x).size} distinct x values, need at least 2 for a line")

    # centred sums for precision
    dx = x - x.mean()
    slope = np.sum(dx * (y - y.mean())) / np.sum(dx * dx)
    intercept = y.mean() - slope * x.mean()
    residuals = y - (slope * x + intercept)
    return float(slope), float(intercept), residuals


def farthest(values, reference):
    values = np.asarray(values, dtype=float).ravel()
    if values.size == 0:
        raise MeasureError("no values to pick from")
    if not np.all(np.isfinite(values)) or not np.isfinite(reference):
        raise MeasureError("values or reference is not finite")
    return float(values[np.argmax(np.abs(values - reference))])


def worst(values):
    return farthest(values, 0.0)
