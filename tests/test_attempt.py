import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from attempt import ATTEMPTS, LOOSE, adjusted

DECK = ["* deck", LOOSE, ".control", "tran 0.2u 201u", ".endc", ".end"]
LOOSE_DECKS = ("ripple.sp", "offset.sp", "active.sp", "tempco.sp", "loopstep.sp", "whole.sp", "startup.sp")


def test_loose_attempts_keep_the_loose_tolerance():
    assert adjusted(DECK, None, None, True) == DECK


def test_later_attempts_run_at_the_project_tolerance():
    lines = adjusted(DECK, "0.1u", None, False)
    assert LOOSE not in lines
    assert "tran 0.2u 201u 0 0.1u" in lines
    lines = adjusted(DECK, None, "cshunt=1e-16", False)
    assert lines[-2:] == [".options cshunt=1e-16", ".end"]
    assert LOOSE not in lines


def test_the_loose_attempts_come_first_and_the_last_two_limit_the_step():
    loose = [attempt[0] for attempt in ATTEMPTS]
    assert loose == sorted(loose, reverse=True) and any(loose) and not loose[-1]
    assert [attempt[1] for attempt in ATTEMPTS[-2:]] == ["0.1u", "0.05u"]


def test_the_loose_benches_name_the_tolerance_once():
    for deck in LOOSE_DECKS:
        text = (ROOT / "benches" / deck).read_text().split("\n")
        assert text.count(LOOSE) == 1
