import math

import numpy as np
import pytest

from simq import kit, psij, spice


def triangle(rise_slope=3e9, fall_slope=-5e9, offset=0.25e-9, top=1.8, step=7e-12):
    """Ramp up from 0 V at `offset`, down again from `top`; both 0.9 V crossings known."""
    time = np.arange(0, 2e-9, step)
    peak = offset + top / rise_slope
    up = rise_slope * (time - offset)
    down = top + fall_slope * (time - peak)
    return time, np.clip(np.where(time < peak, up, down), 0, top)


def test_ramp_crossings_recover_time_and_slope_of_both_edges():
    time, voltage = triangle()
    when, slope = psij.crossings(time, voltage, 0.9)
    rise_at = 0.25e-9 + 0.9 / 3e9
    fall_at = 0.25e-9 + 1.8 / 3e9 + 0.9 / 5e9
    assert when == pytest.approx([rise_at, fall_at], abs=1e-16)
    assert slope == pytest.approx([3e9, -5e9], rel=1e-9)


def test_polarity_selects_one_edge():
    time, voltage = triangle(rise_slope=2e9, fall_slope=-8e9)
    rising = psij.crossings(time, voltage, 0.9, "rising")
    falling = psij.crossings(time, voltage, 0.9, "falling")
    assert rising[1] == pytest.approx([2e9])
    assert falling[1] == pytest.approx([-8e9])
    assert falling[0][0] > rising[0][0]


def test_positive_noise_makes_a_rising_edge_early_and_a_falling_edge_late():
    assert psij.timing_error(0.01, 1e10) == pytest.approx(-1e-12)
    assert psij.timing_error(0.01, -2e10) == pytest.approx(0.5e-12)


def test_accumulation_keeps_each_stage_sign():
    increments = [[2e-12], [-0.5e-12], [1.5e-12], [-3e-12]]
    assert psij.accumulate(increments)[:, 0] == pytest.approx([2e-12, 1.5e-12, 3e-12, 0.0])


def test_signed_accumulation_of_an_alternating_chain():
    noise = np.array([0.02, 0.02, 0.02])
    slope = np.array([1e10, -1e10, 2e10])
    total = psij.accumulate(psij.timing_error(noise, slope))
    assert total == pytest.approx([-2e-12, 0.0, -1e-12])


@pytest.mark.parametrize("first, second", [([1e-12, -1e-12], [4e-12, -2e-12]),
                                           ([4e-12, -2e-12], [1e-12, -1e-12])])
def test_worst_node_in_either_order(first, second):
    spread, worst = psij.peak_to_peak({"a": first, "b": second})
    assert spread["a"] == pytest.approx(max(first) - min(first))
    assert spread["b"] == pytest.approx(max(second) - min(second))
    assert worst == ("b" if spread["b"] > spread["a"] else "a")


@pytest.mark.parametrize("values", [[3e-12, -1e-12, 0.5e-12], [-1e-12, 0.5e-12, 3e-12]])
def test_spread_is_max_minus_min_in_either_order(values):
    spread, _ = psij.peak_to_peak({"n": values})
    assert spread["n"] == pytest.approx(4e-12)


def test_missing_waveform_fails():
    with pytest.raises(psij.WaveformError, match="missing"):
        psij.crossings(None, [0.0, 1.0], 0.5)
    with pytest.raises(spice.SimulationError, match="missing"):
        psij.read_raw("/nonexistent/psij.raw")


@pytest.mark.parametrize("time, voltage, message", [
    (["0", "1e-9", "x"], [0.0, 1.0, 2.0], "non-numeric"),
    ([0.0, 1e-9, 2e-9], [0.0, 1.0], "time points against"),
    ([0.0, 1e-9, 2e-9], [0.1, 0.2, 0.3], "no both crossing"),
    ([0.0, 2e-9, 1e-9], [0.0, 1.0, 0.0], "does not increase"),
    ([0.0, 1e-9, 2e-9], [0.0, math.nan, 1.0], "nan"),
])
def test_garbled_waveform_fails(time, voltage, message):
    with pytest.raises(psij.WaveformError, match=message):
        psij.crossings(time, voltage, 0.5)


LISTING = """\
     1 : two devices
  2395 : m.x1.xn.msky130_fd_pr__nfet_01v8 y a vss vss x1.xn:nshort_model l=0.15 w=1 nf=1
  2524 : .model x1.xn:nshort_model.32 nmos level=54
  7256 : vsupply vdd 0 1.8
  7261 : cload y 0 2f
  7262 : ibias vdd y 1u
"""


def test_listing_gives_flattened_devices_and_nodes():
    netlist = psij.parse_listing(LISTING)
    assert netlist.nodes == ["y", "a", "vss", "vdd"]
    assert netlist.mosfets == [("m.x1.xn.msky130_fd_pr__nfet_01v8", [0, 1, 2, 2])]
    assert netlist.sources == [("vsupply", [3, -1])]
    assert netlist.capacitors == [("cload", [0, -1])]


@pytest.mark.parametrize("extra, message", [
    ("  7263 : e1 y 0 a 0 2", "element kind 'e'"),
    ("  7263 : r.x2.r1 y a rmodel w=1 l=2 m=2", "multiplier"),
])
def test_listing_with_unsupported_elements_fails(extra, message):
    with pytest.raises(spice.SimulationError, match=message):
        psij.parse_listing(LISTING + extra + "\n")


def test_listing_without_transistors_fails():
    with pytest.raises(spice.SimulationError, match="no transistor"):
        psij.parse_listing("     1 : title\n  7256 : vsupply vdd 0 1.8\n")


def test_garbled_raw_file_fails(tmp_path):
    path = tmp_path / "text.raw"
    path.write_text("Title: x\nNo. Variables: 2\nValues:\n0 0\n")
    with pytest.raises(spice.SimulationError, match="not a binary raw file"):
        psij.read_raw(path)


def test_unequal_edge_counts_fail():
    with pytest.raises(psij.WaveformError, match="noisy edges against"):
        psij.edge_errors([1e-9, 2e-9], [1e-9], "n1")


def test_stepped_start_phase_recovers_the_true_spread():
    # 800 MHz edges, 625 ps apart, see a 533 MHz ripple at three phases only
    ripple, spacing, peak = 533e6, 625e-12, 5e-12
    edges = np.arange(24) * spacing

    def run(start_deg):
        return peak * np.sin(2 * math.pi * ripple * edges + math.radians(start_deg))

    single = [psij.peak_to_peak({"q": run(start)})[0]["q"] / (2 * peak) for start in range(0, 360, 5)]
    assert 0.74 < min(single) < 0.78
    assert 0.85 < max(single) < 0.88

    for offset in (0.0, 7.0, 13.0):
        runs = np.concatenate([run(offset + start) for start in psij.start_phases(20.0, 6)])
        stepped = psij.peak_to_peak({"q": runs})[0]["q"]
        assert stepped == pytest.approx(2 * peak, rel=0.02)


def test_combine_follows_the_ripple_phase():
    # unit responses: supply sin, supply cos, ground sin, ground cos
    basis = np.array([[1e-12, 0.0, 0.0, 2e-12]])
    out = psij.combine(basis, 0.04, 0.02, 90.0, [0.0, 90.0])
    assert out[0] == pytest.approx([0.04e-12 + 0.02 * 2e-12, 0.0], abs=1e-18)


def chain(stages, supply_line="vsupply vdd 0 {vdd}"):
    lines = [kit.header("tt"), ".subckt inv a y vdd vss",
             "xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58",
             "xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
             ".ends", supply_line, "vground vss 0 0",
             "vin src 0 pulse(0 {vdd} 0.5n 200p 200p 1.8n 4n)", "rin src n0 100", "cin n0 0 20f"]
    lines += [f"x{k + 1} n{k} n{k + 1} vdd vss inv" for k in range(stages)]
    lines.append(f"xload n{stages} nload vdd vss inv")
    return "\n".join(lines)


@pytest.mark.spice
def test_two_stage_chain_matches_a_rippled_transient(tmp_path):
    period, ripple, start = 4e-9, 533e6, 30.0
    estimate = psij.estimate_deck(chain(2), ["n1", "n2"], period, ripple, 0.08, 0.0, 0.0,
                                  tmp_path / "estimate")
    assert set(estimate.jitter_pp) == {"n1", "n2"}
    assert estimate.worst_pp == max(estimate.jitter_pp.values())

    runs = {}
    for name, line in (("clean", "vsupply vdd 0 {vdd}"),
                       ("noisy", f"vsupply vdd 0 dc {{vdd}} sin({{vdd}} 0.04 {ripple} 0 0 {start})")):
        deck = (f"two stages\n{chain(2, line)}\n.options method=trap\n.control\n"
                f"set filetype=binary\ntran 1p 20n 0 1p\nwrite run.raw\n.endc\n.end\n")
        spice.run(deck, tmp_path / name)
        runs[name] = psij.read_raw(tmp_path / name / "run.raw")

    for node in ("n1", "n2"):
        clean, _ = psij.crossings(runs["clean"]["time"], runs["clean"][f"v({node})"], 0.9)
        noisy, _ = psij.crossings(runs["noisy"]["time"], runs["noisy"][f"v({node})"], 0.9)
        error = psij.edge_errors(noisy, clean, node)
        checked = 0
        for when, measured in zip(clean, error):
            if when < 2 * period:
                continue
            shifts = np.round((when - estimate.edge_times[node]) / period)
            edge = int(np.argmin(np.abs(when - estimate.edge_times[node] - shifts * period)))
            phase = start + 360.0 * ripple * shifts[edge] * period
            predicted = estimate.error_at(node, phase)[edge]
            assert abs(predicted - measured) < max(0.2 * abs(measured), 0.5e-12)
            checked += 1
        assert checked >= 6


@pytest.mark.parametrize("settle, step", [(0, 1e-12), (2, 0.0)])
def test_estimate_without_settling_or_step_fails(tmp_path, settle, step):
    with pytest.raises(ValueError, match="settling period"):
        psij.estimate_deck(chain(2), ["n1", "n2"], 4e-9, 533e6, 0.08, 0.0, 0.0, tmp_path,
                           settle_periods=settle, max_step=step)


@pytest.mark.spice
def test_estimate_without_the_chapter_form_keeps_the_tracked_errors(tmp_path):
    full = psij.estimate_deck(chain(2), ["n1", "n2"], 4e-9, 533e6, 0.08, 0.0, 0.0, tmp_path / "full")
    short = psij.estimate_deck(chain(2), ["n1", "n2"], 4e-9, 533e6, 0.08, 0.0, 0.0, tmp_path / "short",
                               chapter=False)
    assert short.chapter == {} and set(full.chapter) == {"n1", "n2"}
    for node in ("n1", "n2"):
        assert short.basis[node] == pytest.approx(full.basis[node], rel=1e-9, abs=1e-18)


@pytest.fixture(scope="module")
def bench():
    import importlib.util
    from pathlib import Path

    path = Path(__file__).resolve().parents[1] / "benches" / "psij.py"
    spec = importlib.util.spec_from_file_location("psij_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def small_core(extra=""):
    lanes = "\n".join(f"x{net} {net.split('_')[1]} {net} vdd vss simq_lane_buffer" for net in
                      [f"lane{lane}_{clock}" for lane in range(4) for clock in ("i", "ib", "q", "qb")])
    return f""".subckt simq_core ck_in lane0_i clk8
+ band0 band1 band2 pd dec vdd vss
* bias and input
xbias pd vbn vbnc vbp vbpc vdd vss simq_bias
xinbuf ck_in vdcc i ib pre preb vdd vss simq_inbuf
xdcc dcc_en lane0_i lane0_ib vbn vbp vdcc vdd vss simq_dcc
xline pre preb q qb d180 d180b vctrl band0 band1
+ band2 vdd vss simq_delay_line
xdet i ib q qb up upb dn dnb vdd vss simq_detector
xpump up upb dn dnb vbn vbnc vbp vbpc band0 band1 band2 trim0 trim1 trim2 trim3 preset vctrl vdd vss simq_charge_pump
xsense lane0_i lane0_ib lane0_q lane0_qb vctrl swap sel0 sel1 sel2 clk8 vbn dec vdd vss simq_sense
xdiv i clk8 vdd vss simq_div8
{lanes}
xdn_q vss q vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ; divider clock gates
cw_i i vss 40f ; wire estimate
cw_bias_n vbn vss 20f ; wire estimate
{extra}
.ends simq_core
"""


def test_core_keeps_the_signal_path_and_drops_the_replaced_blocks(bench):
    kept = bench.core_lines(small_core())
    names = [line.split()[0].lower() for line in kept]
    assert names[:3] == ["xinbuf", "xline", "xdet"]
    assert "xdiv" in names and "xlane3_qb" in names and "xdn_q" in names and "cw_i" in names
    assert not {"xbias", "xdcc", "xpump", "xsense", "cw_bias_n"} & set(names)
    assert len(names) == 4 + 16 + 2
    line = next(line for line in kept if line.startswith("xline"))
    assert line.split()[-1] == "simq_delay_line" and "band2" in line.split()


@pytest.mark.parametrize("text, message", [
    (small_core("xextra q vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15"), "vbp"),
    (small_core().replace("xdet i", "xdetector i"), "no xdet"),
    (small_core().replace("xlane2_ib ", "xlane2_x "), "no xlane2_ib"),
    ("* no core here\n", "not found"),
])
def test_core_that_the_bench_can_not_hold_fails(bench, text, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.core_lines(text)


def square(edges, rise=40e-12, step=2e-12, stop=12e-9, top=1.8):
    """Ramps of width `rise` centred on the given (time, rising) edges."""
    time = np.arange(0.0, stop, step)
    level = np.zeros_like(time)
    for when, up in edges:
        ramp = np.clip((time - when) / rise + 0.5, 0.0, 1.0)
        level = np.where(time >= when - rise / 2, ramp * top if up else (1 - ramp) * top, level)
    return time, level


def clock(period, first, count, rise_shift=(), fall_shift=(), duty=0.5):
    edges = []
    for k in range(count):
        edges.append((first + k * period + (rise_shift[k] if k < len(rise_shift) else 0.0), True))
        edges.append((first + (k + duty) * period + (fall_shift[k] if k < len(fall_shift) else 0.0), False))
    return edges


def test_quarter_delay_is_the_mean_of_rise_and_fall_after_settling(bench):
    period = 1.25e-9
    time, vi = square(clock(period, 0.2e-9, 8))
    # q's rise 300 ps and fall 340 ps after i's, and an early start-up rise that is left out
    edges = [(0.1e-9, True), (0.3e-9, False)] + [
        (0.2e-9 + k * period + shift, up) for k in range(1, 8)
        for shift, up in ((300e-12, True), (period / 2 + 340e-12, False))]
    _, vq = square(edges)
    data = {"time": time, "v(i)": vi, "v(q)": vq}
    assert bench.quarter_delay(data, 0.9, 2 * period) == pytest.approx(320e-12, abs=0.5e-12)


def test_quarter_delay_without_q_edges_fails(bench):
    time, vi = square(clock(1.25e-9, 0.2e-9, 8))
    with pytest.raises(psij.WaveformError):
        bench.quarter_delay({"time": time, "v(i)": vi, "v(q)": np.zeros_like(vi)}, 0.9, 2.5e-9)


def test_secant_meets_a_linear_delay(bench):
    points = [(0.8, 330e-12), (0.9, 290e-12), (1.2, 200e-12)]
    assert bench.secant(points, 312.5e-12) == pytest.approx(0.84375)
    with pytest.raises(bench.BenchError, match="does not move"):
        bench.secant([(0.8, 3e-10), (0.9, 3e-10)], 2e-10)


def test_rising_errors_follow_rising_edges_alone(bench):
    period = 1e-9
    rises = [0, 0, 0, 1.5e-12, -2.0e-12, 0.5e-12, 3.0e-12]
    falls = [0, 0, 0, 9e-12, -9e-12, 9e-12, -9e-12]
    time, clean = square(clock(period, 0.25e-9, 7))
    _, noisy = square(clock(period, 0.25e-9, 7, rises, falls))
    clean_run = {"time": time, "v(out)": clean}
    noisy_run = {"time": time, "v(out)": noisy}
    errors = bench.rising_errors(clean_run, noisy_run, "out", 0.9, 3 * period)
    assert errors == pytest.approx(rises[3:], abs=0.05e-12)
    # the earlier, unsettled edges are cut by time
    assert bench.rising_errors(clean_run, noisy_run, "out", 0.9, 5 * period) == pytest.approx(
        rises[5:], abs=0.05e-12)


def test_rising_errors_take_the_clock_shift_out(bench):
    period, shift = 1e-9, 0.3e-9
    rises = [0, 0, 0, 2.0e-12, -1.0e-12, 4.0e-12]
    time, clean = square(clock(period, 0.25e-9, 6))
    _, noisy = square(clock(period, 0.25e-9 + shift, 6, rises))
    errors = bench.rising_errors({"time": time, "v(out)": clean}, {"time": time, "v(out)": noisy},
                                 "out", 0.9, 3 * period, least=3, shift=shift)
    assert errors == pytest.approx(rises[3:], abs=0.05e-12)
    with pytest.raises(psij.WaveformError, match="fewer than 4"):
        bench.rising_errors({"time": time, "v(out)": clean}, {"time": time, "v(out)": noisy},
                            "out", 0.9, 3 * period, least=4, shift=shift)


def test_rising_errors_with_missing_edges_fail(bench):
    period = 1e-9
    time, clean = square(clock(period, 0.25e-9, 7))
    _, noisy = square(clock(period, 0.25e-9, 4))
    with pytest.raises(psij.WaveformError, match="rising edges against"):
        bench.rising_errors({"time": time, "v(out)": clean}, {"time": time, "v(out)": noisy},
                            "out", 0.9, 2 * period)
    with pytest.raises(psij.WaveformError, match="missing"):
        bench.rising_errors({"time": time, "v(out)": clean}, {"time": time, "v(out)": None},
                            "out", 0.9, 2 * period)


def rippled_chain(bench, period, offset, shift, clock_source="vclock"):
    """Two inverters from a clock with the bench's ripple, ground phase and clock shift."""
    supply = f"vsupply vdd 0 dc {{vdd}} sin({{vdd}} 0.02 {bench.RIPPLE_HZ} 0 0 0)"
    return (chain(2, supply)
            .replace("vground vss 0 0", f"vground vss 0 dc 0 sin({bench.ground_ripple(0.02, offset)})")
            .replace("vin src 0 pulse(0 {vdd} 0.5n 200p 200p 1.8n 4n)",
                     f"{clock_source} src 0 pulse({bench.clock_pulse(period, 0.5, shift, '{vdd}')})") + "\n")


def rising(data, net="n2"):
    return psij.crossings(data["time"], data[f"v({net})"], 0.9, "rising", name=net)[0]


def test_clock_pulse_and_ground_ripple_carry_shift_and_phase(bench):
    assert bench.clock_pulse(2e-9, 0.45, 1e-10, 1.8) == (
        f"0 1.8 6.000000e-10 {bench.EDGE:.3e} {bench.EDGE:.3e} {0.9e-9 - bench.EDGE:.6e} 2.000000e-09")
    assert bench.ground_ripple(0.02, 180.0) == f"0 0.02 {bench.RIPPLE_HZ} 0 0 180.0"


@pytest.mark.spice
def test_rippled_runs_in_one_deck_match_separate_transients(bench, tmp_path):
    period, late = 2e-9, 150e-12
    runs = {"in_phase": (0.0, 0.0), "anti_phase_late": (180.0, late)}
    together = bench.rippled(rippled_chain(bench, period, 0.0, 0.0), period, 5, tmp_path / "together",
                             runs, ["n2"], 0.02, 0.5, 1.8)
    for name, (offset, shift) in runs.items():
        alone, _ = bench.transient(rippled_chain(bench, period, offset, shift), period, 5, tmp_path / name,
                                   name, ["n2"])
        assert rising(together[name]) == pytest.approx(rising(alone), abs=1e-14)

    # the second run got its own clock and ground, not the first run's again
    moved = rising(together["anti_phase_late"]) - rising(together["in_phase"])
    assert np.all(np.abs(moved - late) < 10e-12)
    assert np.ptp(moved) > 0.2e-12


@pytest.mark.spice
def test_estimate_from_a_noiseless_run_listing_matches_its_own(bench, tmp_path):
    _, log = bench.transient(chain(2) + "\n", 4e-9, 3, tmp_path / "noiseless", "noiseless", ["n2"])
    args = (chain(2), ["n1", "n2"], 4e-9, 533e6, 0.08, 0.0, 0.0)
    own = psij.estimate_deck(*args, tmp_path / "own", chapter=False)
    given = psij.estimate_deck(*args, tmp_path / "given", chapter=False, listing=log)
    assert not (tmp_path / "given" / "listing.log").exists()
    for node in ("n1", "n2"):
        assert given.basis[node] == pytest.approx(own.basis[node], rel=1e-9, abs=1e-18)
    with pytest.raises(spice.SimulationError, match="no transistor"):
        psij.estimate_deck(*args, tmp_path / "garbled", chapter=False, listing="listing e\n1 : garbled\n")


def test_rippled_without_runs_fails(bench, tmp_path):
    with pytest.raises(bench.BenchError, match="no rippled runs"):
        bench.rippled("", 2e-9, 5, tmp_path, {}, ["n2"], 0.02, 0.5, 1.8)


@pytest.mark.spice
def test_rippled_without_the_clock_source_fails(bench, tmp_path):
    text = rippled_chain(bench, 2e-9, 0.0, 0.0, clock_source="vother")
    with pytest.raises(spice.SimulationError, match="no such device"):
        bench.rippled(text, 2e-9, 5, tmp_path, {"in_phase": (0.0, 0.0)}, ["n2"], 0.02, 0.5, 1.8)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_takes_the_largest_spread_in_either_order(bench, order):
    spreads = {"in_phase": {"lane0_i": 20e-12, "lane3_qb": 31e-12},
               "anti_phase": {"lane0_i": 45e-12, "lane3_qb": 30e-12}}
    flipped = {case: dict(list(values.items())[::order]) for case, values in list(spreads.items())[::order]}
    assert bench.worst(flipped) == ("anti_phase", "lane0_i")
    spreads["in_phase"]["lane3_qb"] = 46e-12
    assert bench.worst(spreads) == ("in_phase", "lane3_qb")
    with pytest.raises(bench.BenchError):
        bench.worst({})


def test_signed_shares_add_up_to_the_spread_and_keep_their_sign(bench):
    phase = np.radians(np.arange(0.0, 360.0, 5.0))
    increments = {"a": 10e-12 * np.sin(phase), "b": -4e-12 * np.sin(phase), "c": 3e-12 * np.cos(phase)}
    shares = bench.signed_shares(increments)
    total = sum(increments.values())
    assert sum(shares.values()) == pytest.approx(np.ptp(total), rel=1e-9)
    assert shares["a"] > 0 > shares["b"]
    assert shares["a"] == pytest.approx(-2.5 * shares["b"], rel=1e-9)
    with pytest.raises(bench.BenchError):
        bench.signed_shares({"a": [1.0, 2.0], "b": [1.0]})


def test_stages_split_a_path_at_its_clocks(bench):
    path = bench.path_of("lane2_q")
    stage = bench.stages(path)
    assert path[0] == "ck_in" and path[-1] == "lane2_q"
    assert stage["pre"] == "inbuf" and stage["xinbuf.adj"] == "inbuf"
    assert stage["xline.xstage1.na"] == "line" and stage["q"] == "line"
    assert stage["xlane2_q.stage1"] == "lane" and stage["lane2_q"] == "lane"
    assert set(bench.stages(bench.path_of("lane1_i")).values()) == {"inbuf", "lane"}
    assert bench.path_of("lane2_qb", inner=False) == ["ck_in", "preb", "qb", "lane2_qb"]
    assert bench.path_of("lane2_i", inner=False) == ["ck_in", "preb", "i", "lane2_i"]
    assert bench.stages(bench.path_of("lane2_qb", inner=False))["qb"] == "line"
    with pytest.raises(bench.BenchError):
        bench.stages(["ck_in", "q"])


def test_extracted_line_nodes_take_the_flattened_names(bench):
    schematic = bench.path_of("lane3_q")
    extracted = bench.path_of("lane3_q", extracted=True)
    assert "xline.xstage1.na" in schematic and "xline.xstage1_na" in extracted
    assert "xline.xstage1_xdrivertrue_mid" in extracted
    assert "xline.xstage1.xdrivertrue.mid" not in extracted
    # the input buffer and lanes keep their hierarchy
    assert [n for n in extracted if not n.startswith("xline")] == [n for n in schematic if not n.startswith("xline")]
    assert bench.path_of("lane3_qb", inner=False, extracted=True) == ["ck_in", "preb", "qb", "lane3_qb"]


def locking_run(period, lock, gain=-400e-12, band_step=60e-12):
    """Noiseless runs whose i-to-q delay falls linearly with vctrl and rises with the band."""
    calls = []

    def run(band, vctrl, name):
        calls.append((band, vctrl))
        delay = period / 4 + gain * (vctrl - lock) + band_step * (band - 3)
        time, vi = square(clock(period, 0.2e-9, 8))
        _, vq = square(clock(period, 0.2e-9 + delay, 8))
        return {"time": time, "v(i)": vi, "v(q)": vq}

    return run, calls


def test_lock_search_meets_a_quarter_period_from_the_preset(bench):
    period = 1.25e-9
    run, calls = locking_run(period, lock=0.93)
    band, vctrl, delay, data = bench.lock_point(run, period, 1.8, 3, 0.85)
    assert band == 3
    assert abs(delay - period / 4) <= bench.LOCK_TOLERANCE * period
    assert vctrl == pytest.approx(0.93, abs=0.01)
    assert data["v(q)"].size and len(calls) <= 4


def test_lock_search_moves_one_band_when_the_preset_band_can_not_lock(bench):
    period = 1.25e-9
    # a band's load is 60 ps of delay, 0.15 V of vctrl: band 4 locks at 1.08 V and band 5 past the window
    run, calls = locking_run(period, lock=0.93)
    band, vctrl, _, _ = bench.lock_point(run, period, 1.8, 5, 1.15)
    assert band == 4 and vctrl == pytest.approx(1.08, abs=0.01)
    assert {call[0] for call in calls} == {4, 5}


def test_lock_search_without_a_lock_fails(bench):
    period = 1.25e-9
    run, calls = locking_run(period, lock=3.0)
    with pytest.raises(bench.BenchError, match=r"no lock .*band 3 gives 1032\.5 ps at 1\.20 V; band 2 gives 972\.5 ps"):
        bench.lock_point(run, period, 1.8, 3, 0.85)
    assert (3, 1.2) in calls and calls[-1][0] < 3
