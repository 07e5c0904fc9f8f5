import pytest

from simq import logic_sim


def test_reset_leaves_no_unknown_output(tmp_path):
    figures = logic_sim.reset_test(tmp_path)
    assert figures["unknown_outputs"] == 0
    assert figures["reset_mismatches"] == 0
    assert figures["reset_checks"] >= 7


def test_counter_counts_an_unknown_decision(tmp_path):
    figures = logic_sim.reset_test(tmp_path, x_on_dec=True)
    assert figures["unknown_outputs"] > 0


def test_reset_log_without_figures_fails():
    with pytest.raises(logic_sim.LogicSimError, match="unknown_outputs"):
        logic_sim.parse_reset_log("reset_mismatches = 0\nreset_checks = 7\n")


def test_garbled_reset_figure_fails():
    with pytest.raises(logic_sim.LogicSimError, match="unknown_outputs"):
        logic_sim.parse_reset_log("unknown_outputs = x\nreset_mismatches = 0\nreset_checks = 7\n")


def test_reset_log_with_no_check_fails():
    with pytest.raises(logic_sim.LogicSimError, match="no check"):
        logic_sim.parse_reset_log("unknown_outputs = 0\nreset_mismatches = 0\nreset_checks = 0\n")
