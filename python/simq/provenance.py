"""Digests of the source files that a committed bench input (fits, presets) was made from."""

import hashlib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

# the drawn line's extraction is built, not committed, so its sources stand for it
LINE_SOURCES = ("spice/simq_delay_line.spice", "layout/simq_delay_line.tcl")


class ProvenanceError(ValueError):
    pass


def digest(path):
    try:
        data = Path(path).read_bytes()
    except OSError as exc:
        raise ProvenanceError(f"{path}: {exc.strerror}") from exc
    return hashlib.sha256(data).hexdigest()


def record(paths, root=ROOT):
    """A digest for each file, keyed by its path relative to root, in sorted order."""
    root = Path(root)
    names = sorted({str(Path(p)) for p in paths})
    if not names:
        raise ProvenanceError("no source files to record")
    found = {}
    for name in names:
        if Path(name).is_absolute():
            raise ProvenanceError(f"{name}: record paths relative to the project root")
        found[name] = digest(root / name)
    return found


def differences(recorded, root=ROOT):
    """Lines naming every recorded file that is missing or changed; empty when all match."""
    if not isinstance(recorded, dict) or not recorded:
        raise ProvenanceError("no recorded source digests")
    root = Path(root)
    found = []
    for name, value in sorted(recorded.items()):
        if not isinstance(value, str) or len(value) != 64:
            raise ProvenanceError(f"{name}: garbled digest {value!r}")
        path = root / name
        if not path.is_file():
            found.append(f"{name}: missing from the tree")
        elif digest(path) != value:
            found.append(f"{name}: changed since the input was made")
    return found
