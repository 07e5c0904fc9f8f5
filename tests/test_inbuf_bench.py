import importlib.util
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parents[1] / "benches" / "inbuf.py"
VDD = 1.8
FIN = 800e6
PERIOD = 1 / FIN


@pytest.fixture(scope="module")
def bench():
    spec = importlib.util.spec_from_file_location("inbuf_bench", BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_vdcc_sits_on_the_dcc_and_starts_at_the_given_level(bench):
    text = bench.circuit("* models", VDD, FIN, {"vctrl_lock": 0.88, "band": 5}, 0.8342)
    lines = text.splitlines()
    assert "xdcc dcc_en lane0_i lane0_ib vbn vbp vdcc vdd vss simq_dcc" in lines
    assert not any(line.split()[:2] == ["vdcc", "vdcc"] for line in lines if line.strip())
    assert ".ic v(vdcc)=0.8342 v(xdcc.dummy)=0.8342" in lines
    # the real integrator replaces the steering-gate copies on lane 0's i and ib alone
    assert not any(line.startswith("xn_dcc0_lane0_i ") for line in lines)
    assert any(line.startswith("xn_dcc0_lane0_q ") for line in lines)
    assert "vband0 band0 vss 1.8" in lines and "vband1 band1 vss 0" in lines and "vband2 band2 vss 1.8" in lines


def clock(t, delay, edge=20e-12):
    """Trapezoid clock, high from T/4 to 3T/4 after delay, its crossings at those instants."""
    phase = ((t - delay) / PERIOD) % 1.0 * PERIOD
    distance = min(abs(phase - PERIOD / 4), abs(phase - 3 * PERIOD / 4))
    high = PERIOD / 4 <= phase < 3 * PERIOD / 4
    share = min(0.5 + distance / edge, 1.0)
    return VDD * (share if high else 1 - share)


def write_run(folder, vdcc, cycles=9, skew=5e-12, step=1e-12):
    """i and ib with ib's edges skew after i's, and vdcc, pbias and nbias as given."""
    lines = []
    for n in range(int(round(cycles * PERIOD / step)) + 1):
        t = n * step
        values = (t, clock(t, 0.0), VDD - clock(t, skew), vdcc(t), 1.0, 0.6)
        lines.append(" ".join(f"{value:.9e}" for value in values))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "skew.dat").write_text("\n".join(lines) + "\n")


def test_skews_are_read_once_vdcc_is_flat(bench, tmp_path):
    write_run(tmp_path, lambda t: 0.8 + 0.01 * (t < PERIOD * 3))
    found = bench.read_rate(tmp_path, FIN, VDD)
    assert found["flat_cycles"] == pytest.approx(9)
    assert found["vdcc_v"] == pytest.approx(0.8, abs=1e-4)
    assert found["rise_deg"] == pytest.approx(360 * 5e-12 / PERIOD, abs=0.01)
    assert found["fall_deg"] == pytest.approx(360 * 5e-12 / PERIOD, abs=0.01)


def test_a_drifting_vdcc_fails(bench, tmp_path):
    write_run(tmp_path, lambda t: 0.8 + 1e6 * t)
    with pytest.raises(bench.im.MeasureError, match="not flat"):
        bench.read_rate(tmp_path, FIN, VDD)


def test_a_missing_column_fails(bench, tmp_path):
    write_run(tmp_path, lambda t: 0.8)
    text = "\n".join(" ".join(line.split()[:4]) for line in (tmp_path / "skew.dat").read_text().splitlines())
    (tmp_path / "skew.dat").write_text(text + "\n")
    with pytest.raises(bench.im.MeasureError, match="columns"):
        bench.read_rate(tmp_path, FIN, VDD)
