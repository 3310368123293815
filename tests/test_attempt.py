import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from attempt import FIRST_ATTEMPT_ONLY, adjusted

DECK = ["* deck", FIRST_ATTEMPT_ONLY, ".control", "tran 0.2u 201u", ".endc", ".end"]


def test_first_attempt_keeps_the_loose_tolerance():
    assert adjusted(DECK, None, None, True) == DECK


def test_later_attempts_run_at_the_project_tolerance():
    lines = adjusted(DECK, "0.1u", None, False)
    assert FIRST_ATTEMPT_ONLY not in lines
    assert "tran 0.2u 201u 0 0.1u" in lines
    lines = adjusted(DECK, None, "cshunt=1e-16", False)
    assert lines[-2:] == [".options cshunt=1e-16", ".end"]
    assert FIRST_ATTEMPT_ONLY not in lines


def test_the_benches_loosen_only_their_first_attempt():
    for deck in ("ripple.sp", "offset.sp"):
        text = (ROOT / "benches" / deck).read_text().split("\n")
        assert text.count(FIRST_ATTEMPT_ONLY) == 1
