#!/usr/bin/env python3
"""Run a plain bench deck by hand at one corner and print its figures."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from simq import kit, spice  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt", choices=sorted(kit.CORNERS))
    kit.condition_options(parser)
    args = parser.parse_args()
    path = Path(args.deck).resolve()
    title, body = path.read_text().split("\n", 1)
    body = spice.bench_includes(body, ROOT)
    label = kit.condition_label(args.corner, args.vdd, args.temp, args.passives)
    folder = ROOT / "build" / "deck" / f"{path.stem}_{label}"
    models = kit.header(args.corner, temp=args.temp, vdd=args.vdd, passives=args.passives)
    figures, _ = spice.run(f"{title}\n{models}{body}", folder, path.stem)
    if not figures:
        raise spice.SimulationError(f"{path}: no figure was printed")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except spice.SimulationError as error:
        print(f"deck failed: {error}", file=sys.stderr)
        sys.exit(1)
