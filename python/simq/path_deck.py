"""Signal path of the core from ck_in to the sixteen lane outputs, with vctrl and vdcc held."""

import re

EDGE = 60e-12
RIPPLE_HZ = 533e6
LANES = [f"lane{lane}_{clock}" for lane in range(4) for clock in ("i", "ib", "q", "qb")]

# blocks of the core that the bench replaces by their input loads and held nodes
REPLACED = ("xbias", "xdcc", "xpump", "xsense")
KEPT = ("xinbuf", "xline", "xdet", "xdiv")
HELD = {"vbn", "vbnc", "vbp", "vbpc", "trim0", "trim1", "trim2", "trim3", "swap", "preset",
        "dcc_en", "sel0", "sel1", "sel2", "pd", "dec"}


class DeckError(RuntimeError):
    pass


def core_lines(text):
    """Body of simq_core with the bias, pump, duty integrator and sensor taken out."""
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(r"^\.subckt\s+simq_core\b.*?$(.*?)^\.ends\b", joined, re.M | re.S | re.I)
    if not match:
        raise DeckError("simq_core subcircuit not found")
    kept, seen = [], set()
    for line in match.group(1).splitlines():
        body = line.split(";")[0].strip()
        if not body or body.startswith("*"):
            continue
        tokens = body.lower().split()
        name = tokens[0]
        seen.add(name)
        if name in REPLACED:
            continue
        if name.startswith("x"):
            nets = [t for t in tokens[1:] if "=" not in t][:-1]
        else:
            nets = tokens[1:3]

        # wires of the bias lines go with the bias
        if name.startswith("c") and HELD & set(nets):
            continue
        stray = HELD & set(nets)
        if stray:
            raise DeckError(f"{name} of simq_core uses {', '.join(sorted(stray))}, "
                             "which the bench holds nothing on")
        kept.append(line.strip())
    lanes = {f"x{lane}" for lane in LANES}
    missing = sorted((set(REPLACED) | set(KEPT) | lanes) - seen)
    if missing:
        raise DeckError(f"simq_core has no {', '.join(missing)}")
    return kept


def stand_ins():
    """Input loads of the blocks the bench takes out, as the core puts them on its nets."""
    lines = ["* duty integrator gates on lane 0's i and ib, one steering nfet and pfet each"]
    for net in ("lane0_i", "lane0_ib"):
        lines += [
            f"xdccn_{net} vss {net} vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 "
            "; copy of the steering nfet",
            f"xdccp_{net} vdd {net} vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 "
            "; copy of the steering pfet",
            f"cw_dcc_{net} {net} vss 3f ; wire estimate, 30 um, as sp and sn",
        ]
    lines += ["* sensor slots on lane 0, selects low as outside calibration",
              "xsload0 lane0_i lane0_ib lane0_q lane0_qb vss vss sl0_a sl0_b sl0_c sl0_d vdd vss simq_sense_front",
              "* pump steering gates on the detector's outputs"]
    for net in ("dn", "dnb"):
        lines.append(f"xpumpn_{net} vss {net} vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 "
                     "pd=8.58 ps=8.58 ; copy of the pump's sink switch")
    for net in ("up", "upb"):
        lines.append(f"xpumpp_{net} vdd {net} vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 "
                     "pd=16.58 ps=16.58 ; copy of the pump's source switch")
    return lines


def clock_pulse(period, duty, shift, high):
    return (f"0 {high} {period / 4 + shift:.6e} {EDGE:.3e} {EDGE:.3e} "
            f"{duty * period - EDGE:.6e} {period:.6e}")


def ground_ripple(peak, offset):
    return f"0 {peak} {RIPPLE_HZ} 0 0 {offset}"


def circuit(includes, core, period, duty, band, vctrl, vdcc, ripple=None, shift=0.0):
    """Deck without analysis lines; ripple is (peak, ground phase) or None, shift delays the clock."""
    lines = [includes.rstrip()]

    # the ripple starts at its zero crossing and the clock moves instead, because a ripple that
    # starts elsewhere leaves the input buffer's slow bias nodes off their mean for the whole run
    if ripple:
        peak, offset = ripple
        lines += [f"vsupply vdd 0 dc {{vdd}} sin({{vdd}} {peak} {RIPPLE_HZ} 0 0 0)",
                  f"vground vss 0 dc 0 sin({ground_ripple(peak, offset)})"]
    else:
        lines += ["vsupply vdd 0 {vdd}", "vground vss 0 0"]
    lines += [
        f"vclock source 0 pulse({clock_pulse(period, duty, shift, '{vdd}')})",
        "rsource source ck_in 100",
        "csource ck_in 0 20f",
        "* the loop and duty capacitors hold vctrl and vdcc against vss",
        f"vcontrol vctrl vss {vctrl:.5f}",
        f"vduty vdcc vss {vdcc:.5f}",
    ]
    lines += [f"vband{bit} band{bit} {'vdd' if (band >> bit) & 1 else 'vss'} 0" for bit in range(3)]
    lines += core + stand_ins()
    lines += [f"cload_{net} {net} vss 120f" for net in LANES]
    lines.append("cload_clk8 clk8 vss 5f")
    return "\n".join(lines) + "\n"
