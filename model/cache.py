"""Measurements that two benches at one corner would make alike, made once: the block fits and
the lock points, which the loop, budget and model benches each need.

An entry's key is a hash of everything that decides the measurement: the corner's simulation
header and the cells' netlists as text (comment lines aside, since signoff heads each bench's copy
with the bench's name), the sources under model/ and spice/, the kit's cell file's path and the
call's own arguments. A changed netlist, corner, planted fault or source therefore makes a new
entry. The first bench to ask takes the entry's lock, measures and writes the entry whole (a
temporary file renamed); a bench that finds the lock taken waits for it and reads the entry. An
entry that cannot be read fails the bench that reads it; nothing is measured again in its place.
"""

import fcntl
import hashlib
import json
import os
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build" / "cache"


class CacheError(RuntimeError):
    pass


def _plain(value):
    """numpy's arrays and scalars as JSON's lists and numbers."""
    if hasattr(value, "tolist"):
        return value.tolist()
    raise TypeError(f"{type(value).__name__} is not JSON-serialisable")


def _text(path):
    """A file's lines without its comment lines."""
    lines = Path(path).read_text().splitlines()
    return "\n".join(line for line in lines if not line.lstrip().startswith("*"))


def sources(root=ROOT):
    """The model's and the top level's sources, path and text, in a fixed order."""
    paths = sorted((root / "model").glob("*.py")) + sorted((root / "spice").glob("*.spice"))
    return [[str(path.relative_to(root)), path.read_text()] for path in paths]


def key(at, parts, root=ROOT, kit_cells=""):
    """The hash of a measurement at corner at (signoff's header and netlist) with its own parts."""
    record = {
        "corner": [at["name"], at["vdd"], at["temp"]],
        "header": _text(at["header"]),
        "netlist": _text(at["netlist"]),
        "sources": sources(root),
        "kit_cells": str(kit_cells),
        "parts": parts,
    }
    return hashlib.sha256(json.dumps(record, sort_keys=True).encode()).hexdigest()[:32]


def cached(name, digest, compute, folder=None):
    """compute()'s value, made once for name and digest, as JSON gives it back (lists for tuples
    and arrays), so that the call that measures and the calls that read get the same value.
    Returns the value and whether it was read from an entry that another call made."""
    folder = Path(folder or FOLDER)
    folder.mkdir(parents=True, exist_ok=True)
    entry = folder / f"{name}-{digest}.json"
    with open(folder / f"{name}-{digest}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        try:
            if entry.exists():
                try:
                    return json.loads(entry.read_text()), True
                except json.JSONDecodeError as error:
                    raise CacheError(f"{entry}: unreadable entry ({error})") from error
            text = json.dumps(compute(), default=_plain)
            temporary = entry.with_suffix(f".{os.getpid()}.tmp")
            temporary.write_text(text)
            os.replace(temporary, entry)
            return json.loads(text), False
        finally:
            fcntl.flock(lock, fcntl.LOCK_UN)
