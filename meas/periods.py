import numpy as np

from .waves import MeasureError

# Period boundaries may overshoot the window by this fraction of a period, so that a window of exactly N
# periods is not cut to N - 1 by rounding.
SLACK = 1e-9


def checked_record(time, value, period):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasureError(f"time and value differ in shape ({time.shape} and {value.shape})")
    if time.size < 2:
        raise MeasureError(f"{time.size} samples, need at least 2")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("time or value is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time is not strictly increasing")
    if not (np.isfinite(period) and period > 0):
        raise MeasureError(f"period must be positive, got {period}")
    return time, value


def integral_at(time, value, points):
    cumulative = np.concatenate(([0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)))

    # linear within the segment holding each point
    index = np.clip(np.searchsorted(time, points, side="right") - 1, 0, time.size - 2)
    fraction = (points - time[index]) / (time[index + 1] - time[index])
    edge = value[index] + fraction * (value[index + 1] - value[index])
    return cumulative[index] + (points - time[index]) * (value[index] + edge) / 2


def period_averages(time, value, period, start=None, stop=None):
    time, value = checked_record(time, value, period)
    start = time[0] if start is None else float(start)
    stop = time[-1] if stop is None else float(stop)

    slack = SLACK * period
    if start < time[0] - slack:
        raise MeasureError(f"start {start:.9g} s is before the first sample at {time[0]:.9g} s")
    if stop > time[-1] + slack:
        raise MeasureError(f"stop {stop:.9g} s is after the last sample at {time[-1]:.9g} s")

    count = int(np.floor((stop - start) / period + SLACK))
    if count < 1:
        raise MeasureError(
            f"no whole period of {period:.9g} s between {start:.9g} s and {stop:.9g} s"
        )

    boundaries = start + period * np.arange(count + 1)
    means = np.diff(integral_at(time, value, boundaries)) / period
    centres = boundaries[:-1] + period / 2
    return centres, means


def settled_value(time, value, period, periods=4, stop=None):
    time, value = checked_record(time, value, period)
    stop = time[-1] if stop is None else float(stop)
    if periods < 1:
        raise MeasureError(f"periods must be at least 1, got {periods}")

    start = stop - periods * period
    if start < time[0] - SLACK * period:
        raise MeasureError(
            f"record from {time[0]:.9g} s to {stop:.9g} s is shorter than {periods} periods of {period:.9g} s"
        )
    _, means = period_averages(time, value, period, start=start, stop=stop)
    return float(np.mean(means))


def settled_drift(time, value, period, tolerance, periods=4, stop=None):
    """Mean of the last periods before stop less the mean of as many before them; raises beyond tolerance."""
    if not (np.isfinite(tolerance) and tolerance > 0):
        raise MeasureError(f"tolerance must be positive, got {tolerance}")
    if periods < 1:
        raise MeasureError(f"periods must be at least 1, got {periods}")
    time, value = checked_record(time, value, period)
    stop = time[-1] if stop is None else float(stop)

    start = stop - 2 * periods * period
    if start < time[0] - SLACK * period:
        raise MeasureError(
            f"record from {time[0]:.9g} s to {stop:.9g} s is shorter than {2 * periods} periods of {period:.9g} s"
        )
    _, means = period_averages(time, value, period, start=start, stop=stop)
    drift = float(np.mean(means[periods:]) - np.mean(means[:periods]))
    if abs(drift) > tolerance:
        raise MeasureError(
            f"not settled: the {periods} periods before {stop:.9g} s moved {drift:.6g} from the {periods} before "
            f"them, tolerance {tolerance:.6g}"
        )
    return drift


def settling_time(time, value, period, start, tolerance, final=None, periods=4, stop=None):
    if not (np.isfinite(tolerance) and tolerance > 0):
        raise MeasureError(f"tolerance must be positive, got {tolerance}")
    if periods < 1:
        raise MeasureError(f"periods must be at least 1, got {periods}")
    _, means = period_averages(time, value, period, start=start, stop=stop)
    if means.size < periods + 1:
        raise MeasureError(
            f"{means.size} whole periods after start, need at least {periods + 1} to show settling"
        )
    if final is None:
        final = float(np.mean(means[-periods:]))

    error = np.abs(means - final)
    if error[-1] > tolerance:
        raise MeasureError(
            f"never settles: last period average is {error[-1]:.6g} from {final:.9g}, tolerance {tolerance:.6g}"
        )

    outside = np.flatnonzero(error > tolerance)
    first = outside[-1] + 1 if outside.size else 0
    if means.size - first < periods:
        raise MeasureError(
            f"record too short: only the last {means.size - first} periods are within tolerance, need {periods}"
        )

    return float(first * period)


def ripple_pp(time, value, period, stop=None):
    time, value = checked_record(time, value, period)
    stop = time[-1] if stop is None else float(stop)
    start = stop - 2 * period
    if start < time[0] - SLACK * period:
        raise MeasureError(
            f"record from {time[0]:.9g} s to {stop:.9g} s is shorter than two periods of {period:.9g} s"
        )
    centres, means = period_averages(time, value, period, start=start, stop=stop)

    # drift line through the last two period averages
    slope = (means[-1] - means[-2]) / period

    # last period with its interpolated end points
    begin = stop - period
    inside = (time > begin) & (time < stop)
    points = np.concatenate(([begin], time[inside], [stop]))
    samples = np.interp(points, time, value)
    residual = samples - (means[-1] + slope * (points - centres[-1]))
    return float(np.max(residual) - np.min(residual))
