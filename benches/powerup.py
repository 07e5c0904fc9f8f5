"""Run benches/powerup.sp for vdcc stuck at either rail with the dcc off and on, and print its edge counts."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from simq import duty, kit, spice  # noqa: E402

BENCH = ROOT / "benches" / "powerup.sp"
CLOCK_START = 2e-6
WINDOW = 100e-9


def deck(corner, vdcc_start, enable):
    text = BENCH.read_text()
    title, body = text.split("\n", 1)
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if header or netlist:
        # signoff's models and cells stand in for the kit header and the deck's own includes
        for path in (header, netlist):
            if not path or not Path(path).is_file():
                raise FileNotFoundError(f"signoff header or netlist missing: {path}")
        body = re.sub(r"^\.include \.\./spice/.*$", "", body, flags=re.M)
        models = f".include {header}\n.include {netlist}\n"
    else:
        models = kit.header(corner)
    body = spice.bench_includes(body, ROOT)
    body, count = re.subn(r"^\.param vdcc_start=.*$",
                          f".param vdcc_start={vdcc_start:g} enable={enable} tclock={CLOCK_START:g} "
                          f"tstop={CLOCK_START + WINDOW + 20e-9:g}",
                          body, flags=re.M)
    if count != 1:
        raise RuntimeError(f"{BENCH}: parameter line not found")
    return f"{title}\n{models}{body}"


def count_edges(folder, vdd):
    rows = np.array(spice.read_wrdata(folder / "powerup.wave"))
    if rows.shape[1] != 4:
        raise spice.SimulationError(f"{folder}/powerup.wave: expected 4 columns, found {rows.shape[1]}")
    rows = rows[np.append(np.diff(rows[:, 0]) > 0, True)]
    time, i, clk8 = rows[:, 0], rows[:, 1], rows[:, 2]
    stop = CLOCK_START + WINDOW
    return (duty.edge_count(time, i, vdd / 2, CLOCK_START, stop, "i"),
            duty.edge_count(time, clk8, vdd / 2, CLOCK_START, stop, "clk8"))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", nargs="+", default=[kit.corner_from_env()[0]])
    args = parser.parse_args()

    signoff_dir = os.environ.get("SIGNOFF_DIR")
    for corner in args.corner:
        vdd = kit.corner_from_env()[1] if signoff_dir else kit.CORNERS[corner]["vdd"]
        counts_i, counts_clk8 = [], []
        print(f"# corner {corner}", flush=True)
        for start_name, vdcc_start in (("0", 0.0), ("vdd", vdd)):
            for enable in (0, 1):
                case = f"vdcc{start_name}_en{enable}"
                folder = (Path(signoff_dir) / case if signoff_dir
                          else ROOT / "build" / "powerup" / f"{corner}_{case}")
                spice.run(deck(corner, vdcc_start, enable), folder, "powerup")
                i_edges, clk8_edges = count_edges(folder, vdd)
                print(f"powerup_{case}_i_edges = {i_edges}", flush=True)
                print(f"powerup_{case}_clk8_edges = {clk8_edges}", flush=True)
                counts_i.append(i_edges)
                counts_clk8.append(clk8_edges)
        print(f"i_edges_min = {min(counts_i)}")
        print(f"clk8_edges_min = {min(counts_clk8)}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, FileNotFoundError, RuntimeError) as error:
        print(f"powerup bench failed: {error}", file=sys.stderr)
        sys.exit(1)
