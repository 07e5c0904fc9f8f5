"""Run ngspice in batch mode and read the figures that a deck prints."""

import re
import subprocess
from pathlib import Path

_FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(?:\s|$)")
_ERRORS = ("error", "fatal", "singular matrix", "timestep too small", "no such vector",
           "could not find", "unknown subckt", "measure failed")


class SimulationError(RuntimeError):
    pass


def bench_includes(text, root):
    """A bench deck's .include lines, written from benches/ as ../PATH, made absolute under root."""
    def absolute(found):
        path = Path(root) / found.group(2)
        if not path.is_file():
            raise SimulationError(f"included file {path} is missing")
        return f"{found.group(1)}{path}"

    return re.sub(r"^(\.include\s+)\.\./(\S+)", absolute, text, flags=re.M | re.I)


def write_spiceinit(folder):
    # one thread a run; the machine's cores go to parallel runs
    Path(folder, ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")


def run(deck_text, folder, name="bench", timeout=1800, allow=()):
    """Write the deck into folder, run it, return (figures, log text)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    try:
        proc = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                              text=True, timeout=timeout)
    except subprocess.TimeoutExpired as exc:
        raise SimulationError(f"{deck}: ngspice ran past {timeout} s") from exc
    text = proc.stdout + proc.stderr
    log.write_text(text)
    if proc.returncode != 0:
        raise SimulationError(f"{deck}: ngspice exited {proc.returncode}; see {log}")
    for line in text.splitlines():
        low = line.lower()
        # a printed figure may carry "error" in its name
        if _FIGURE.match(line):
            continue
        if any(word in low for word in _ERRORS) and not any(a in low for a in allow):
            raise SimulationError(f"{deck}: {line.strip()} (see {log})")
    return figures(text), text


def figures(text):
    """Every 'name = number' line of a log, last value of each name."""
    found = {}
    for line in text.splitlines():
        match = _FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def read_wrdata(path):
    """Columns of an ngspice wrdata file as a list of float lists (x, y pairs kept as written)."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path}: waveform file missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        parts = line.split()
        if not parts:
            continue
        try:
            rows.append([float(p) for p in parts])
        except ValueError as exc:
            raise SimulationError(f"{path}:{number}: unparsed line {line!r}") from exc
    if not rows:
        raise SimulationError(f"{path}: waveform file empty")
    width = len(rows[0])
    if any(len(r) != width for r in rows):
        raise SimulationError(f"{path}: rows of unequal width")
    return rows
