#!/usr/bin/env python3
"""Each block's shortest bench once at the crossings of the specification's supply and temperature ranges."""

import argparse
import csv
import os
import re
import shutil
import subprocess
import sys
import time as clock
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from simq import kit, spice  # noqa: E402

CONFIG = ROOT / "signoff" / "simq.toml"
CSV = ROOT / "doc" / "crossings.csv"
FOLDER = ROOT / "build" / "crossings"
PYTHON = sys.executable or "python3"
# every job, signoff's runs included, holds one ngspice process at a time
JOBS = 3


@dataclass(frozen=True)
class Crossing:
    corner: str
    vdd: float
    temp: float
    passives: str = None

    def own_condition(self):
        """True where signoff sim can set the whole crossing with --at vdd and --at temp."""
        return self.passives is None


CROSSINGS = {
    "slow_cold": Crossing("ss", 1.71, -40.0),
    "fast_hot_low_supply": Crossing("ff", 1.71, 125.0),
    "slow_passives_low": Crossing("ss", 1.71, 125.0, "low"),
    "fast_passives_high": Crossing("ff", 1.89, -40.0, "high"),
}


@dataclass(frozen=True)
class OwnRow:
    name: str
    figures: tuple
    equal: float = None
    min: float = None

    def limit(self):
        if self.equal is not None:
            return f"= {self.equal:g}"
        return f">= {self.min:g}"

    def judge(self, value, failed=False):
        if failed:
            return "failed: the run failed"
        if value is None:
            return "failed: no figure"
        if self.equal is not None:
            return "met" if value == self.equal else "missed"
        return "met" if value >= self.min else "missed"


@dataclass(frozen=True)
class Bench:
    name: str
    block: str
    view: str
    signoff: str = None
    command: tuple = ()
    own_header: bool = False
    crossings: tuple = None
    own_rows: tuple = ()

    def runs_at(self, names):
        return [name for name in names if self.crossings is None or name in self.crossings]


# the project's own rows, which signoff sim does not hold; this script judges them itself
BAND_STEP_EDGES = OwnRow("band_step_q_edges", ("q_edges_per_i", "qb_edges_per_ib"), equal=1)
# band 0 alone reaches 800 MHz at slow_cold, so the search must read 1 (too slow) at every other band
BAND_STEP_DECISION = OwnRow("band_step_decision", ("decision_share",), min=0.5)
COLD_START_LOCK = OwnRow("cold_start_lock", ("cold_start_locked_500_mhz", "cold_start_locked_800_mhz"), equal=1)
BAND_STEP_BANDS = range(1, 8)
DECISION_BANDS = (4, 2)


def band_step(band):
    rows = (BAND_STEP_EDGES, BAND_STEP_DECISION) if band in DECISION_BANDS else (BAND_STEP_EDGES,)
    return Bench(f"band_step_{band}", "simq_core", "schematic with the extracted line",
                 command=("benches/band_step.py", "--corner", "{corner}", "--fin", "800e6", "--band", str(band),
                          "--out", "{folder}"),
                 crossings=("slow_cold",), own_rows=rows)


BENCHES = {
    "line": Bench("line", "simq_delay_line", "extracted line", signoff="line"),
    "inbuf": Bench("inbuf", "simq_inbuf", "schematic with the extracted line", signoff="inbuf"),
    "powerup": Bench("powerup", "simq_div8", "schematic", signoff="powerup"),
    "lane": Bench("lane", "simq_lane_buffer", "schematic", signoff="lane"),
    "dcc": Bench("dcc", "simq_dcc", "schematic",
                 command=("benches/dcc.py", "--corner", "{corner}", "--fin", "500e6", "800e6",
                          "--duty", "0.4", "0.6")),
    "sense": Bench("sense", "simq_sense", "schematic",
                   command=("benches/sense.py", "{corner}", "--seeds", "1", "--parts", "sweep",
                            "--rates", "800e6", "--jobs", "1")),
    "pump": Bench("pump", "simq_charge_pump", "schematic", command=("benches/pump.py",), own_header=True),
    "bias": Bench("bias", "simq_bias", "schematic",
                  command=("benches/deck.py", "benches/bias.sp", "--corner", "{corner}")),
    **{f"band_step_{band}": band_step(band) for band in BAND_STEP_BANDS},
    "model": Bench("model", "simq_core", "sampled model with the logic in Icarus", signoff="model",
                   crossings=("slow_cold",), own_rows=(COLD_START_LOCK,)),
}

PUMP_CELLS = ("simq_detector", "simq_delay_line", "simq_charge_pump")
# longest first, so that the slow jobs do not finish last
RUN_ORDER = (*(f"band_step_{band}" for band in BAND_STEP_BANDS), "model", "dcc", "line", "inbuf", "powerup",
             "sense", "pump", "lane", "bias")


class CrossingError(RuntimeError):
    pass


@dataclass
class Result:
    crossing: str
    bench: str
    figures: dict = field(default_factory=dict)
    error: str = ""
    folder: Path = None
    seconds: float = 0.0
    netlist: str = ""
    verdicts: dict = None


def passive_header(crossing):
    """The corner's own header with the kit's res and cap files of the crossing in place of its own."""
    own = kit.header(crossing.corner, temp=crossing.temp, vdd=crossing.vdd)
    text = kit.header(crossing.corner, temp=crossing.temp, vdd=crossing.vdd, passives=crossing.passives)
    changed = [line for line in text.splitlines() if line not in own.splitlines()]
    if len(own.splitlines()) != len(text.splitlines()) or not changed:
        raise CrossingError(f"the header for {crossing} does not replace the corner's passives")
    for line in changed:
        if not any(word in line for word in ("parameters_res_", "parameters_cap_", "/rescap/")):
            raise CrossingError(f"the header for {crossing} differs in more than res and cap: {line}")
    return text


def rows(config=CONFIG):
    """Every specification row by figure, from the configuration and the files that it includes."""
    found = {}
    pending = [Path(config)]
    while pending:
        path = pending.pop()
        try:
            data = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as exc:
            raise CrossingError(f"{path}: {exc}") from exc
        if "include" in data:
            pending.append(ROOT / data["include"])
        for row in data.get("spec", []):
            found.setdefault(row["figure"], []).append(row)
    if not found:
        raise CrossingError(f"{config} holds no specification row")
    return found


def bench_commands(config=CONFIG):
    data = tomllib.loads(Path(config).read_text())
    return {bench["name"]: bench["command"] for bench in data.get("bench", []) if "command" in bench}


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    text = " and ".join(parts) or "none"
    return f"{text} (stretch)" if row.get("stretch") else text


def read_figures(text, source):
    """name = number lines of a bench's output; a bench that printed none failed."""
    found = spice.figures(text)
    if not found:
        raise CrossingError(f"{source} printed no figure")
    return found


def run_signoff(bench, name, crossing):
    """One bench under signoff sim with the crossing's supply and temperature."""
    out = FOLDER / name / bench.name
    command = ["signoff", "sim", str(CONFIG.relative_to(ROOT)), bench.signoff, "--corner", crossing.corner,
               "--at", f"vdd={crossing.vdd:g}", "--at", f"temp={crossing.temp:g}", "--samples", "0",
               "--out", str(out), "-j", "1"]
    proc = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (FOLDER / name).mkdir(parents=True, exist_ok=True)
    (FOLDER / name / f"{bench.name}.log").write_text(proc.stdout + proc.stderr)
    runs = sorted((out / "spec" / bench.signoff).glob("*/command.log"))
    if len(runs) != 1:
        raise CrossingError(f"signoff sim {bench.signoff} left {len(runs)} run folders in {out}")
    folder = runs[0].parent
    text = runs[0].read_text()
    if proc.returncode != 0:
        unexplained = signoff_trouble(proc.stdout + proc.stderr, bench.signoff)
        if unexplained:
            raise CrossingError(f"signoff sim {bench.signoff} exited {proc.returncode}: {unexplained[-1]}",
                                spice.figures(text), folder)
    return read_figures(text, f"{bench.signoff} at {name}"), folder, verdicts(proc.stdout + proc.stderr)


def verdicts(text):
    """signoff sim's own word on each row it judged, as in 'row range_low, met on the schematic: ...'"""
    found = {}
    for line in text.splitlines():
        match = re.match(r"row (\w+), ([a-z ]+?)(?: on the [a-z ]+)?:", line.strip())
        if match:
            found[match.group(1)] = match.group(2)
    return found


def signoff_trouble(text, bench):
    """Lines of signoff sim's output other than the bench's figures and its rows' verdicts.

    signoff sim exits non-zero where a row misses, so only a line beyond those marks a failed run.
    """
    found = []
    for line in text.strip().splitlines():
        if "exited with" in line or "timed out" in line:
            found.append(line.strip())
        elif not (line.startswith(f"{bench} ") or line.startswith("row ") or line.startswith("Not a sign-off")):
            found.append(line.strip())
    return found


def run_command(command, env, folder, source):
    folder.mkdir(parents=True, exist_ok=True)
    proc = subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True)
    (folder / "command.log").write_text(proc.stdout)
    (folder / "command.err").write_text(proc.stderr)
    figures = spice.figures(proc.stdout)
    if proc.returncode != 0:
        tail = proc.stderr.strip().splitlines()[-1:] or proc.stdout.strip().splitlines()[-1:]
        raise CrossingError(f"{source} exited {proc.returncode}: {' '.join(tail)}", figures, folder)
    return read_figures(proc.stdout, source), folder


def run_own_header(bench, name, crossing, netlist):
    """A signoff bench's command run by hand with the crossing's header and signoff's cells of its process."""
    folder = FOLDER / name / bench.name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    header = folder / "header.spice"
    header.write_text(passive_header(crossing))
    cells = folder / "cells.spice"
    shutil.copyfile(netlist, cells)
    env = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(cells), SIGNOFF_DIR=str(folder),
               SIGNOFF_CORNER=crossing.corner, SIGNOFF_PROCESS=kit.CORNERS[crossing.corner]["process"],
               SIGNOFF_VDD=f"{crossing.vdd:g}", SIGNOFF_TEMP=f"{crossing.temp:g}", SIGNOFF_SEED="1")
    command = ["bash", "-e", "-o", "pipefail", "-c", bench_commands()[bench.signoff]]
    return run_command(command, env, folder, f"{bench.signoff} at {name}")


def run_hand(bench, name, crossing):
    """A bench run by hand, with the crossing's supply, temperature and passives on its command line."""
    folder = FOLDER / name / bench.name
    env = dict(os.environ)
    for key in [key for key in env if key.startswith("SIGNOFF_")]:
        del env[key]
    if bench.own_header:
        # the pump bench takes a header and netlist only in signoff's form
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        header = folder / "header.spice"
        header.write_text(kit.header(crossing.corner, temp=crossing.temp, vdd=crossing.vdd,
                                     passives=crossing.passives))
        cells = folder / "cells.spice"
        cells.write_text("".join(f".include {ROOT / 'spice' / cell}.spice\n" for cell in PUMP_CELLS))
        env.update(SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(cells), SIGNOFF_DIR=str(folder / "run"),
                   SIGNOFF_CORNER=crossing.corner, SIGNOFF_VDD=f"{crossing.vdd:g}",
                   SIGNOFF_TEMP=f"{crossing.temp:g}")
        command = [PYTHON, *bench.command]
    else:
        parts = (part.format(corner=crossing.corner, folder=folder / "run") for part in bench.command)
        command = [PYTHON, *parts, "--vdd", f"{crossing.vdd:g}", "--temp", f"{crossing.temp:g}"]
        if crossing.passives:
            command += ["--passives", crossing.passives]
    return run_command(command, env, folder, f"{bench.name} at {name}")


def run_one(bench, name, crossing, netlist=None):
    started = clock.perf_counter()
    result = Result(name, bench.name)
    try:
        if bench.signoff and crossing.own_condition():
            result.figures, result.folder, result.verdicts = run_signoff(bench, name, crossing)
        elif bench.signoff:
            result.figures, result.folder = run_own_header(bench, name, crossing, netlist)
        else:
            result.figures, result.folder = run_hand(bench, name, crossing)
    except CrossingError as exc:
        result.error = exc.args[0]
        if len(exc.args) > 2:
            result.figures, result.folder = exc.args[1], exc.args[2]
    result.seconds = clock.perf_counter() - started
    return result


def source_netlist(futures, bench, crossing):
    """signoff's cells from the same bench at a crossing of the same process, which signoff ran."""
    for name, other in CROSSINGS.items():
        if other.corner == crossing.corner and other.own_condition() and (name, bench.name) in futures:
            done = futures[(name, bench.name)].result()
            if done.folder and (done.folder / "cells.spice").is_file():
                return done.folder / "cells.spice"
    raise CrossingError(f"no signoff run of {bench.name} at {crossing.corner} left its cells")


def schedule(benches, names):
    """Jobs in order: signoff's own runs first, because the passive swaps reuse their cells."""
    ordered = sorted(benches, key=lambda bench: RUN_ORDER.index(bench.name))
    first = [(bench, name) for bench in ordered for name in bench.runs_at(names)
             if not (bench.signoff and not CROSSINGS[name].own_condition())]
    later = [(bench, name) for bench in ordered for name in bench.runs_at(names)
             if bench.signoff and not CROSSINGS[name].own_condition()]
    return first, later


def table(results, limits):
    """One line for each figure of each run, with its row and limit, and signoff sim's verdict where it ran.

    Runs that signoff sim can't make (the passive swaps and the benches run by hand) are not judged against
    signoff's rows, so their figures stand beside the row's limit for reading. The project's own rows are
    judged here, and a figure that is missing or comes from a failed run fails its row.
    """
    lines = []
    for result in results:
        crossing = CROSSINGS[result.crossing]
        bench = BENCHES[result.bench]
        common = dict(crossing=result.crossing, corner=crossing.corner, vdd_v=f"{crossing.vdd:g}",
                      temp_c=f"{crossing.temp:g}", passives=crossing.passives or kit.CORNERS[crossing.corner]["res"],
                      block=bench.block, bench=bench.name, view=bench.view, seconds=f"{result.seconds:.0f}",
                      run=str(result.folder.relative_to(ROOT)) if result.folder else "")
        named = {}
        if bench.signoff:
            named = {figure.split(".", 1)[1]: list(rows_) for figure, rows_ in limits.items()
                     if figure.split(".", 1)[0] == bench.signoff}
        for own in bench.own_rows:
            for figure in own.figures:
                named.setdefault(figure, []).append(own)
        for figure in sorted(set(result.figures) | set(named)):
            value = result.figures.get(figure)
            for row in named.get(figure, [None]):
                line = dict(common, figure=figure, value="" if value is None else f"{value:.6g}")
                if row is None:
                    line.update(row="", limit="", status="no row")
                elif isinstance(row, OwnRow):
                    line.update(row=row.name, limit=row.limit(), status=row.judge(value, bool(result.error)))
                else:
                    status = "not judged" if result.verdicts is None else result.verdicts.get(row["name"], "no verdict")
                    line.update(row=row["name"], limit=limit_text(row), status=status)
                lines.append(line)
        if result.error:
            lines.append(dict(common, figure="", value="", row="", limit="", status="failed: " + result.error))
    return lines


COLUMNS = ("crossing", "corner", "vdd_v", "temp_c", "passives", "block", "bench", "view", "figure", "value",
           "row", "limit", "status", "seconds", "run")


def write_csv(lines, path, note):
    with open(path, "w", newline="") as handle:
        handle.write(f"# {note}\n")
        writer = csv.DictWriter(handle, fieldnames=COLUMNS, lineterminator="\n")
        writer.writeheader()
        for line in lines:
            writer.writerow(line)


def commit():
    found = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if found.returncode != 0:
        raise CrossingError("git rev-parse failed")
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return found.stdout.strip() + (" with local changes" if dirty else "")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--benches", nargs="+", choices=list(BENCHES), default=list(BENCHES))
    parser.add_argument("--crossings", nargs="+", choices=list(CROSSINGS), default=list(CROSSINGS))
    parser.add_argument("--csv", type=Path, default=CSV)
    parser.add_argument("--jobs", type=int, default=JOBS)
    args = parser.parse_args()

    limits = rows()
    benches = [BENCHES[name] for name in args.benches]
    began = datetime.now(timezone.utc)
    revision = commit()
    FOLDER.mkdir(parents=True, exist_ok=True)
    futures = {}

    # a passive swap waits for its source run, which was queued before it and so has started
    def job(bench, name):
        crossing = CROSSINGS[name]
        netlist = None
        if bench.signoff and not crossing.own_condition():
            try:
                netlist = source_netlist(futures, bench, crossing)
            except CrossingError as exc:
                return Result(name, bench.name, error=str(exc))
        print(f"crossings: {bench.name} at {name} started", file=sys.stderr, flush=True)
        result = run_one(bench, name, crossing, netlist)
        print(f"crossings: {bench.name} at {name} {'failed' if result.error else 'done'} "
              f"after {result.seconds:.0f} s", file=sys.stderr, flush=True)
        return result

    first, later = schedule(benches, args.crossings)
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for bench, name in first + later:
            futures[(name, bench.name)] = pool.submit(job, bench, name)
        ordered = [futures[(name, bench.name)].result() for bench in benches
                   for name in bench.runs_at(args.crossings)]
    lines = table(ordered, limits)
    note = (f"generated by benches/crossings.py (make crossings), run of {began:%Y-%m-%d %H:%M} UTC "
            f"at commit {revision}; do not edit")
    write_csv(lines, args.csv, note)
    misses = [line for line in lines if line["status"].startswith(("missed", "failed"))]
    for line in misses:
        print(f"{line['crossing']} {line['bench']} {line['figure']} = {line['value']} "
              f"({line['row']} {line['limit']}): {line['status']}")
    print(f"crossings: {len(ordered)} runs, {len(misses)} figures that signoff sim or the project's own rows "
          f"missed or runs that failed, written to {args.csv}; the runs signoff sim can't make are not judged "
          f"against its rows")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except CrossingError as error:
        print(f"crossings: {error}", file=sys.stderr)
        sys.exit(1)
