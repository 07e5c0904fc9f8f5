import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "benches"))

import line_fast  # noqa: E402
from simq import line_measure as measure  # noqa: E402


def table(rise, fall, second, bands=(0,), vctrl=(1.2,)):
    return {"bands": list(bands), "vctrl": list(vctrl), "rise": [[rise]], "fall": [[fall]], "second": [[second]]}


def test_known_delays():
    found = line_fast.figures(table(250e-12, 350e-12, 250e-12))
    assert found["fast_rise_ps"] == pytest.approx(250)
    assert found["fast_fall_ps"] == pytest.approx(350)
    assert found["fast_stage_ps"] == pytest.approx(300)
    assert found["fast_second_ps"] == pytest.approx(250)


def test_rise_and_fall_keep_their_edges():
    found = line_fast.figures(table(350e-12, 250e-12, 250e-12))
    assert found["fast_rise_ps"] == pytest.approx(350)
    assert found["fast_fall_ps"] == pytest.approx(250)


@pytest.mark.parametrize("broken", [
    table(250e-12, 250e-12, 250e-12, bands=(1,)),
    table(250e-12, 250e-12, 250e-12, vctrl=(1.05,)),
    table(250e-12, math.nan, 250e-12),
    table(250e-12, 700e-12, 250e-12),
    table(None, 250e-12, 250e-12),
    {"bands": [0], "vctrl": [1.2], "rise": [[250e-12]], "fall": [[250e-12]]},
    {},
])
def test_missing_or_garbled_table_fails(broken):
    with pytest.raises(measure.MeasureError):
        line_fast.figures(broken)
