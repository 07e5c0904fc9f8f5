"""Decks of the whole transistor core for the loop and power benches, from benches/loop.sp."""

import json
import os
import re
from pathlib import Path

from simq import kit

ROOT = Path(__file__).resolve().parents[2]
LEAVES = ("simq_bias", "simq_inbuf", "simq_dcc", "simq_delay_line", "simq_detector",
          "simq_charge_pump", "simq_sense", "simq_lane_buffer", "simq_div8")
LANES = [f"lane{lane}_{name}" for lane in range(4) for name in ("i", "ib", "q", "qb")]
PRESETS = ROOT / "benches" / "loop_presets.json"
SETTLED = ROOT / "benches" / "loop_settled.json"
BENCH = ROOT / "benches" / "loop.sp"
LINE_SCHEMATIC = ROOT / "spice" / "simq_delay_line.spice"
LINE_EXTRACTED = ROOT / "build" / "extracted" / "simq_delay_line.spice"

# slow nodes besides vctrl that the loop deck starts from a preset, by deck parameter
SLOW_NODES = {
    "dump_start": "xcore.xpump.dump",
    "dummy_start": "xcore.xdcc.dummy",
    "latch_first_start": "xcore.xsense.flq1",
    "latch_start": "xcore.xsense.flq",
    "latchb_first_start": "xcore.xsense.flqb1",
    "latchb_start": "xcore.xsense.flqb",
    "xor_first_start": "xcore.xsense.fxr1",
    "xor_start": "xcore.xsense.fxr",
    "xnor_first_start": "xcore.xsense.fxnr1",
    "xnor_start": "xcore.xsense.fxnr",
}

# time steps a cycle in the core decks: at ff the Newton iterations grow with a longer step, so
# T/100 there costs less than T/50 and reads closer to a finer step; at tt T/100 costs more
# (doc/failures.rst, time step of the core decks at ff)
STEPS_PER_CYCLE = {"ff": 100}
DEFAULT_STEPS_PER_CYCLE = 50


def steps_per_cycle(corner):
    """Largest time step of the core decks at this corner, as steps a clock cycle."""
    return STEPS_PER_CYCLE.get(corner, DEFAULT_STEPS_PER_CYCLE)


# the deck's own models, supply and leaf cells, which the corner's lines replace
_OWN_MODELS = re.compile(r"^(\.lib .*|\.temp .*|\.param vdd=.*|\.include \.\./spice/(?!simq_core\.)\S+)$",
                         re.M)


def environment(default_fin=800e6):
    """Corner, supply, temperature, input rate and run folder, from signoff or by hand."""
    corner, vdd, temp = kit.corner_from_env()
    fin = float(os.environ.get("SIGNOFF_FIN", default_fin))
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "core" / f"{corner}_{fin/1e6:.0f}"))
    return corner, vdd, temp, fin, folder


def _signoff_files():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (header or netlist):
        return None
    if not (header and netlist):
        raise FileNotFoundError("SIGNOFF_HEADER and SIGNOFF_NETLIST must both be set")
    for path in (header, netlist):
        if not Path(path).is_file():
            raise FileNotFoundError(f"{path} is missing")
    return header, netlist


def bench_line():
    """The line a core bench gives model_lines: signoff's netlist (None), or by hand the extraction."""
    if _signoff_files():
        return None
    if not LINE_EXTRACTED.is_file():
        raise FileNotFoundError(f"{LINE_EXTRACTED} is missing; make extract writes the line's extraction")
    return LINE_EXTRACTED


def hand_inputs(corner, seed, folder, mismatch=True):
    """By hand, signoff's inputs for a sampled core bench, so that its fit and its deck take them alike.

    The sample's models go into folder/header.spice and the leaf cells' text, with the line's
    extraction, on which the presets were made, into folder/cells.spice; SIGNOFF_HEADER and
    SIGNOFF_NETLIST then name them, as signoff's do when it runs the bench.
    """
    if not LINE_EXTRACTED.is_file():
        raise FileNotFoundError(f"{LINE_EXTRACTED} is missing; make extract writes the line's extraction")
    folder = Path(folder)
    header = folder / "header.spice"
    header.write_text(kit.header(corner, seed=seed, mismatch=mismatch))
    cells = folder / "cells.spice"
    cells.write_text("".join((LINE_EXTRACTED if leaf == "simq_delay_line" else ROOT / "spice" / f"{leaf}.spice")
                             .read_text() + "\n" for leaf in LEAVES))
    os.environ["SIGNOFF_HEADER"] = str(header)
    os.environ["SIGNOFF_NETLIST"] = str(cells)


def line_netlist(line=None):
    """The netlist that holds the line: signoff's when it runs the bench, else line or the schematic."""
    files = _signoff_files()
    if files:
        if line is not None:
            raise ValueError(f"signoff's netlist holds the line, so {line} can't stand in for it")
        return Path(files[1])
    path = Path(line) if line is not None else LINE_SCHEMATIC
    if not path.is_file():
        hint = "; make extract writes the line's extraction" if path == LINE_EXTRACTED else ""
        raise FileNotFoundError(f"{path} is missing{hint}")
    return path


def model_lines(corner, line=None, vdd=None, temp=None, passives=None):
    """Models and leaf cells: signoff's files when it runs the bench, else the kit and spice/.

    By hand, line replaces the schematic of the delay line (the extraction, for instance), and
    vdd, temp and passives replace the corner's own.
    """
    files = _signoff_files()
    if files:
        line_netlist(line)
        return f".include {files[0]}\n.include {files[1]}\n"
    lines = kit.header(corner, temp=temp, vdd=vdd, passives=passives)
    for leaf in LEAVES:
        path = line_netlist(line) if leaf == "simq_delay_line" else ROOT / "spice" / f"{leaf}.spice"
        lines += f".include {path}\n"
    return lines


def with_models(bench, corner, line=None, **conditions):
    """A core bench's title and body, its own models and leaf cells replaced by model_lines'."""
    text = Path(bench).read_text()
    first, body = text.split("\n", 1)
    found = _OWN_MODELS.findall(body)
    if len(found) != 3 + len(LEAVES):
        raise RuntimeError(f"{bench}: expected the .lib, .temp, vdd and {len(LEAVES)} leaf lines, "
                           f"found {len(found)}")
    body = _OWN_MODELS.sub("", body, count=len(found))
    core = ".include ../spice/simq_core.spice"
    if body.count(core) != 1:
        raise RuntimeError(f"{bench}: expected one {core} line")
    body = body.replace(core, model_lines(corner, line, **conditions)
                        + f".include {ROOT / 'spice' / 'simq_core.spice'}")
    return first, body


def preset(corner, fin):
    """Band, vctrl and vdcc presets for this corner and input rate, from the committed presets."""
    if not PRESETS.is_file():
        raise FileNotFoundError(f"{PRESETS} is missing; run make presets")
    table = json.loads(PRESETS.read_text())
    key = f"{corner}_{fin/1e6:.0f}"
    if key not in table["presets"]:
        raise KeyError(f"{PRESETS} has no preset {key}")
    return table["presets"][key]


def preset_view(corner):
    """The line view that the committed presets of this corner were made on."""
    if not PRESETS.is_file():
        raise FileNotFoundError(f"{PRESETS} is missing; run make presets")
    sources = json.loads(PRESETS.read_text()).get("source", {})
    if corner not in sources:
        raise KeyError(f"{PRESETS} names no line view for {corner}")
    return sources[corner]


def set_parameters(body, lines, bench):
    """body with each '.param NAME=...' line replaced by lines[NAME]; each must stand exactly once."""
    for name, line in lines.items():
        body, count = re.subn(rf"^\.param {name}=.*$", line, body, flags=re.M)
        if count != 1:
            raise RuntimeError(f"{bench}: parameter line of {name} not found")
    return body


def loop_deck(corner, fin, band, vctrl_start, vdcc_start, title=None, trim=0, duty=0.45,
              block_cycles=10, flat_blocks=3, flat_mv=1.0, hold_cycles=20, cap_cycles=200,
              starts=None, line=None):
    """benches/loop.sp at this corner with its parameters set.

    starts gives slow nodes' start values by their SLOW_NODES parameter. Without it the dump and
    dummy nodes start with vctrl and vdcc, and the sensor filters at the operating point. line
    is the delay line's netlist by hand (see model_lines).
    """
    starts = dict(starts or {})
    unknown = sorted(set(starts) - set(SLOW_NODES))
    if unknown:
        raise ValueError(f"no slow node is started by {', '.join(unknown)}")
    if not -8 <= trim <= 7:
        raise ValueError(f"trim code {trim} is outside -8 to 7")
    if band not in range(8):
        raise ValueError(f"band {band} is outside 0 to 7")
    first, body = with_models(BENCH, corner, line)
    dump = starts.pop("dump_start", vctrl_start)
    dummy = starts.pop("dummy_start", vdcc_start)
    lines = {
        "fin": f".param fin={fin:g} band={band} trim={trim} vctrl_start={vctrl_start:.4f} "
               f"vdcc_start={vdcc_start:.4f} duty_in={duty:g}",
        "dump_start": f".param dump_start={dump:.4f} dummy_start={dummy:.4f}",
        "block_cycles": f".param block_cycles={block_cycles} flat_blocks={flat_blocks} "
                        f"flat_mv={flat_mv:g} hold_cycles={hold_cycles} cap_cycles={cap_cycles}",
        "steps": f".param steps={steps_per_cycle(corner)}",
    }
    body = set_parameters(body, lines, BENCH)
    if starts:
        held = " ".join(f"v({SLOW_NODES[name]})={value:.4f}" for name, value in sorted(starts.items()))
        body, count = re.subn(r"^(\.ic v\(xcore\.vdcc\).*)$", rf"\g<1>\n.ic {held}", body, flags=re.M)
        if count != 1:
            raise RuntimeError(f"{BENCH}: the .ic line of vdcc not found")
    return f"{title or first}\n{body.lstrip()}"


def core_deck(corner, vdd, fin, band, vctrl_start, cycles, title, trim=0, duty=0.45, hold=20):
    """The loop deck run for a fixed number of cycles, supply current measured over the last hold."""
    if cycles <= hold:
        raise ValueError(f"{cycles} cycles leave nothing before the last {hold}")
    return loop_deck(corner, fin, band, vctrl_start, vdd / 2, title, trim, duty,
                     block_cycles=cycles - hold, flat_blocks=0, hold_cycles=hold,
                     cap_cycles=cycles)
