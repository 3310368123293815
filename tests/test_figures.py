import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from figures import held_offset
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
