import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from figures import held_offset, line_points, supply_step, tone_figures
from meas import MeasureError


def held(tmp_path, monkeypatch, text):
    (tmp_path / "held_offset.txt").write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return held_offset()


def test_held_offset_reads_the_operating_point(tmp_path, monkeypatch):
    assert held(tmp_path, monkeypatch, " 2.7000000000e+00 -3.3415027118e-03 \n") == pytest.approx(-3.3415027118e-3)


@pytest.mark.parametrize("text", ["", "\n", " 2.7 \n", " 2.7 -3e-3\n 2.7 -3e-3\n", " 2.7 text\n", " 2.7 nan\n"])
def test_held_offset_refuses_a_garbled_file(tmp_path, monkeypatch, text):
    with pytest.raises(MeasureError):
        held(tmp_path, monkeypatch, text)


def test_held_offset_refuses_a_missing_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        held_offset()


# supply benches


def write_waves(path, time, *signals):
    columns = [column for signal in signals for column in (time, signal)]
    np.savetxt(path, np.column_stack(columns), fmt="%.12e")


def chopper_triangle(time, amplitude=0.4e-3):
    phase = ((time - 2e-6) / 8e-6) % 1.0
    return amplitude * (2 * np.abs(2 * phase - 1) - 1)


def step_case(tmp_path, monkeypatch, vdd=3.3, height=0.3, excursions=((122e-6, 3, 5e-3), (226e-6, 5, -3e-3))):
    time = np.linspace(0.0, 330e-6, 66001)
    supply = vdd + np.interp(time, [0, 122e-6, 123e-6, 226e-6, 227e-6, 330e-6], [0, 0, height, height, 0, 0])
    vtemp = 1.2 + chopper_triangle(time)
    for start, periods, level in excursions:
        vtemp += np.where((time >= start) & (time < start + periods * 8e-6), level, 0.0)
    write_waves(tmp_path / "supply_step.txt", time, vtemp, supply)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(vdd))


def printed(capsys):
    return {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_supply_step_reads_each_recovery(tmp_path, monkeypatch, capsys):
    step_case(tmp_path, monkeypatch)
    supply_step(122e-6, 226e-6)
    figures = printed(capsys)

    assert figures["step_V"] == pytest.approx(0.3, abs=1e-3)
    assert figures["recovery_step_us"] == pytest.approx(24.0, abs=0.1)
    assert figures["recovery_return_us"] == pytest.approx(40.0, abs=0.1)
    assert figures["recovery_us"] == pytest.approx(40.0, abs=0.1)
    assert figures["vtemp_peak_mV"] == pytest.approx(5.4, abs=0.05)


def test_supply_step_goes_down_from_the_highest_supply(tmp_path, monkeypatch, capsys):
    step_case(tmp_path, monkeypatch, vdd=3.6, height=-0.3)
    supply_step(122e-6, 226e-6)
    assert printed(capsys)["step_V"] == pytest.approx(-0.3, abs=1e-3)

    step_case(tmp_path, monkeypatch, vdd=3.6, height=0.3)
    with pytest.raises(MeasureError):
        supply_step(122e-6, 226e-6)


def test_supply_step_fails_when_vtemp_stays_away(tmp_path, monkeypatch):
    step_case(tmp_path, monkeypatch, excursions=((122e-6, 3, 5e-3), (226e-6, 20, -3e-3)))
    with pytest.raises(MeasureError):
        supply_step(122e-6, 226e-6)


def test_supply_step_refuses_a_missing_record(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    with pytest.raises(MeasureError):
        supply_step(122e-6, 226e-6)


def tone_case(tmp_path, monkeypatch, tone_pp=50e-3, start=122e-6):
    time = np.linspace(0.0, 322e-6, 64401)
    wave = np.where(time >= start, np.sin(2 * np.pi * 10e3 * (time - start)), 0.0)
    write_waves(tmp_path / "supply_ripple.txt", time, 1.2 + chopper_triangle(time) + 2e-3 * wave,
                1.07 - 0.5e-3 * wave, 2.0 + 10e-3 * wave, 3.3 + tone_pp / 2 * wave)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))


def test_tone_figures_read_the_period_averaged_deviation(tmp_path, monkeypatch, capsys):
    tone_case(tmp_path, monkeypatch)
    tone_figures(122e-6, "supply_ripple")
    figures = printed(capsys)

    # a sine averaged over 8 us at its centres, 4 us and then every 8 us after the tone's start
    centres = 4e-6 + 8e-6 * np.arange(25)
    peak = np.max(np.abs(np.sinc(10e3 * 8e-6) * np.sin(2 * np.pi * 10e3 * centres)))
    assert figures["vtemp_deviation_mV"] == pytest.approx(2.0 * peak, rel=1e-3)
    assert figures["vbg_deviation_mV"] == pytest.approx(0.5 * peak, rel=1e-3)
    assert figures["vdd_tone_mVpp"] == pytest.approx(50.0, rel=1e-3)


@pytest.mark.parametrize("tone_pp, start", [(25e-3, 122e-6), (50e-3, 90e-6)])
def test_tone_figures_refuse_another_stimulus(tmp_path, monkeypatch, tone_pp, start):
    tone_case(tmp_path, monkeypatch, tone_pp, start)
    with pytest.raises(MeasureError):
        tone_figures(122e-6, "supply_ripple")


def line_rows(supplies, phases=(1, 0)):
    return "".join(f" 1.0 {supply:.2f} {phase} {1.2 + 2e-3 * (supply - 2.7) + (1e-3 if phase else -1e-3):.9f} 1.07\n"
                   for supply in supplies for phase in phases)


def test_line_points_average_the_two_phases(tmp_path, monkeypatch):
    (tmp_path / "line_regulation.txt").write_text(line_rows([2.7, 3.0, 3.6]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    supplies, vtemp, vbg = line_points()

    np.testing.assert_allclose(supplies, [2.7, 3.0, 3.6])
    np.testing.assert_allclose(vtemp, [1.2, 1.2006, 1.2018], atol=1e-9)
    np.testing.assert_allclose(vbg, 1.07)


@pytest.mark.parametrize("text", ["", line_rows([2.7, 3.6], phases=(1,)), line_rows([2.7]),
                                  line_rows([2.7, 3.6]) + line_rows([3.6]), " 1.0 2.7 1 1.2\n",
                                  " 1.0 2.7 1 nan 1.07\n 1.0 2.7 0 1.2 1.07\n", " 1.0 2.7 2 1.2 1.07\n"])
def test_line_points_refuse_a_garbled_sweep(tmp_path, monkeypatch, text):
    (tmp_path / "line_regulation.txt").write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        line_points()
