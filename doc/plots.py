#!/usr/bin/env python3
"""Draw doc/plots/tuning_tt.png and doc/plots/lock_tt.png from recorded runs.

The tuning curves come from the line bench's table at tt and the lock transient from the loop
bench's waveform at tt and 800 MHz, by default those of the benches run by hand
(build/line/tt/line_table.json, build/core/tt_800/loop.wave); a CI run's folders can be named.
"""

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from simq import loop_measure, spice  # noqa: E402

OUT = ROOT / "doc" / "plots"


def tuning(table_path, run):
    table = json.loads(Path(table_path).read_text())
    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=90)
    for band, delay in zip(table["bands"], table["delay_s"]):
        axes.plot(table["vctrl"], np.array(delay) * 1e12, label=f"band {band}")
    axes.axvspan(0.5, 1.2, color="0.92", zorder=0)
    axes.axvspan(0.65, 1.05, color="0.85", zorder=0)
    for rate in (500e6, 800e6):
        axes.axhline(1e12 / rate / 4, color="k", lw=0.6, ls="--")
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("stage delay (ps)")
    axes.set_title(f"delay line bands, {table['corner']}, {table['source']}\n{run}", fontsize=8)
    axes.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(OUT / "tuning_tt.png")


def lock(wave_path, period, vdd, source, run):
    wave = loop_measure.columns(spice.read_wrdata(wave_path))
    time = wave["time"]
    lane = loop_measure.lane_phases(wave, period, vdd, time[0], time[-1])[0]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.5, 4.4), dpi=90, sharex=True)
    top.plot(time * 1e9, wave["vctrl"], lw=0.6, label="vctrl")
    top.plot(time * 1e9, wave["vdcc"], lw=0.6, label="vdcc")
    top.set_ylabel("V")
    top.legend(fontsize=7)
    bottom.plot(lane["time"] * 1e9, lane["q_after_i"] - 90, ".-", ms=2, lw=0.6, label="Q after I")
    bottom.plot(lane["time"] * 1e9, lane["qb_after_ib"] - 90, ".-", ms=2, lw=0.6, label="QB after IB")
    bottom.axhline(0, color="k", lw=0.5)
    bottom.set_ylabel("less 90 (deg)")
    bottom.set_xlabel("time (ns)")
    bottom.legend(fontsize=7)
    top.set_title(f"closed loop on transistors, tt, 800 MHz, lane 0 outputs ({source})\n{run}", fontsize=8)
    figure.tight_layout()
    figure.savefig(OUT / "lock_tt.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--line-table", default=ROOT / "build" / "line" / "tt" / "line_table.json")
    parser.add_argument("--loop-wave", default=ROOT / "build" / "core" / "tt_800" / "loop.wave")
    parser.add_argument("--loop-source", default="extracted line",
                        help="what the loop run simulated the delay line from")
    parser.add_argument("--run", default="benches run by hand",
                        help="the run that made both records, for the titles")
    args = parser.parse_args(argv)
    OUT.mkdir(parents=True, exist_ok=True)
    tuning(args.line_table, args.run)
    lock(args.loop_wave, 1.25e-9, 1.8, args.loop_source, args.run)
    return 0


if __name__ == "__main__":
    sys.exit(main())
