import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import loop  # noqa: E402


def test_span_covers_the_release_below_the_start_and_an_overshoot_past_the_lock():
    assert loop.model_span(0.68, 0.877, 0.875, 1.8) == pytest.approx((0.63, 0.977))
    assert loop.model_span(1.075, 0.760, 0.766, 1.89) == pytest.approx((0.66, 1.075))


def test_span_stays_inside_the_supply():
    assert loop.model_span(0.03, 1.75, 1.76, 1.8) == pytest.approx((0.0, 1.8))
    assert loop.model_span(1.78, 0.05, 0.06, 1.8) == pytest.approx((0.0, 1.78))


def test_start_between_lock_and_final_takes_the_lock_margin_both_ways():
    assert loop.model_span(0.8, 0.7, 0.9, 1.8) == pytest.approx((0.6, 1.0))
    assert loop.model_span(0.8, 0.9, 0.7, 1.8) == pytest.approx((0.6, 1.0))
