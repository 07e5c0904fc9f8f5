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
