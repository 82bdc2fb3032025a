"""Reset-test report parsing."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from logic import unknown_bits  # noqa: E402


def test_known_count():
    text = "  pass  in reset: 0 unknown output bits\n  fail  after release: 3 unknown output bits\n1 passed, 1 failed\n"
    assert unknown_bits(text) == (3, 1)


def test_worst_in_both_orders():
    first = "a: 5 unknown output bits\nb: 2 unknown output bits\n0 passed, 2 failed\n"
    second = "a: 2 unknown output bits\nb: 5 unknown output bits\n0 passed, 2 failed\n"
    assert unknown_bits(first)[0] == 5
    assert unknown_bits(second)[0] == 5


def test_missing_report_fails():
    with pytest.raises(ValueError):
        unknown_bits("")
    with pytest.raises(ValueError):
        unknown_bits("in reset: 0 unknown output bits\n")
    with pytest.raises(ValueError):
        unknown_bits("3 passed, 0 failed\n")
