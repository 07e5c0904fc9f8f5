#!/usr/bin/env python3
"""Draw doc/plots/phase_noise_<corner>.png from the rj bench's recorded spectra.

The bench writes rj_spectrum.csv and rj_run.json into its run folder (build/rj/<corner> by
hand, or the folder of a signoff run). The title names the run given with --run.
"""

import argparse
import csv
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from simq import rj  # noqa: E402

OUT = ROOT / "doc" / "plots"
SUFFIX = "_s2_per_hz"


def spectra(folder):
    folder = Path(folder)
    table, run = folder / "rj_spectrum.csv", folder / "rj_run.json"
    for path in (table, run):
        if not path.is_file():
            raise SystemExit(f"phase_noise: {path} is missing; run benches/rj.py first")
    with table.open() as handle:
        rows = list(csv.reader(handle))
    if len(rows) < 3 or rows[0][0] != "frequency_hz" or not all(name.endswith(SUFFIX) for name in rows[0][1:]):
        raise SystemExit(f"phase_noise: {table} has no spectrum header")
    try:
        values = np.array([[float(cell) for cell in row] for row in rows[1:]])
    except ValueError as exc:
        raise SystemExit(f"phase_noise: {table}: {exc}") from exc
    blocks = [name[:-len(SUFFIX)] for name in rows[0][1:]]
    return json.loads(run.read_text()), values[:, 0], dict(zip(blocks, values[:, 1:].T))


def draw(folder, label):
    run, frequency, parts = spectra(folder)
    fin = run["fin_hz"]
    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=90)
    total = sum(parts.values())
    for block, spectrum in parts.items():
        axes.semilogx(frequency, rj.phase_noise_dbc(spectrum, fin), lw=0.9,
                      label=f"{block}, {rj.rms(frequency, spectrum) * 1e12:.2f} ps")
    axes.semilogx(frequency, rj.phase_noise_dbc(total, fin), "k", lw=1.2,
                  label=f"total, {rj.rms(frequency, total) * 1e12:.2f} ps rms")
    axes.axvline(run["loop_corner_hz"], color="0.6", lw=0.6, ls="--")
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"{run['output']} added phase noise, {run['corner']}, {fin / 1e6:.0f} MHz, estimate from "
                   f"kicks and .noise ({run['line']})\n{label}", fontsize=7)
    axes.legend(fontsize=7)
    axes.grid(True, which="both", lw=0.3)
    figure.tight_layout()
    OUT.mkdir(parents=True, exist_ok=True)
    path = OUT / f"phase_noise_{run['corner']}.png"
    figure.savefig(path)
    return path


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="run folder of the rj bench")
    parser.add_argument("--run", required=True, help="the run that made the spectra, for the title")
    args = parser.parse_args()
    print(draw(args.folder, args.run))


if __name__ == "__main__":
    main()
