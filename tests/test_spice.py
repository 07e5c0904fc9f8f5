import pytest

from simq import spice


def test_figures_take_the_number_after_the_name():
    text = "tpd = 2.5e-11 targ= 5.2e-09 trig= 5.1e-09\n  total_mw = 12.5\nnot a figure\n"
    assert spice.figures(text) == {"tpd": 2.5e-11, "total_mw": 12.5}


def test_last_value_of_a_name_wins():
    assert spice.figures("x = 1\nx = -3e-3\n")["x"] == -3e-3


def test_wrdata_columns_are_read(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" 0.0 1.0 0.0 2.0\n 1e-9 1.5 1e-9 -2.0\n")
    assert spice.read_wrdata(path) == [[0.0, 1.0, 0.0, 2.0], [1e-9, 1.5, 1e-9, -2.0]]


def test_missing_empty_and_garbled_waveforms_fail(tmp_path):
    with pytest.raises(spice.SimulationError, match="missing"):
        spice.read_wrdata(tmp_path / "none.txt")
    empty = tmp_path / "empty.txt"
    empty.write_text("\n")
    with pytest.raises(spice.SimulationError, match="empty"):
        spice.read_wrdata(empty)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1\n1e-9 nan?\n")
    with pytest.raises(spice.SimulationError, match="unparsed"):
        spice.read_wrdata(garbled)
    ragged = tmp_path / "ragged.txt"
    ragged.write_text("0 1\n1e-9 2 3\n")
    with pytest.raises(spice.SimulationError, match="unequal"):
        spice.read_wrdata(ragged)


@pytest.mark.spice
def test_a_failing_deck_raises(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.run("* broken\nx1 a b nosuchcell\n.tran 1n 10n\n.end\n", tmp_path)


def test_bench_includes_become_absolute(tmp_path):
    (tmp_path / "spice").mkdir()
    (tmp_path / "benches").mkdir()
    (tmp_path / "spice" / "cell.spice").write_text("")
    (tmp_path / "benches" / "load.spice").write_text("")
    text = "title\n.include ../spice/cell.spice\n.include ../benches/load.spice\n.include /abs/models.spice\n"
    assert spice.bench_includes(text, tmp_path) == (
        f"title\n.include {tmp_path}/spice/cell.spice\n.include {tmp_path}/benches/load.spice\n"
        ".include /abs/models.spice\n")


def test_missing_bench_include_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="load.spice is missing"):
        spice.bench_includes(".include ../benches/load.spice\n", tmp_path)
