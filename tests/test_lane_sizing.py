import pytest

from simq import lane_measure as lm
from simq import lane_sizing as ls


def clock(rise_at, fall_at, cycles=4, period=1e-9, edge=20e-12, vdd=1.8, step=1e-12):
    """Trapezoid clock on a 1 ps grid, crossing mid-level at rise_at and fall_at in every period."""
    def level(t):
        phase = t % period
        def ramp(at):
            return min(max((phase - at) / edge + 0.5, 0.0), 1.0)
        high = ramp(rise_at) - ramp(fall_at)
        return vdd * (high if rise_at < fall_at else 1.0 + high)
    times = [k * step for k in range(round(cycles * period / step) + 1)]
    return times, [level(t) for t in times]


def test_junctions_of_one_and_more_fingers():
    single = ls.device("xn1", "nfet", "y", "a", "vss", 1.5, "reason")
    assert "nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; reason" in single
    double = ls.device("xp2", "pfet", "y", "a", "vdd", 8.0, "reason")
    assert "nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16" in double
    five = ls.device("xp2", "pfet", "y", "a", "vdd", 22.7, "reason")
    assert "nf=5 ad=3.95 as=3.95 pd=28.98 ps=28.98" in five


def test_chain_file_is_the_chosen_candidate():
    chosen = [c for c in ls.CANDIDATES if c.name == "matched"][0]
    committed = [line.split(";")[0].split() for line in (ls.ROOT / "spice" / "simq_lane_buffer.spice").read_text().splitlines()
                 if line.startswith("x")]
    generated = [line.split(";")[0].split() for line in ls.subcircuit(chosen).splitlines() if line.startswith("x")]
    assert sorted(committed) == sorted(generated)


@pytest.mark.parametrize("inverting", [False, True])
def test_chain_delays_known_and_unequal(inverting):
    times, chain_in = clock(0.2e-9, 0.7e-9)
    # rising output 90 ps after its cause, falling output 60 ps after its cause
    if inverting:
        _, chain_out = clock(0.7e-9 + 90e-12, 0.2e-9 + 60e-12)
    else:
        _, chain_out = clock(0.2e-9 + 90e-12, 0.7e-9 + 60e-12)
    rise, fall = ls.chain_delays(times, chain_in, chain_out, 1.8, 1e-9, inverting, "chain")
    assert rise == pytest.approx(90e-12, abs=1e-15)
    assert fall == pytest.approx(60e-12, abs=1e-15)


def test_chain_delays_without_output_edges_fail():
    times, chain_in = clock(0.2e-9, 0.7e-9)
    with pytest.raises(lm.MeasureError):
        ls.chain_delays(times, chain_in, [0.0] * len(times), 1.8, 1e-9, False, "flat")
    with pytest.raises(lm.MeasureError):
        ls.chain_delays(times, chain_in, chain_in[:-1], 1.8, 1e-9, False, "short")


def passing_row(**changes):
    row = dict(ss_rise_sigma_ps=0.35, ss_fall_sigma_ps=0.36, ss_jitter_estimate_ps=5.6, ss_jitter_transient_ps=5.2,
               ss_rise_fall_ps=1.4, tt_rise_fall_ps=3.0, ff_rise_fall_ps=3.8, ss_edge_ps=64, chip_chain_power_mw=4.5)
    row.update(changes)
    return row


@pytest.mark.parametrize("changes, missed", [
    (dict(), ""),
    (dict(ss_rise_sigma_ps=0.7), "sigma"),
    (dict(ss_fall_sigma_ps=0.7), "sigma"),
    (dict(ff_rise_fall_ps=-5.5), "rise_fall"),
    (dict(ss_rise_fall_ps=5.5), "rise_fall"),
    (dict(ss_jitter_estimate_ps=9.5), "jitter"),
    (dict(ss_jitter_transient_ps=10.5), "jitter_transient"),
    (dict(ss_edge_ps=81), "edge"),
    (dict(chip_chain_power_mw=5.2), "power"),
])
def test_misses_name_each_target(changes, missed):
    assert ls.misses(passing_row(**changes)) == missed


@pytest.mark.parametrize("order", [1, -1])
def test_choice_is_the_lowest_power_that_passes(order):
    rows = [dict(candidate="a", stages=2, tt_chain_power_mw=0.10, misses="sigma"),
            dict(candidate="b", stages=2, tt_chain_power_mw=0.14, misses=""),
            dict(candidate="c", stages=3, tt_chain_power_mw=0.12, misses="")]
    assert ls.choose(rows[::order])["candidate"] == "c"
    assert ls.choose([rows[0]]) is None


def test_spine_stand_ins_are_detector_next_stage_and_divider():
    lines = ls.stand_in_loads("q").splitlines()
    assert sum(" q 0 0 sky130_fd_pr__nfet_01v8 " in line for line in lines) == 3
    assert sum(" q vdd vdd sky130_fd_pr__pfet_01v8 " in line for line in lines) == 3


def test_every_output_carries_the_core_load():
    outputs = [f"out_{k}" for k in range(4)]
    lines = ls.output_loads("g", outputs, "rail", "gnd").splitlines()
    front = [line for line in lines if line.endswith("simq_sense_front")]
    assert len(front) == 1 and front[0].split()[1:5] == outputs
    assert front[0].split()[5:7] == ["gnd", "gnd"]
    for node in outputs:
        assert f"cload_{node} {node} 0 120f" in lines
        assert sum(line.split()[2:3] == [node] and "nfet" in line for line in lines) == 1
        assert sum(line.split()[2:3] == [node] and "pfet" in line for line in lines) == 1


def test_sensor_slots_need_four_outputs():
    with pytest.raises(ValueError):
        ls.output_loads("g", ["a", "b", "c"])


def test_driver_copy_is_the_input_buffer_driver():
    source = (ls.ROOT / "spice" / "simq_inbuf.spice").read_text()
    body = source[source.index(".subckt simq_inbuf_driver"):]
    landed = [line.split(";")[0].split()[5:] for line in body.splitlines()[:6] if line.startswith("Xp")]
    copy = [line.split(";")[0].split()[5:] for line in ls.driver("i", "src").splitlines()
            if line.split()[0][:4] in ("xdn1", "xdp1", "xdn2", "xdp2")]
    assert copy == landed and len(copy) == 4
