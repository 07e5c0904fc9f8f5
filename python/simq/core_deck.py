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
BENCH = ROOT / "benches" / "loop.sp"

# the deck's own models, supply and leaf cells, which the corner's lines replace
_OWN_MODELS = re.compile(r"^(\.lib .*|\.temp .*|\.param vdd=.*|\.include \.\./spice/(?!simq_core\.)\S+)$",
                         re.M)


def environment(default_fin=800e6):
    """Corner, supply, temperature, input rate and run folder, from signoff or by hand."""
    corner, vdd, temp = kit.corner_from_env()
    fin = float(os.environ.get("SIGNOFF_FIN", default_fin))
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "core" / f"{corner}_{fin/1e6:.0f}"))
    return corner, vdd, temp, fin, folder


def model_lines(corner):
    """Models and leaf cells: signoff's files when it runs the bench, else the kit and spice/."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if header or netlist:
        if not (header and netlist):
            raise FileNotFoundError("SIGNOFF_HEADER and SIGNOFF_NETLIST must both be set")
        for path in (header, netlist):
            if not Path(path).is_file():
                raise FileNotFoundError(f"{path} is missing")
        return f".include {header}\n.include {netlist}\n"
    lines = kit.header(corner)
    for leaf in LEAVES:
        lines += f".include {ROOT / 'spice' / (leaf + '.spice')}\n"
    return lines


def preset(corner, fin):
    """Band, vctrl and vdcc presets for this corner and input rate, from the committed presets."""
    if not PRESETS.is_file():
        raise FileNotFoundError(f"{PRESETS} is missing; run make presets")
    table = json.loads(PRESETS.read_text())
    key = f"{corner}_{fin/1e6:.0f}"
    if key not in table["presets"]:
        raise KeyError(f"{PRESETS} has no preset {key}")
    return table["presets"][key]


def loop_deck(corner, fin, band, vctrl_start, vdcc_start, title=None, trim=0, duty=0.45,
              block_cycles=10, flat_blocks=3, flat_mv=1.0, hold_cycles=20, cap_cycles=200):
    """benches/loop.sp at this corner with its parameters set."""
    if not -8 <= trim <= 7:
        raise ValueError(f"trim code {trim} is outside -8 to 7")
    if band not in range(8):
        raise ValueError(f"band {band} is outside 0 to 7")
    text = BENCH.read_text()
    first, body = text.split("\n", 1)
    found = _OWN_MODELS.findall(body)
    if len(found) != 3 + len(LEAVES):
        raise RuntimeError(f"{BENCH}: expected the .lib, .temp, vdd and {len(LEAVES)} leaf lines, "
                           f"found {len(found)}")
    body = _OWN_MODELS.sub("", body, count=len(found))
    body = body.replace(".include ../spice/simq_core.spice",
                        model_lines(corner) + f".include {ROOT / 'spice' / 'simq_core.spice'}")
    lines = {
        "fin": f".param fin={fin:g} band={band} trim={trim} vctrl_start={vctrl_start:.4f} "
               f"vdcc_start={vdcc_start:.4f} duty_in={duty:g}",
        "block_cycles": f".param block_cycles={block_cycles} flat_blocks={flat_blocks} "
                        f"flat_mv={flat_mv:g} hold_cycles={hold_cycles} cap_cycles={cap_cycles}",
    }
    for name, line in lines.items():
        body, count = re.subn(rf"^\.param {name}=.*$", line, body, flags=re.M)
        if count != 1:
            raise RuntimeError(f"{BENCH}: parameter line of {name} not found")
    return f"{title or first}\n{body.lstrip()}"


def core_deck(corner, vdd, fin, band, vctrl_start, cycles, title, trim=0, duty=0.45, hold=20):
    """The loop deck run for a fixed number of cycles, supply current measured over the last hold."""
    if cycles <= hold:
        raise ValueError(f"{cycles} cycles leave nothing before the last {hold}")
    return loop_deck(corner, fin, band, vctrl_start, vdd / 2, title, trim, duty,
                     block_cycles=cycles - hold, flat_blocks=0, hold_cycles=hold,
                     cap_cycles=cycles)
