import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from meas import (
    MeasureError,
    farthest,
    first_unknown,
    period_averages,
    read_logic,
    read_waves,
    ripple_pp,
    settled_drift,
    settled_value,
    settling_time,
    slope_fit,
    worst,
)

PERIOD = 8e-6
CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def periodic(shape_times, shape_values, stop, phase=0.0, seed=1, per_period=50):
    # Every corner is put on the random grid so that the trapezoid rule is exact.
    shape_times = np.asarray(shape_times)
    shape_values = np.asarray(shape_values)
    periods = np.arange(-1, int(stop / PERIOD) + 2)
    corners = (phase + periods[:, None] * PERIOD + shape_times[None, :]).ravel()
    levels = np.tile(shape_values, periods.size)

    generator = np.random.default_rng(seed)
    random = generator.uniform(0.0, stop, int(stop / PERIOD * per_period))
    inside = corners[(corners > 0.0) & (corners < stop)]
    time = np.unique(np.concatenate(([0.0, stop], random, inside)))
    return time, np.interp(time, corners, levels)


def triangle(stop, amplitude, phase=0.0, seed=1):
    return periodic([0.0, PERIOD / 2], [-amplitude / 2, amplitude / 2], stop, phase, seed)


def pulse(stop, low, high, duty, edge=50e-9, phase=0.0, seed=1):
    shape = [0.0, edge, duty * PERIOD, duty * PERIOD + edge]
    return periodic(shape, [low, high, high, low], stop, phase, seed)


def exponential(stop, start, final, step, constant, seed=1, per_period=200):
    generator = np.random.default_rng(seed)
    random = generator.uniform(0.0, stop, int(stop / PERIOD * per_period))
    time = np.unique(np.concatenate(([0.0, start, stop], random)))
    value = final + step * np.exp(-np.clip(time - start, 0.0, None) / constant)
    return time, value


def step(stop, before, after, at, edge=1e-9):
    time, ripple = triangle(stop, 0.5e-3, phase=3.3e-6)
    edges = [at - edge / 2, at + edge / 2]
    points = np.unique(np.concatenate((time, edges)))
    ripple = np.interp(points, time, ripple)
    return points, before + (after - before) * np.clip((points - edges[0]) / edge, 0.0, 1.0) + ripple


def period_settling(step, tolerance, constant):
    # exact period averages
    gain = constant / PERIOD * (1 - math.exp(-PERIOD / constant))
    index = 0
    while abs(step) * gain * math.exp(-index * PERIOD / constant) > tolerance:
        index += 1
    return index * PERIOD


def run(*arguments):
    command = [sys.executable, "-m", "meas", *arguments]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)


# period averages


@pytest.mark.parametrize("phase", [0.0, 1.3e-6, 5.9e-6])
@pytest.mark.parametrize("level", [1.234, -0.25])
def test_period_average_returns_dc_of_triangle(phase, level):
    time, ripple = triangle(200e-6, 0.8e-3, phase)
    centres, means = period_averages(time, level + ripple, PERIOD, start=3.1e-6)

    assert means.size == 24
    np.testing.assert_allclose(means, level, rtol=1e-9, atol=0)
    np.testing.assert_allclose(centres, 3.1e-6 + PERIOD * (np.arange(24) + 0.5), rtol=1e-12)


@pytest.mark.parametrize("duty", [0.25, 0.75])
def test_period_average_of_pulse_follows_duty(duty):
    time, value = pulse(96e-6, 0.5, 1.5, duty, phase=2.2e-6)
    _, means = period_averages(time, value, PERIOD, start=0.7e-6)

    np.testing.assert_allclose(means, 0.5 + duty, rtol=1e-9, atol=0)


@pytest.mark.parametrize("drift", [250.0, -250.0])
def test_period_average_follows_drift_at_period_centres(drift):
    time, ripple = pulse(120e-6, 0.0, 2e-3, 0.3)
    value = 0.9 + drift * time + ripple
    centres, means = period_averages(time, value, PERIOD, start=5e-6, stop=117e-6)

    assert means.size == 14
    np.testing.assert_allclose(means, 0.9 + drift * centres + 0.3 * 2e-3, rtol=1e-9, atol=0)


def test_period_average_counts_whole_periods_only():
    time, value = triangle(100e-6, 1e-3)

    assert period_averages(time, value, PERIOD, start=0.0, stop=28e-6)[1].size == 3
    assert period_averages(time, value, PERIOD, start=4e-6, stop=28e-6)[1].size == 3
    assert period_averages(time, value, PERIOD, start=10e-6, stop=90e-6)[1].size == 10


@pytest.mark.parametrize(
    "start, stop",
    [(0.0, 7.9e-6), (50e-6, 50e-6), (-1e-6, 50e-6), (0.0, 101e-6), (60e-6, 40e-6)],
)
def test_period_average_rejects_window(start, stop):
    time, value = triangle(100e-6, 1e-3)
    with pytest.raises(MeasureError):
        period_averages(time, value, PERIOD, start=start, stop=stop)


def test_period_average_rejects_bad_record():
    time, value = triangle(100e-6, 1e-3)
    with pytest.raises(MeasureError):
        period_averages(time[::-1], value, PERIOD)
    with pytest.raises(MeasureError):
        period_averages(time, value[:-1], PERIOD)
    with pytest.raises(MeasureError):
        period_averages(time, np.where(time > 50e-6, np.nan, value), PERIOD)
    with pytest.raises(MeasureError):
        period_averages(time, value, -PERIOD)


# settled value


def test_settled_value_of_triangle_on_dc():
    time, ripple = triangle(400e-6, 0.8e-3, phase=1.7e-6)
    assert settled_value(time, 1.25 + ripple, PERIOD) == pytest.approx(1.25, rel=1e-9)
    assert settled_value(time, 1.25 + ripple, PERIOD, periods=1, stop=333e-6) == pytest.approx(1.25, rel=1e-9)


def test_settled_value_uses_the_periods_before_stop():
    time, ripple = pulse(200e-6, 0.0, 1e-3, 0.5)
    value = np.where(time < 100e-6, 1.0, 2.0) + ripple

    assert settled_value(time, value, PERIOD, stop=96e-6) == pytest.approx(1.0005, rel=1e-9)
    assert settled_value(time, value, PERIOD) == pytest.approx(2.0005, rel=1e-9)


def test_settled_value_rejects_short_record():
    time, value = triangle(30e-6, 1e-3)
    with pytest.raises(MeasureError):
        settled_value(time, value, PERIOD)
    with pytest.raises(MeasureError):
        settled_value(time, value, PERIOD, periods=0)


# settled drift


@pytest.mark.parametrize("slope", [2.0, -2.0])
@pytest.mark.parametrize("periods", [4, 3])
def test_drift_of_ramp_is_slope_times_window(slope, periods):
    time, ripple = triangle(200e-6, 0.8e-3, phase=1.1e-6)
    value = 0.9 + slope * time + ripple

    drift = settled_drift(time, value, PERIOD, 1e-3, periods=periods)
    assert drift == pytest.approx(slope * periods * PERIOD, rel=1e-9)
    assert settled_drift(time, value, PERIOD, 1e-3, stop=150e-6) == pytest.approx(slope * 32e-6, rel=1e-9)


@pytest.mark.parametrize("before, after", [(1.0, 1.0003), (1.0003, 1.0)])
def test_drift_compares_the_last_window_with_the_one_before(before, after):
    time, value = step(200e-6, before, after, at=168e-6)
    assert settled_drift(time, value, PERIOD, 1e-3) == pytest.approx(after - before, rel=1e-4)

    # a step one period earlier leaves a quarter of it in the earlier window
    time, value = step(200e-6, before, after, at=160e-6)
    assert settled_drift(time, value, PERIOD, 1e-3) == pytest.approx(0.75 * (after - before), rel=1e-4)

    # a step inside the earlier window's first period is almost all drift, one before it none
    time, value = step(200e-6, before, after, at=140e-6)
    assert settled_drift(time, value, PERIOD, 1e-3) == pytest.approx(0.125 * (after - before), rel=1e-4)
    time, value = step(200e-6, before, after, at=130e-6)
    assert settled_drift(time, value, PERIOD, 1e-3) == pytest.approx(0.0, abs=1e-12)


def test_drift_beyond_tolerance_fails_either_way():
    time, ripple = triangle(200e-6, 0.8e-3)
    for slope in (2.0, -2.0):
        value = 0.9 + slope * time + ripple
        assert abs(settled_drift(time, value, PERIOD, 65e-6)) == pytest.approx(64e-6, rel=1e-9)
        with pytest.raises(MeasureError, match="not settled"):
            settled_drift(time, value, PERIOD, 63e-6)


def test_drift_fails_on_a_settling_tail():
    time, value = exponential(200e-6, 25e-6, 1.1, 0.3, 40e-6)
    with pytest.raises(MeasureError, match="not settled"):
        settled_drift(time, value, PERIOD, 0.14e-3)

    time, value = exponential(800e-6, 25e-6, 1.1, 0.3, 40e-6)
    assert abs(settled_drift(time, value, PERIOD, 0.14e-3)) < 1e-7


def test_drift_rejects_bad_input():
    time, value = triangle(200e-6, 1e-3)
    with pytest.raises(MeasureError, match="shorter"):
        settled_drift(time, value, PERIOD, 1e-3, stop=60e-6)
    with pytest.raises(MeasureError, match="shorter"):
        settled_drift(time, value, PERIOD, 1e-3, periods=13)
    with pytest.raises(MeasureError):
        settled_drift(time, value, PERIOD, 1e-3, stop=210e-6)
    for tolerance in (0.0, -1e-3, np.nan):
        with pytest.raises(MeasureError, match="tolerance"):
            settled_drift(time, value, PERIOD, tolerance)
    with pytest.raises(MeasureError):
        settled_drift(time, value, PERIOD, 1e-3, periods=0)
    with pytest.raises(MeasureError):
        settled_drift(time, np.where(time > 150e-6, np.nan, value), PERIOD, 1e-3)
    with pytest.raises(MeasureError):
        settled_drift(time, value[:-1], PERIOD, 1e-3)


# ripple


@pytest.mark.parametrize("drift", [0.0, 100.0, -100.0])
def test_ripple_of_triangle_with_drift(drift):
    time, ripple = triangle(160e-6, 0.8e-3, phase=2.5e-6)
    value = 1.2 + drift * time + ripple

    assert ripple_pp(time, value, PERIOD) == pytest.approx(0.8e-3, rel=1e-9)
    assert ripple_pp(time, value, PERIOD, stop=101e-6) == pytest.approx(0.8e-3, rel=1e-9)


@pytest.mark.parametrize("fall", [0.125, 0.875])
def test_ripple_of_sawtooth(fall):
    shape = [0.0, fall * PERIOD]
    time, ripple = periodic(shape, [0.0, 0.5e-3], 80e-6, phase=0.9e-6)
    value = -0.4 - 30.0 * time + ripple

    assert ripple_pp(time, value, PERIOD) == pytest.approx(0.5e-3, rel=1e-9)


def test_ripple_of_pulse_is_its_height():
    time, ripple = pulse(64e-6, -0.2e-3, 0.1e-3, 0.25)
    assert ripple_pp(time, 2.0 + ripple, PERIOD) == pytest.approx(0.3e-3, rel=1e-9)


def test_ripple_rejects_short_record():
    time, value = triangle(15e-6, 1e-3)
    with pytest.raises(MeasureError):
        ripple_pp(time, value, PERIOD)
    time, value = triangle(40e-6, 1e-3)
    with pytest.raises(MeasureError):
        ripple_pp(time, value, PERIOD, stop=15e-6)


# settling


@pytest.mark.parametrize("step", [0.3, -0.3])
def test_settling_of_exponential(step):
    constant, tolerance, start = 40e-6, 1.4e-3, 100e-6
    time, value = exponential(1000e-6, start, 1.1, step, constant)

    expected = period_settling(step, tolerance, constant)
    continuous = constant * math.log(abs(step) / tolerance)
    measured = settling_time(time, value, PERIOD, start, tolerance, final=1.1)

    assert measured == pytest.approx(expected, abs=1e-3 * PERIOD)
    assert abs(measured - continuous) <= PERIOD
    assert settling_time(time, value, PERIOD, start, tolerance) == pytest.approx(expected, abs=1e-3 * PERIOD)


def test_settling_of_exponential_with_slow_constant():
    constant, tolerance = 90e-6, 0.5e-3
    time, value = exponential(1600e-6, 0.0, 2.0, -1.5, constant, seed=3)

    expected = period_settling(-1.5, tolerance, constant)
    measured = settling_time(time, value, PERIOD, 0.0, tolerance, final=2.0)
    assert measured == pytest.approx(expected, abs=1e-3 * PERIOD)
    assert abs(measured - constant * math.log(1.5 / tolerance)) <= PERIOD


def test_settling_counts_a_late_excursion():
    time, value = exponential(600e-6, 0.0, 1.0, 0.2, 20e-6)
    value = value + np.where((time > 300e-6) & (time < 304e-6), 5e-3, 0.0)

    assert settling_time(time, value, PERIOD, 0.0, 1e-3, final=1.0) == pytest.approx(304e-6, abs=1e-3 * PERIOD)


def test_settling_fails_when_never_settled():
    time = np.linspace(0.0, 400e-6, 4001)
    value = 1.0 + 200.0 * time
    with pytest.raises(MeasureError, match="never settles"):
        settling_time(time, value, PERIOD, 0.0, 1e-3)
    with pytest.raises(MeasureError, match="never settles"):
        settling_time(time, 1.0 + 20.0 * time, PERIOD, 0.0, 1e-3, final=1.0)


def test_settling_fails_on_short_record():
    time, value = exponential(30e-6, 0.0, 1.0, 0.2, 20e-6)
    with pytest.raises(MeasureError):
        settling_time(time, value, PERIOD, 0.0, 1e-3)

    time, value = exponential(230e-6, 0.0, 1.0, 0.2, 40e-6)
    with pytest.raises(MeasureError, match="too short"):
        settling_time(time, value, PERIOD, 0.0, 1e-3, final=1.0)


def test_settling_rejects_bad_tolerance():
    time, value = exponential(400e-6, 0.0, 1.0, 0.2, 20e-6)
    with pytest.raises(MeasureError):
        settling_time(time, value, PERIOD, 0.0, 0.0)


# slope fit


@pytest.mark.parametrize("slope, intercept", [(14.0e-3, 0.8), (-2.2e-3, 1.9)])
def test_slope_fit_of_line(slope, intercept):
    x = np.array([-40.0, 0.0, 27.0, 55.0, 85.0])
    fitted, offset, residuals = slope_fit(x, intercept + slope * x)

    assert fitted == pytest.approx(slope, rel=1e-12)
    assert offset == pytest.approx(intercept, rel=1e-12)
    np.testing.assert_allclose(residuals, 0.0, atol=1e-14)


def test_slope_fit_of_scattered_points():
    x = np.array([0.0, 1.0, 2.0, 3.0])
    y = np.array([1.0, 3.0, 2.0, 5.0])
    slope, intercept, residuals = slope_fit(x, y)

    assert slope == pytest.approx(1.1, rel=1e-12)
    assert intercept == pytest.approx(1.1, rel=1e-12)
    np.testing.assert_allclose(residuals, [-0.1, 0.8, -1.3, 0.6], atol=1e-12)


@pytest.mark.parametrize(
    "x, y",
    [([1.0, 1.0, 1.0], [1.0, 2.0, 3.0]), ([2.0], [1.0]), ([1.0, 2.0, 3.0], [1.0, 2.0]), ([1.0, 2.0], [1.0, np.nan])],
)
def test_slope_fit_rejects(x, y):
    with pytest.raises(MeasureError):
        slope_fit(x, y)


# worst picks


@pytest.mark.parametrize(
    "values, expected",
    [([0.2, -0.7], -0.7), ([-0.7, 0.2], -0.7), ([0.7, -0.2], 0.7), ([-0.2, 0.7], 0.7), ([0.1, -0.3, 0.25], -0.3)],
)
def test_worst_keeps_sign(values, expected):
    assert worst(values) == expected


@pytest.mark.parametrize(
    "values, expected",
    [([26.0, 29.5], 29.5), ([29.5, 26.0], 29.5), ([24.0, 28.0], 24.0), ([28.0, 24.0], 24.0)],
)
def test_farthest_from_reference(values, expected):
    assert farthest(values, 27.0) == expected


def test_worst_rejects_empty_and_nan():
    with pytest.raises(MeasureError):
        worst([])
    with pytest.raises(MeasureError):
        worst([0.1, np.nan])


# reading waveforms


@pytest.mark.parametrize("name", ["waves_plain.txt", "waves_named.txt", "waves_single.txt"])
def test_read_waves_layouts(name):
    waves = read_waves(CASES / name, ["v(a)", "v(b)"])

    np.testing.assert_array_equal(waves["time"], [0.0, 1e-6, 3e-6])
    np.testing.assert_array_equal(waves["v(a)"], [1.0, 1.1, 1.3])
    np.testing.assert_array_equal(waves["v(b)"], [2.0, 2.1, 2.3])


def test_read_waves_names_from_header():
    assert sorted(read_waves(CASES / "waves_named.txt")) == ["time", "v(a)", "v(b)"]
    assert sorted(read_waves(CASES / "waves_single.txt")) == ["time", "v(a)", "v(b)"]

    waves = read_waves(CASES / "waves_named.txt", ["V(B)"])
    assert sorted(waves) == ["V(B)", "time"]
    np.testing.assert_array_equal(waves["V(B)"], [2.0, 2.1, 2.3])


def test_read_waves_without_names_or_header():
    waves = read_waves(CASES / "waves_plain.txt")
    assert sorted(waves) == ["time", "y1", "y2"]
    np.testing.assert_array_equal(waves["y2"], [2.0, 2.1, 2.3])


def test_read_waves_merges_repeated_time():
    waves = read_waves(CASES / "waves_repeated.txt", ["v(a)", "v(b)"])
    np.testing.assert_array_equal(waves["time"], [0.0, 1e-6, 3e-6])
    np.testing.assert_array_equal(waves["v(a)"], [1.0, 1.2, 1.3])


@pytest.mark.parametrize(
    "name, names, message",
    [
        ("waves_missing.txt", None, "no such file"),
        ("waves_empty.txt", None, "empty"),
        ("waves_blank.txt", None, "empty"),
        ("waves_header_only.txt", None, "no data"),
        ("waves_ragged.txt", None, "ragged"),
        ("waves_text.txt", None, "not a number"),
        ("waves_nan.txt", None, "not finite"),
        ("waves_decreasing.txt", None, "decreases"),
        ("waves_out_of_step.txt", ["v(a)", "v(b)"], "out of step"),
        ("waves_plain.txt", ["v(a)", "v(b)", "v(c)"], "do not fit"),
        ("waves_plain.txt", ["v(a)", "v(b)", "v(c)", "v(d)", "v(e)"], "do not fit"),
        ("waves_named.txt", ["v(c)"], "no vector"),
    ],
)
def test_read_waves_rejects(name, names, message):
    with pytest.raises(MeasureError, match=message):
        read_waves(CASES / name, names)


# command line


def write_waves(path, time, value, header=True):
    rows = np.column_stack([time, value])
    np.savetxt(path, rows, fmt="%.8e", header=" time v(vtemp)" if header else "", comments="")
    return path


def test_command_settle(tmp_path):
    time, value = exponential(1000e-6, 100e-6, 1.1, 0.3, 40e-6)
    path = write_waves(tmp_path / "wake.txt", time, value)
    result = run("settle", str(path), "--signal", "v(vtemp)", "--period", "8e-6", "--start", "100e-6",
                 "--tolerance", "1.4e-3", "--name", "wake_time")

    assert result.returncode == 0, result.stderr
    name, figure = result.stdout.strip().split(" = ")
    assert name == "wake_time"
    assert float(figure) == pytest.approx(settling_time(time, value, PERIOD, 100e-6, 1.4e-3), rel=1e-8)


def test_command_settled_and_ripple(tmp_path):
    time, ripple = triangle(160e-6, 0.8e-3, phase=2.5e-6)
    path = write_waves(tmp_path / "ripple.txt", time, 1.2 + ripple, header=False)

    result = run("ripple", str(path), "--signal", "v(vtemp)", "--period", "8e-6")
    assert result.returncode == 0, result.stderr
    assert result.stdout.startswith("ripple_pp = ")
    assert float(result.stdout.split(" = ")[1]) == pytest.approx(0.8e-3, rel=1e-6)

    result = run("settled", str(path), "--signal", "v(vtemp)", "--period", "8e-6", "--periods", "3")
    assert result.returncode == 0, result.stderr
    assert float(result.stdout.split(" = ")[1]) == pytest.approx(1.2, rel=1e-8)


def test_command_drift(tmp_path):
    time, ripple = triangle(200e-6, 0.8e-3, phase=2.5e-6)
    path = write_waves(tmp_path / "drift.txt", time, 1.2 - 2.0 * time + ripple)

    result = run("drift", str(path), "--signal", "v(vtemp)", "--period", "8e-6", "--tolerance", "1e-4",
                 "--name", "vtemp_drift")
    assert result.returncode == 0, result.stderr
    name, figure = result.stdout.strip().split(" = ")
    assert name == "vtemp_drift"
    assert float(figure) == pytest.approx(-64e-6, rel=1e-4)

    result = run("drift", str(path), "--signal", "v(vtemp)", "--period", "8e-6", "--tolerance", "5e-5")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "not settled" in result.stderr


@pytest.mark.parametrize(
    "arguments",
    [
        ["settle", "waves_missing.txt", "--signal", "v(a)", "--period", "8e-6", "--start", "0", "--tolerance", "1e-3"],
        ["ripple", str(CASES / "waves_named.txt"), "--signal", "v(c)", "--period", "8e-6"],
        ["ripple", str(CASES / "waves_named.txt"), "--signal", "v(a)", "--period", "8e-6"],
        ["settled", str(CASES / "waves_ragged.txt"), "--signal", "v(a)", "--period", "8e-6"],
        ["settle", str(CASES / "waves_named.txt"), "--signal", "v(a)", "--period", "8e-6"],
        ["drift", "waves_missing.txt", "--signal", "v(a)", "--period", "8e-6", "--tolerance", "1e-3"],
        ["drift", str(CASES / "waves_text.txt"), "--signal", "v(a)", "--period", "8e-6", "--tolerance", "1e-3"],
        ["drift", str(CASES / "waves_named.txt"), "--signal", "v(a)", "--period", "1e-6", "--tolerance", "1e-3"],
        ["drift", str(CASES / "waves_named.txt"), "--signal", "v(a)", "--period", "8e-6"],
    ],
)
def test_command_fails_loudly(arguments):
    result = run(*arguments)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.strip()


def test_read_logic_states():
    logic = read_logic(CASES / "logic_events.txt", ["ready", "CLOCK"])
    assert list(logic["time"]) == pytest.approx([0.0, 2e-6, 4e-6, 5e-6, 6e-6, 7e-6])
    assert list(logic["ready"]) == ["0", "0", "U", "1", "1", "1"]
    assert list(logic["CLOCK"]) == ["0", "1", "0", "1", "U", "0"]


@pytest.mark.parametrize(
    "names, start, stop, expected",
    [
        (["ready"], 0.0, 1.0, (4e-6, "ready")),
        (["clock"], 0.0, 1.0, (6e-6, "clock")),
        (["clock", "ready"], 0.0, 1.0, (4e-6, "ready")),
        (["ready", "clock"], 0.0, 1.0, (4e-6, "ready")),
        (["ready", "clock"], 4.5e-6, 1.0, (4.5e-6, "ready")),
        (["clock", "ready"], 5e-6, 1.0, (6e-6, "clock")),
        (["ready"], 0.0, 3.9e-6, None),
        (["clock", "ready"], 6.5e-6, 1.0, (6.5e-6, "clock")),
        (["clock", "ready"], 7e-6, 1.0, None),
    ],
)
def test_first_unknown(names, start, stop, expected):
    logic = read_logic(CASES / "logic_events.txt", ["clock", "ready"])
    found = first_unknown(logic, names, start, stop)
    if expected is None:
        assert found is None
    else:
        assert found[1] == expected[1]
        assert found[0] == pytest.approx(expected[0])


@pytest.mark.parametrize(
    "name, names, message",
    [
        ("logic_missing.txt", ["ready"], "no such file"),
        ("waves_named.txt", ["ready"], "no eprint table"),
        ("logic_events.txt", ["su_en"], "no node su_en"),
        ("logic_ragged.txt", ["ready"], "not an event row"),
        ("logic_bad_state.txt", ["ready"], "not a logic state"),
        ("logic_no_events.txt", ["ready"], "no events"),
        ("logic_decreasing.txt", ["ready"], "decrease"),
    ],
)
def test_read_logic_rejects(name, names, message):
    with pytest.raises(MeasureError, match=message):
        read_logic(CASES / name, names)
