import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import filter as loop_filter  # noqa: E402


def test_margin_at_a_hand_worked_ratio():
    # b = 9: atan(8 / 6) = 53.13 deg
    assert loop_filter.largest_margin(8e-12, 1e-12) == pytest.approx(53.130, abs=1e-3)


def test_margin_of_the_drawn_filter():
    # C1 24.2 pF and C2 0.901 pF give b = 27.86: atan(26.86 / 10.556) = 68.54 deg
    assert loop_filter.largest_margin(24.198e-12, 0.9013e-12) == pytest.approx(68.54, abs=0.01)


def test_margin_falls_as_c2_grows():
    assert loop_filter.largest_margin(24e-12, 3.6e-12) < loop_filter.largest_margin(24e-12, 0.9e-12) - 15


def test_swapped_capacitors_read_differently():
    assert loop_filter.largest_margin(1e-12, 8e-12) == pytest.approx(math.degrees(math.atan((9 / 8 - 1) / (2 * math.sqrt(9 / 8)))))


@pytest.mark.parametrize("c1, c2", [(0.0, 1e-12), (1e-12, 0.0), (-1e-12, 1e-12), (float("nan"), 1e-12), ("x", 1e-12)])
def test_bad_capacitors_fail(c1, c2):
    with pytest.raises(ValueError):
        loop_filter.largest_margin(c1, c2)


def test_missing_header_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(ValueError):
        loop_filter.measure(tmp_path, 1.8)
