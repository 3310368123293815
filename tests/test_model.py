import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from model import MeasureError, operating_point, quadratic, settling_constant, sweeps, trim_figures

STEP = 0.011
SLOPE = 0.014


def curve(slope=SLOPE):
    return {t: 1.18 + slope * (t - 27.0) for t in (-40.0, 0.0, 27.0, 55.0, 85.0)}


def bench_output(codes, temperatures, down="powered_down vtemp 0.000000000 vbg 0.000000000 ready 0"):
    lines = [f"code {code} vtemp {value:.9f}" for code, value in codes.items()]
    lines += [f"temperature {t:.1f} vtemp {v:.9f} vbg 1.068000000" for t, v in temperatures.items()]
    return "\n".join([*lines, down]) + "\n"


def linear_codes():
    return 1.0 + STEP * np.arange(32)


def test_trim_figures_known_answer():
    figures = trim_figures(linear_codes(), curve())
    assert figures["sens_mV_per_C"] == pytest.approx(14.0)
    assert figures["trim_step_max_C"] == pytest.approx(STEP / SLOPE)
    assert figures["trim_span_C"] == pytest.approx(31 * STEP / SLOPE)
    assert figures["trim_reversals"] == 0


def test_trim_figures_scale_with_sensitivity():
    assert trim_figures(linear_codes(), curve(2 * SLOPE))["trim_step_max_C"] == pytest.approx(STEP / SLOPE / 2)


def test_trim_swapped_codes_count_once_in_either_order():
    codes = linear_codes()
    codes[[10, 11]] = codes[[11, 10]]
    for ordered in (codes, codes[::-1]):
        figures = trim_figures(ordered, curve())
        assert figures["trim_reversals"] == 1
        assert figures["trim_step_max_C"] == pytest.approx(2 * STEP / SLOPE)


def test_trim_falling_and_flat_steps():
    figures = trim_figures(linear_codes()[::-1], curve())
    assert figures["trim_span_C"] == pytest.approx(-31 * STEP / SLOPE)
    assert figures["trim_reversals"] == 0
    codes = linear_codes()
    codes[5] = codes[4]
    assert trim_figures(codes, curve())["trim_reversals"] == 1


def test_trim_falling_sensitivity_fails():
    with pytest.raises(MeasureError):
        trim_figures(linear_codes(), curve(-SLOPE))


def test_operating_point_interpolates_at_the_offset():
    low = {"error": np.array([-1e-4, -2e-4]), "vbe": np.array([0.70, 0.60]), "vbg": np.array([1.0, 1.1])}
    high = {"error": np.array([1e-4, 0.0]), "vbe": np.array([0.72, 0.64]), "vbg": np.array([1.2, 1.3])}
    point = operating_point(low, high, -5e-5)
    assert point["vbe"] == pytest.approx([0.705, 0.63])
    assert point["vbg"] == pytest.approx([1.05, 1.25])
    with pytest.raises(MeasureError):
        operating_point(low, high, 2e-4)


def test_quadratic_recovers_its_terms():
    temperature = np.arange(-40.0, 86.0, 5.0)
    at_27, slope, curvature, residual = quadratic(temperature, 0.7 - 1.2e-3 * (temperature - 27) - 5e-7 * (temperature - 27) ** 2)
    assert (at_27, slope, curvature) == pytest.approx((0.7, -1.2e-3, -5e-7))
    assert residual < 1e-12


def test_settling_constant_of_a_first_order_rise(tmp_path):
    time = np.arange(0.0, 800e-6, 0.5e-6)
    for constant in (30e-6, 60e-6):
        vtemp = np.where(time > 5e-6, 1.2 * (1 - np.exp(-(time - 5e-6) / constant)), 0.0)
        np.savetxt(tmp_path / "model_wake.txt", np.column_stack([time, vtemp]))
        settled, found, drift = settling_constant(tmp_path)
        assert found == pytest.approx(constant, rel=0.06)
        assert settled == pytest.approx(5e-6 + constant * math.log(1.2 / 1.4e-3), abs=8e-6)
        assert abs(drift) < 1e-5


def test_settling_constant_fails_on_a_run_still_rising(tmp_path):
    time = np.arange(0.0, 305e-6, 0.5e-6)
    vtemp = np.where(time > 5e-6, 1.2 * (1 - np.exp(-(time - 5e-6) / 60e-6)), 0.0)
    np.savetxt(tmp_path / "model_wake.txt", np.column_stack([time, vtemp]))
    with pytest.raises(MeasureError, match="not settled"):
        settling_constant(tmp_path)


def test_sweeps_read_the_bench():
    codes = dict(enumerate(linear_codes()))
    values, temperatures = sweeps(bench_output(codes, curve()))
    assert values == pytest.approx(linear_codes())
    assert temperatures[85.0] == pytest.approx(curve()[85.0])


@pytest.mark.parametrize("damage", ["missing code", "missing temperature", "not finite", "awake in power-down", "empty"])
def test_sweeps_reject_damaged_output(damage):
    codes = dict(enumerate(linear_codes()))
    temperatures = curve()
    down = "powered_down vtemp 0.000000000 vbg 0.000000000 ready 0"
    if damage == "missing code":
        del codes[17]
    elif damage == "missing temperature":
        del temperatures[55.0]
    elif damage == "not finite":
        codes[3] = math.nan
    elif damage == "awake in power-down":
        down = "powered_down vtemp 1.180000000 vbg 0.000000000 ready 0"
    output = "" if damage == "empty" else bench_output(codes, temperatures, down)
    with pytest.raises(MeasureError):
        sweeps(output)


def record_lines(step=0.011):
    temperatures = [-40.0 + 5.0 * index for index in range(26)] + [27.0]
    lines = []
    for temperature in temperatures:
        for code in range(32):
            vtemp = 0.25 + 0.014 * (temperature + 40.0) + step * (code - 16)
            lines.append(f"record {temperature:.1f} {code} {vtemp:.9f}")
    return lines


def test_records_summary_trims_to_the_nearest_code():
    from model_records import records, summary

    table = records("\n".join(record_lines()) + "\n")
    figures = summary(table)
    assert figures["trimmed_code"] == 16
    assert figures["sensitivity_mV_per_C"] == pytest.approx(14.0)
    assert figures["trim_step_max_C"] == pytest.approx(0.011 / 0.014)
    assert abs(figures["trimmed_error_max_C"]) < 1e-6


@pytest.mark.parametrize("damage", ["missing", "repeated", "not finite"])
def test_records_reject_damaged_output(damage):
    from model_records import records

    lines = record_lines()
    if damage == "missing":
        del lines[100]
    elif damage == "repeated":
        lines.append(lines[0])
    else:
        lines[5] = lines[5].rsplit(" ", 1)[0] + " nan"
    with pytest.raises(MeasureError):
        records("\n".join(lines) + "\n")
