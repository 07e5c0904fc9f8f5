import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "benches"))

import line  # noqa: E402
from simq import line_measure as measure  # noqa: E402

LINE_PORTS = "pre preb q qb d180 d180b vctrl band0 band1 band2 vdd vss"
SIGNOFF = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP")


def devices(text):
    """Transistor lines without their names and comments, in lower case."""
    return sorted(line.split(";")[0].lower().split()[1:] for line in text.splitlines()
                  if line[:1].lower() == "x" and "sky130_fd_pr__" in line)


def subcircuit(text, name):
    return re.search(rf"^\.subckt {name}\s.*?^\.ends\b.*?$", text, flags=re.M | re.S | re.I).group(0)


# netlist source

def test_extraction_and_schematic_are_told_apart(tmp_path):
    extracted = tmp_path / "extracted.spice"
    extracted.write_text(f"* simq_delay_line, extracted by Magic\n.subckt simq_delay_line {LINE_PORTS}\n"
                         "X0 q pre vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n")
    assert measure.netlist_source(extracted) == "extracted line, capacitance only"
    assert measure.netlist_source(ROOT / "spice" / "simq_delay_line.spice") == "schematic, transistors"


def test_another_cells_extraction_leaves_the_line_a_schematic(tmp_path):
    cells = tmp_path / "cells.spice"
    schematic = (ROOT / "spice" / "simq_delay_line.spice").read_text()
    cells.write_text("* simq_inbuf, extracted by Magic\n.subckt simq_inbuf a\n.ends\n" + schematic)
    assert measure.netlist_source(cells) == "schematic, transistors"


# input buffer driver

def test_driver_is_read_from_the_input_buffer():
    copy = line.driver_copy()
    source = subcircuit(line.INBUF.read_text(), "simq_inbuf_driver")
    assert devices(copy) == devices(source)
    assert len(devices(copy)) == 16
    assert copy.startswith(".subckt line_input in inb out outb mid midb vdd vss")
    assert "simq_inbuf_driver" not in copy
    assert "\n.subckt line_input " in "\n" + line.loads()


def test_a_resized_driver_device_reaches_the_copy(tmp_path):
    netlist = tmp_path / "inbuf.spice"
    netlist.write_text(line.INBUF.read_text().replace(
        "Xpn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=18 ", "Xpn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=36 ", 1))
    copy = line.driver_copy(netlist)
    assert "Xpn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=36 " in copy
    assert devices(copy) != devices(line.driver_copy())


# missing or garbled netlists

@pytest.mark.parametrize("read, text, message", [
    (measure.netlist_source, None, "line netlist"),
    (measure.netlist_source, "", "no simq_delay_line"),
    (measure.netlist_source, "* simq_delay_line, extracted by Magic\nX0 q pre vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n",
     "no simq_delay_line"),
    (line.driver_copy, None, "input buffer netlist"),
    (line.driver_copy, ".subckt simq_inbuf ck_in vdcc i ib pre preb vdd vss\n.ends simq_inbuf\n", "no simq_inbuf_driver"),
    (line.driver_copy, ".subckt simq_inbuf_driver in inb out outb mid midb vdd vss\n* nothing\n.ends\n", "no transistor"),
])
def test_missing_or_garbled_netlist_fails(tmp_path, read, text, message):
    path = tmp_path / "netlist.spice"
    if text is not None:
        path.write_text(text)
    with pytest.raises(measure.MeasureError, match=message):
        read(path)


# environment

def test_signoff_environment_gives_its_files(tmp_path, monkeypatch):
    for key in SIGNOFF:
        monkeypatch.delenv(key, raising=False)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    monkeypatch.setenv("SIGNOFF_VDD", "1.71")
    monkeypatch.setenv("SIGNOFF_TEMP", "125")
    corner, vdd, temp, folder, includes = line.setup("line_fast", argv=[])
    assert (corner, vdd, temp, folder) == ("ss", 1.71, 125.0, tmp_path)
    assert includes == [str(tmp_path / "header.spice"), str(tmp_path / "cells.spice")]
    monkeypatch.delenv("SIGNOFF_DIR")
    with pytest.raises(SystemExit, match="line_fast: SIGNOFF_DIR"):
        line.setup("line_fast", argv=[])


def test_missing_netlist_by_hand_fails(tmp_path, monkeypatch):
    for key in SIGNOFF:
        monkeypatch.delenv(key, raising=False)
    with pytest.raises(SystemExit, match="absent.spice is missing"):
        line.setup("line_fast", argv=["--netlist", str(tmp_path / "absent.spice")])


# settled tables

import line_inner  # noqa: E402
from simq import fit  # noqa: E402


def test_band_levels_reach_the_deck():
    lines = line.driven_line(1e-9, 0.8, band=5, vdd=1.8)
    assert "vband0 band0 0 1.8" in lines
    assert "vband1 band1 0 0" in lines
    assert "vband2 band2 0 1.8" in lines
    with pytest.raises(measure.MeasureError, match="supply"):
        line.driven_line(1e-9, 0.8, band=3)


def inner_table(delays, shares=None):
    """Two-tap table of mean delays (slow tap first), each point at its lock period."""
    rise, fall, period = [], [], []
    for k, (slow, fast) in enumerate(delays):
        share = shares[k] if shares else 0.0
        rise.append([d * (1 + 2 * share) for d in (slow, fast)])
        fall.append([d * (1 - 2 * share) for d in (slow, fast)])
        period.append([4 * slow, 4 * fast])
    mean = [[0.5 * (r + f) for r, f in zip(rows_r, rows_f)] for rows_r, rows_f in zip(rise, fall)]
    return {"vctrl": [0.65, 1.05], "delay": mean, "rise": rise, "fall": fall, "period": period}


def test_inner_overlap_known_answer_in_either_order():
    # bands of 100 ps, the second sharing 40 ps with the first
    bands = [(450e-12, 350e-12), (510e-12, 410e-12)]
    assert line_inner.figures(inner_table(bands))["inner_overlap_pct"] == pytest.approx(40.0)
    assert line_inner.figures(inner_table(bands[::-1]))["inner_overlap_pct"] == pytest.approx(40.0)
    # swapped bank weights leave a gap
    gap = [(450e-12, 350e-12), (560e-12, 470e-12)]
    assert line_inner.figures(inner_table(gap))["inner_overlap_pct"] == pytest.approx(-20.0 / 90.0 * 100, rel=1e-6)


def test_inner_rise_fall_at_the_taps():
    # 1% of the period at the fast tap of the second band, which locks at 640 MHz
    found = line_inner.figures(inner_table([(450e-12, 350e-12), (510e-12, 390e-12)], shares=[0.0, 0.01]))
    assert found["tap_rise_fall_pct"] == pytest.approx(1.0)


def test_inner_bench_refuses_other_points():
    table = inner_table([(450e-12, 350e-12), (510e-12, 410e-12)])
    table["vctrl"] = [0.65, 0.95]
    with pytest.raises(measure.MeasureError, match="taps"):
        line_inner.figures(table)


def full_table(bands, delays):
    """A settled table in the bench's own form, each band's rows from its delays at the two taps."""
    table = {key: [] for key in line_inner.TABLE_LISTS if key != "bands"}
    for slow, fast in delays:
        for key in ("rise", "fall", "second", "skew", "delay"):
            table[key].append([slow, fast])
        table["period"].append([4 * slow, 4 * fast])
        for key in ("cycles", "retimes", "run"):
            table[key].append([10, 0])
    table["bands"] = list(bands)
    table["vctrl"] = [0.65, 1.05]
    return table


def test_inner_chains_cover_every_band_once_in_order():
    assert [band for run in line_inner.CHAINS for band in run] == list(line.BANDS)


def test_inner_runs_join_in_the_order_given():
    low = full_table([0, 1], [(450e-12, 350e-12), (510e-12, 410e-12)])
    high = full_table([2, 3], [(570e-12, 470e-12), (630e-12, 530e-12)])
    both = line_inner.joined([low, high])
    assert both["bands"] == [0, 1, 2, 3] and both["vctrl"] == [0.65, 1.05]
    assert [row[0] for row in both["delay"]] == pytest.approx([450e-12, 510e-12, 570e-12, 630e-12])
    assert [row[1] for row in both["period"]] == pytest.approx([1.4e-9, 1.64e-9, 1.88e-9, 2.12e-9])
    assert line_inner.joined([high, low])["bands"] == [2, 3, 0, 1]


def test_inner_runs_on_other_points_are_refused():
    low = full_table([0], [(450e-12, 350e-12)])
    high = full_table([1], [(510e-12, 410e-12)])
    high["vctrl"] = [0.65, 0.95]
    with pytest.raises(measure.MeasureError, match="other points"):
        line_inner.joined([low, high])
    with pytest.raises(measure.MeasureError, match="other points"):
        line_inner.joined([high, low])


def test_model_delay_points_keep_the_ends():
    assert fit.delay_table_points([0.0, 0.5, 0.9, 1.8]) == [0.0, 0.5, 0.65, 0.85, 1.05, 1.2, 1.8]
    assert fit.delay_table_points([0.64, 0.9, 1.14]) == [0.64, 0.85, 1.05, 1.14]
    assert fit.delay_table_points([0.62, 0.9, 1.08]) == [0.62, 0.85, 1.08]


def test_point_estimates_follow_the_band_before():
    order = [1.2, 1.05, 0.95]
    done = {1.2: 300e-12, 1.05: 330e-12}
    previous = {1.2: 250e-12, 1.05: 275e-12, 0.95: 300e-12}
    assert line.estimate(order, done, previous, 2, 0.0) == pytest.approx(330e-12 * 300 / 275)
    # without a band before, the last two points are extrapolated
    assert line.estimate(order, done, None, 2, 0.0) == pytest.approx(330e-12 + 30e-12 * 0.1 / 0.15)
    assert line.estimate(order, done, None, 0, 123e-12) == 123e-12
