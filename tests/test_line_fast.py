import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "benches"))

import line_fast  # noqa: E402
from simq import line_measure as measure  # noqa: E402

VDD = 1.8
STEP = 5e-12
EDGE = 40e-12


def clock(t, rise_lag, fall_lag):
    """Trapezoid at PERIOD whose rising edges lag k*T by rise_lag and falling edges lag (k+1/2)*T by fall_lag."""
    period = line_fast.PERIOD
    level = 0.0
    for k in range(-1, line_fast.CYCLES + 1):
        for start, up in ((k * period + rise_lag, True), ((k + 0.5) * period + fall_lag, False)):
            if t >= start - EDGE / 2:
                share = min(max((t - start) / EDGE + 0.5, 0.0), 1.0)
                level = share if up else 1.0 - share
    return VDD * level


def rows(q_rise, q_fall, d_rise, d_fall, qb_lag=0.0):
    out = []
    for k in range(int(line_fast.CYCLES * line_fast.PERIOD / STEP) + 1):
        t = k * STEP
        out.append([t, clock(t, 100e-12, 100e-12),
                    clock(t, 100e-12 + q_rise, 100e-12 + q_fall),
                    VDD - clock(t, 100e-12 + q_rise + qb_lag, 100e-12 + q_fall + qb_lag),
                    clock(t, 100e-12 + q_rise + d_rise, 100e-12 + q_fall + d_fall)])
    return out


def test_known_delays():
    found = line_fast.figures(rows(250e-12, 350e-12, 300e-12, 200e-12), VDD)
    assert found["fast_rise_ps"] == pytest.approx(250, abs=1)
    assert found["fast_fall_ps"] == pytest.approx(350, abs=1)
    assert found["fast_stage_ps"] == pytest.approx(300, abs=1)
    assert found["fast_second_ps"] == pytest.approx(250, abs=1)


def test_rise_and_fall_keep_their_edges():
    found = line_fast.figures(rows(350e-12, 250e-12, 200e-12, 300e-12), VDD)
    assert found["fast_rise_ps"] == pytest.approx(350, abs=1)
    assert found["fast_fall_ps"] == pytest.approx(250, abs=1)


def test_missing_column_fails():
    broken = [row[:-1] for row in rows(250e-12, 250e-12, 250e-12, 250e-12)]
    with pytest.raises(measure.MeasureError):
        line_fast.figures(broken, VDD)


def test_empty_or_flat_output_fails():
    with pytest.raises(measure.MeasureError):
        line_fast.figures([], VDD)
    flat = [[row[0], row[1], 0.0, row[3], row[4]] for row in rows(250e-12, 250e-12, 250e-12, 250e-12)]
    with pytest.raises(measure.MeasureError):
        line_fast.figures(flat, VDD)
