import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from simq import noise_deck, rj, spice

FIN = 500e6
F1, F2 = rj.BAND


def rectangle(height=2e3, width=100e-12, count=10, start=300e-12):
    step = width / count
    return start + step * (np.arange(count) + 0.5), np.full(count, height)


def no_excess(f):
    return np.zeros_like(np.asarray(f, dtype=float))


def test_white_noise_folds_into_the_band_at_the_input_rate():
    tau, h = rectangle()
    white = 1e-24
    grid = rj.band_grid()
    spectrum = rj.edge_psd(tau, h, white, no_excess, grid, FIN)

    # edges are samples at FIN, so the whole variance white/2 * int h^2 lies below FIN/2
    expected = math.sqrt(white * 2e3 ** 2 * 100e-12 * (F2 - F1) / FIN)
    assert rj.rms(grid, spectrum) == pytest.approx(expected, rel=2e-3)
    unfolded = math.sqrt(white * (2e3 * 100e-12) ** 2 * (F2 - F1))
    assert abs(rj.rms(grid, spectrum) / unfolded - 1) > 1


def test_white_level_follows_the_rate():
    tau, h = rectangle()
    grid = np.array([1e6, 5e7])
    slow = rj.edge_psd(tau, h, 1e-24, no_excess, grid, 500e6)
    fast = rj.edge_psd(tau, h, 1e-24, no_excess, grid, 800e6)
    assert slow / fast == pytest.approx([1.6, 1.6], rel=1e-9)


def test_flicker_integrates_to_its_logarithm():
    tau, h = rectangle(height=-1.5e3, width=80e-12)
    constant = 1e-15

    # flicker that stops at 200 MHz leaves no alias in the band
    def flicker(f):
        f = np.abs(np.asarray(f, dtype=float))
        return np.where((f > 0) & (f < 2e8), constant / np.maximum(f, 1.0), 0.0)

    grid = rj.band_grid()
    spectrum = rj.edge_psd(tau, h, 0.0, flicker, grid, FIN)
    expected = abs(rj.area(tau, h)) * math.sqrt(constant * math.log(F2 / F1))
    assert rj.area(tau, h) == pytest.approx(-1.5e3 * 80e-12)
    assert rj.rms(grid, spectrum) == pytest.approx(expected, rel=5e-3)


def test_highpass_goes_to_the_line_alone():
    tau, h = rectangle()
    white = 1e-24
    grid = rj.band_grid()
    corner = FIN / 100
    sources = {"line node": ("line", tau, h, white, no_excess),
               "inbuf node": ("inbuf", tau, h, white, no_excess)}
    spectra = rj.block_spectra(sources, FIN, grid, ("line",), corner)
    level = white * rj.energy(tau, h) / FIN
    passed = level * ((F2 - F1) - corner * (math.atan(F2 / corner) - math.atan(F1 / corner)))
    assert rj.integrate(grid, spectra["line"]) == pytest.approx(passed, rel=5e-3)
    assert rj.integrate(grid, spectra["inbuf"]) == pytest.approx(level * (F2 - F1), rel=5e-3)
    swapped = rj.block_spectra(sources, FIN, grid, ("inbuf",), corner)
    assert rj.integrate(grid, swapped["inbuf"]) == pytest.approx(passed, rel=5e-3)


def test_pump_noise_moves_the_lock_point_below_the_bandwidth():
    grid = rj.band_grid()
    period, current, bandwidth = 2e-9, 20e-6, FIN / 20
    spectrum = rj.pump_spectrum(grid, period, current, (6e-24, no_excess), bandwidth)
    gain = (period / 4 / current) ** 2
    expected = gain * 3e-24 * bandwidth * (math.atan(F2 / bandwidth) - math.atan(F1 / bandwidth))
    assert rj.integrate(grid, spectrum) == pytest.approx(expected, rel=5e-3)

    # a quarter of the slow difference, since each side reaches vctrl half the time
    flicker = rj.pump_spectrum(np.array([1e4]), period, current, (0.0, lambda f: 1e-20 / f), bandwidth)
    assert flicker[0] == pytest.approx(gain * 0.25 * 1e-24, rel=1e-6)
    with pytest.raises(rj.RjError):
        rj.pump_spectrum(grid, period, -current, (6e-24, no_excess), bandwidth)


def test_sources_of_one_block_add_in_power():
    tau, h = rectangle()
    grid = rj.band_grid()
    one = rj.block_spectra({"a": ("lanes", tau, h, 1e-24, no_excess)}, FIN, grid, (), FIN / 100)
    two = rj.block_spectra({"a": ("lanes", tau, h, 1e-24, no_excess),
                            "b": ("lanes", tau, -h, 1e-24, no_excess)}, FIN, grid, (), FIN / 100)
    assert rj.rms(grid, two["lanes"]) == pytest.approx(math.sqrt(2) * rj.rms(grid, one["lanes"]))


def test_transform_at_zero_is_the_area():
    tau, h = rectangle(height=3e3, width=60e-12, count=6)
    assert rj.transform(tau, h, np.array([0.0]))[0].real == pytest.approx(3e3 * 60e-12)
    assert rj.energy(tau, h) == pytest.approx(9e6 * 60e-12)
    # a rectangle's transform has its first null at 1/width
    assert abs(rj.transform(tau, h, np.array([1 / 60e-12]))[0]) < 1e-6 * 3e3 * 60e-12


def test_an_isf_longer_than_a_period_is_refused():
    tau, h = rectangle(width=2.5e-9)
    with pytest.raises(rj.RjError, match="longer than a period"):
        rj.edge_psd(tau, h, 1e-24, no_excess, rj.band_grid(), FIN)


@pytest.mark.parametrize("values, expected", [
    ({"lane0_i": 1.0, "lane0_q": 2.0}, "lane0_q"),
    ({"lane0_q": 2.0, "lane0_i": 1.0}, "lane0_q"),
    ({"lane0_i": 2.0, "lane0_q": 1.0}, "lane0_i"),
    ({"lane0_q": 1.0, "lane0_i": 2.0}, "lane0_i"),
])
def test_worst_output_in_both_orders(values, expected):
    assert rj.worst(values) == expected


def test_worst_refuses_nothing_or_nan():
    with pytest.raises(rj.RjError):
        rj.worst({})
    with pytest.raises(rj.RjError):
        rj.worst({"lane0_i": float("nan"), "lane0_q": 1.0})


def write(path, text):
    path.write_text(text)
    return path


def test_noise_listing_reads_and_splits_white_from_flicker(tmp_path):
    rows = [(f, math.sqrt(1e-22 + 1e-18 / f)) for f in np.geomspace(1e4, 1e10, 61)]
    path = write(tmp_path / "noise.txt", "".join(f" {f:.8e}  {d:.8e} \n" for f, d in rows))
    frequency, density = rj.read_noise(path)
    white, excess = rj.current_psd(frequency, density)
    assert white == pytest.approx(1e-22 + 1e-28, rel=1e-6)
    assert excess(np.array([1e5]))[0] == pytest.approx(1e-23, rel=1e-3)
    assert excess(np.array([1e3]))[0] == pytest.approx(1e-21, rel=1e-2)


@pytest.mark.parametrize("text, message", [
    (None, "missing"),
    ("1e4 1e-12\n1e5 oops\n", "unparsed"),
    ("1e4 1e-12 3\n1e5 1e-12 3\n", "expected frequency"),
    ("1e4 1e-12 3\n1e5 1e-12\n", "unequal width"),
    ("1e4 1e-12\n", "fewer than two"),
    ("1e4 1e-12\n1e5 -1e-12\n", "not positive"),
    ("1e4 1e-12\n1e5 nan\n", "not finite"),
    ("1e5 1e-12\n1e4 1e-12\n", "do not increase"),
])
def test_missing_or_garbled_noise_listing_fails(tmp_path, text, message):
    path = tmp_path / "noise.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(rj.RjError, match=message):
        rj.read_noise(path)


def ramp_wave(period=2e-9, rise_at=0.5e-9, fall_at=1.5e-9, span=100e-12, cycles=3, step=1e-12):
    time = np.arange(0.0, cycles * period, step)
    phase = np.mod(time, period)
    up = np.clip((phase - rise_at) / span, 0, 1)
    down = np.clip((phase - fall_at) / span, 0, 1)
    return time, 1.8 * (up - down)


def test_windows_of_a_known_ramp():
    time, wave = ramp_wave()
    found = {w.polarity: w for w in rj.windows(time, wave, 0.0, 1.8, 2e-9, 2e-9, "node")}
    # 10 to 90% of a 100 ps ramp is 80 ps, led by a quarter of that
    assert found["rise"].start == pytest.approx(0.5e-9 + 10e-12 - 20e-12, abs=0.2e-12)
    assert found["rise"].stop == pytest.approx(0.5e-9 + 90e-12, abs=0.2e-12)
    assert found["fall"].start == pytest.approx(1.5e-9 + 10e-12 - 20e-12, abs=0.2e-12)
    assert found["fall"].stop == pytest.approx(1.5e-9 + 90e-12, abs=0.2e-12)


def test_windows_refuse_a_missing_or_short_waveform():
    time, wave = ramp_wave()
    with pytest.raises(rj.RjError, match="missing"):
        rj.windows(time[:2], wave[:2], 0.0, 1.8, 0.0, 2e-9, "node")
    with pytest.raises(rj.RjError, match="does not cover"):
        rj.windows(time, wave, 0.0, 1.8, 5e-9, 2e-9, "node")
    with pytest.raises(rj.RjError, match="not finite"):
        rj.windows(time, np.where(time > 1e-9, np.nan, wave), 0.0, 1.8, 2e-9, 2e-9, "node")
    with pytest.raises(rj.RjError, match="crossings"):
        rj.windows(time, np.zeros_like(wave), -1.0, 1.8, 2e-9, 2e-9, "node")


def test_pulses_carry_the_charge():
    kicks = [rj.Kick("a", "rise", 0, 1e-10, 1e-9), rj.Kick("a", "rise", 1, 2e-10, 3e-9, 2.0)]
    points = np.array(rj.pulse_points(kicks, 1e-15, 4e-12, 1e-12))
    assert np.sum((points[1:, 1] + points[:-1, 1]) / 2 * np.diff(points[:, 0])) == pytest.approx(3e-15)
    with pytest.raises(rj.RjError, match="overlap"):
        rj.pulse_points([rj.Kick("a", "rise", 0, 0, 1e-9), rj.Kick("a", "fall", 0, 0, 1.001e-9)],
                        1e-15, 4e-12, 1e-12)


def test_schedule_puts_each_group_tau_in_its_own_cycle():
    period = 2e-9
    windows = {"a": [rj.Window("a", "rise", 0.1e-9, 0.3e-9), rj.Window("a", "fall", 1.1e-9, 1.3e-9)],
               "b": [rj.Window("b", "rise", 0.5e-9, 0.7e-9), rj.Window("b", "fall", 1.5e-9, 1.7e-9)]}
    kicks = rj.schedule([["a"], ["b"]], windows, 4, 3, period)
    cycles = {(k.node, k.polarity, k.index): round((k.time - k.tau) / period) for k in kicks}
    assert cycles[("a", "rise", 0)] == 3 and cycles[("a", "fall", 3)] == 6
    assert cycles[("b", "rise", 0)] == 7 and cycles[("b", "fall", 3)] == 10
    assert [k.tau for k in kicks if k.node == "a" and k.polarity == "rise"] == pytest.approx(
        [0.125e-9, 0.175e-9, 0.225e-9, 0.275e-9])


def test_targets_take_the_transition_closest_before_each_edge():
    period = 2e-9
    windows = {"a": [rj.Window("a", "rise", 0.1e-9, 0.3e-9, 0.2e-9), rj.Window("a", "fall", 1.1e-9, 1.3e-9, 1.2e-9)],
               "x": [rj.Window("x", "rise", 0.6e-9, 0.8e-9, 0.7e-9), rj.Window("x", "fall", 1.6e-9, 1.8e-9, 1.7e-9)]}
    # x's own rise drives x, a's rise drives x, and a's fall drives y's edge in the next cycle
    found = rj.targets(windows, {"x": 0.7e-9, "y": 0.05e-9}, period, {"a": ("x", "y"), "x": ("x",)})
    assert found == {("a", "rise", "x"): pytest.approx(0.7e-9), ("a", "fall", "y"): pytest.approx(2.05e-9),
                     ("x", "rise", "x"): pytest.approx(0.7e-9)}

    # swapping the edges swaps the transitions
    swapped = rj.targets(windows, {"x": 1.3e-9, "y": 0.15e-9}, period, {"a": ("x",)})
    assert swapped == {("a", "fall", "x"): pytest.approx(1.3e-9)}
    with pytest.raises(rj.RjError, match="no edge time"):
        rj.targets(windows, {}, period, {"a": ("x",)})


def test_a_long_path_takes_the_transition_of_its_anchor():
    period = 2e-9
    windows = {"a": [rj.Window("a", "rise", 0.1e-9, 0.3e-9, 0.2e-9), rj.Window("a", "fall", 1.1e-9, 1.3e-9, 1.2e-9)]}
    edges = {"i": 0.5e-9, "q": 1.6e-9}

    # q lies 1.4 ns after a's rise, past half a period, so the closest midpoint is the fall's
    assert list(rj.targets(windows, edges, period, {"a": ("q",)})) == [("a", "fall", "q")]
    found = rj.targets(windows, edges, period, {"a": ("i", "q")}, anchors={"a": {"q": "i"}})
    assert found == {("a", "rise", "i"): pytest.approx(0.5e-9), ("a", "rise", "q"): pytest.approx(1.6e-9)}


def test_sensitivities_read_each_kick_at_the_edge_its_transition_drives():
    period = 2e-9
    kicks = [rj.Kick("a", polarity, k, tau, (4 + k) * period + tau)
             for k in range(2) for polarity, tau in (("rise", 0.2e-9), ("fall", 1.2e-9))]
    kicks.append(rj.Kick("a", "rise", 0, 0.2e-9, 7 * period + 0.2e-9, 2.0))
    clean = {"x": np.arange(9) * period + 1.0e-9}
    kicked = {"x": clean["x"] + np.array([0, 0, 0, 0, 0, 2e-12, -1e-12, 0, 0])}

    # the rise drives x's edge a period and 0.8 ns later, so cycle 4's kick reads cycle 5's edge
    drives = {("a", "rise", "x"): 2.8e-9}
    result = rj.sensitivities(kicks, clean, kicked, drives, 1e-15, period)
    assert list(result) == [("a", "x")] and list(result[("a", "x")]) == ["rise"]
    tau, h = result[("a", "x")]["rise"]
    assert tau == pytest.approx([0.2e-9, 0.2e-9]) and h == pytest.approx([2e3, -1e3])

    # read in the wrong cycle, the same kicks give nothing
    early = rj.sensitivities(kicks, clean, kicked, {("a", "rise", "x"): 0.8e-9}, 1e-15, period)
    assert early[("a", "x")]["rise"][1] == pytest.approx([0.0, 2e3])


def test_sensitivities_refuse_missing_or_unequal_edges():
    kicks = [rj.Kick("a", "rise", 0, 0.2e-9, 0.2e-9)]
    drives = {("a", "rise", "x"): 1e-9}
    with pytest.raises(rj.RjError, match="edges missing"):
        rj.sensitivities(kicks, {}, {}, drives, 1e-15, 2e-9)
    with pytest.raises(rj.RjError, match="against"):
        rj.sensitivities(kicks, {"x": np.array([1e-9, 3e-9])}, {"x": np.array([1e-9])}, drives, 1e-15, 2e-9)
    with pytest.raises(rj.RjError, match="no edge near"):
        rj.sensitivities(kicks, {"x": np.array([1.9e-9])}, {"x": np.array([1.9e-9])}, drives, 1e-15, 2e-9)


def test_linearity_is_the_ratio_of_the_two_shifts():
    clean = {"x": np.array([1.0, 2.0, 3.0])}
    kicked = {"x": np.array([1.0, 2.5, 4.1])}
    assert rj.linearity(clean, kicked, ("x", 1), ("x", 2)) == pytest.approx(2.2)
    with pytest.raises(rj.RjError):
        rj.linearity(clean, kicked, ("x", 0), ("x", 2))


def test_edge_times_refuse_a_garbled_transient():
    with pytest.raises(rj.RjError, match="does not increase"):
        rj.edge_times(np.array([0.0, 2.0, 1.0]), np.array([0.0, 1.0, 0.0]), 0.5, "x")
    with pytest.raises(rj.RjError, match="missing"):
        rj.edge_times(np.array([0.0, 1.0]), np.array([0.0, 1.0, 2.0]), 0.5, "x")


CELLS = """
.subckt inner a b vdd vss
xn b bias mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xr mid vss vss sky130_fd_pr__res_high_po_0p35 l=2
xc b vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xd bias bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
xfeed bias vdd vss sky130_fd_pr__res_high_po_0p35 l=40
xcb bias vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends inner
.subckt outer in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xi in out vdd vss inner
.ends outer
"""


def test_flatten_and_stack_follow_free_nodes_and_bias_gates_to_the_rails():
    devices = noise_deck.flatten(["xtop in out vdd vss outer ; top"], noise_deck.subcircuits(CELLS))
    assert {d.name for d in devices} == {"xtop.xp", "xtop.xi.xn", "xtop.xi.xr", "xtop.xi.xc", "xtop.xi.xd",
                                         "xtop.xi.xfeed", "xtop.xi.xcb"}
    chosen, free = noise_deck.stack(devices, "out", {"vdd", "vss", "in"})

    # the bias generator and its decoupling come in, the output's own capacitor is held
    assert {d.name for d in chosen} == {"xtop.xp", "xtop.xi.xn", "xtop.xi.xr", "xtop.xi.xd", "xtop.xi.xfeed",
                                        "xtop.xi.xcb"}
    assert sorted(free) == ["xtop.xi.bias", "xtop.xi.mid"]
    with pytest.raises(rj.RjError, match="no device"):
        noise_deck.stack(devices, "nowhere", {"vdd"})
    with pytest.raises(rj.RjError, match="not in the netlist"):
        noise_deck.flatten(["xtop in out vdd vss missing"], {})


def test_noise_deck_reads_a_resistor_current_noise(tmp_path):
    device = noise_deck.Device("r1", "resistor", ("n", "vss"), "4k")
    deck, files = noise_deck.deck("resistor noise", ".temp 27", {"n": ("n", [device], [])},
                                  {"n": {"n": 0.5, "vss": 0.0}}, start=1e4, stop=1e6, points=2)
    spice.run(deck, tmp_path, name="noise")
    _, density = rj.read_noise(tmp_path / files["n"])
    assert density == pytest.approx(math.sqrt(4 * 1.380649e-23 * 300.15 / 4e3), rel=1e-3)
    with pytest.raises(rj.RjError, match="no bias voltage"):
        noise_deck.deck("t", "", {"n": ("n", [device], [])}, {"n": {"n": 0.5}})


def script(folder, name, module_name):
    path = Path(__file__).resolve().parents[1] / folder / name
    spec = importlib.util.spec_from_file_location(module_name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def bench():
    return script("benches", "rj.py", "rj_bench")


@pytest.mark.parametrize("extracted", [False, True])
def test_nodes_that_share_a_cycle_reach_different_outputs(bench, extracted):
    groups, reach = bench.groups_and_reach(extracted)
    nodes = [node for group in groups for node in group]
    assert len(nodes) == len(set(nodes)) == len(reach)
    for group in groups:
        outputs = [output for node in group for output in reach[node]]
        assert len(outputs) == len(set(outputs)), group
    assert bench.block_of("xline.xstage1_na") == "line" and bench.block_of("q") == "line"
    assert bench.block_of("pre") == "inbuf" and bench.block_of("xlane0_q.stage1") == "lanes"


@pytest.fixture(scope="module")
def plot():
    return script("doc", "phase_noise.py", "phase_noise")


def test_phase_noise_plot_reads_the_recorded_spectra(plot, tmp_path):
    (tmp_path / "rj_run.json").write_text('{"corner": "tt", "fin_hz": 5e8, "output": "lane0_q", '
                                          '"line": "extracted line", "loop_corner_hz": 5e6}')
    (tmp_path / "rj_spectrum.csv").write_text("frequency_hz,line_s2_per_hz\n1e4,1e-33\n1e8,1e-34\n")
    run, frequency, parts = plot.spectra(tmp_path)
    assert run["output"] == "lane0_q" and list(parts) == ["line"]
    assert parts["line"] == pytest.approx([1e-33, 1e-34]) and frequency == pytest.approx([1e4, 1e8])


@pytest.mark.parametrize("table", [None, "frequency,line\n1e4,1\n1e8,1\n", "frequency_hz,line_s2_per_hz\n1e4,x\n1e8,1\n"])
def test_phase_noise_plot_refuses_a_missing_or_garbled_table(plot, tmp_path, table):
    (tmp_path / "rj_run.json").write_text("{}")
    if table is not None:
        (tmp_path / "rj_spectrum.csv").write_text(table)
    with pytest.raises(SystemExit):
        plot.spectra(tmp_path)


def test_phase_noise_of_independent_edges():
    # sigma_a^2 = L0 / (4 pi^2 f0) for independent edges, whose one-sided spectrum is 2 sigma^2 / f0
    sigma, rate = 1e-12, 500e6
    level = rj.phase_noise_dbc(np.array([2 * sigma ** 2 / rate]), rate)[0]
    assert 10 ** (level / 10) / (4 * math.pi ** 2 * rate) == pytest.approx(sigma ** 2)
