import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "logic"))
import logic_cases  # noqa: E402

HELD = [(0.0, (0, 0, 0)), (1.0, (4, 0, 0)), (2.0, (2, 0, 0)), (3.0, (0, 2, 0)), (4.0, (2, 2, 2))]


def test_reads_that_follow_the_held_codes_pass():
    reads = [(0.5, (0, 0, 0)), (1.5, (0, 0, 0)), (2.5, (2, 0, 0)), (4.5, (2, 2, 2)), (5.0, (2, 2, 2))]
    assert logic_cases.unset_reads(HELD, reads) == []


def test_a_mix_of_two_held_sets_is_caught():
    reads = [(0.5, (0, 0, 0)), (3.2, (2, 2, 0)), (4.5, (2, 2, 2))]
    assert logic_cases.unset_reads(HELD, reads) == [(3.2, (2, 2, 0))]


def test_a_read_that_goes_back_to_an_earlier_set_is_caught():
    # (0, 0, 0) was held at the start, but not between (4, 0, 0) and (2, 0, 0)
    reads = [(1.5, (4, 0, 0)), (2.1, (0, 0, 0)), (2.5, (2, 0, 0))]
    assert logic_cases.unset_reads(HELD, reads) == [(2.1, (0, 0, 0))]


def test_a_read_ahead_of_its_code_is_caught():
    reads = [(0.5, (0, 0, 0)), (3.5, (2, 2, 2))]
    assert logic_cases.unset_reads(HELD, reads) == [(3.5, (2, 2, 2))]


def test_reads_without_held_codes_all_fail():
    reads = [(0.5, (0, 0, 0)), (1.5, (4, 0, 0))]
    assert logic_cases.unset_reads([], reads) == reads


@pytest.mark.parametrize("count, cycles", [(1, 176), (8, 176), (32, 176), (33, 264), (64, 264), (255, 792)])
def test_loss_bound_counts_dwells_at_the_outside_tap(count, cycles):
    assert logic_cases.loss_cycles(count, 12) == cycles


def test_default_settle_count_is_read_from_timing():
    assert logic_cases.settle_cycles(logic_cases.DEFAULTS["TIMING"]) == 12
    assert logic_cases.settle_cycles(0x400700) == 1


def test_default_timing_matches_the_rtl_reset_value():
    text = (Path(__file__).resolve().parents[1] / "rtl" / "simq_regs.sv").read_text()
    assert "settle_cycles <= 8'd12;" in text
    assert logic_cases.DEFAULTS["TIMING"] & 0xFF == 12


@pytest.mark.parametrize("side, inside, outside", [("above", 1.0, 1.3), ("below", 0.6, 0.4)])
def test_outside_picks_its_own_end(side, inside, outside):
    taps = {"low": 0.5, "high": 1.2}
    assert logic_cases.outside(taps, side, outside)
    assert not logic_cases.outside(taps, side, inside)
    other = "below" if side == "above" else "above"
    assert not logic_cases.outside(taps, other, outside)
