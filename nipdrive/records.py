"""Recorded runs as CSV"""

import csv
import math
import subprocess

from . import kit
from .bench import MeasurementError, say
from .ngspice import SimulationError
from .rawfile import MissingVector

VIEW = "schematic transistors"

# Errors that void one case of a sweep but not the cases after it
CASE_ERRORS = (kit.SetupError, SimulationError, MeasurementError, MissingVector, ValueError, subprocess.TimeoutExpired)


def attempt(label, case, measure):
    """The case's row from measure(), or the case marked failed with the reason.

    A failed case is kept as a row, so that the record shows every case that
    was asked for.
    """
    try:
        figures = measure()
    except CASE_ERRORS as error:
        reason = " ".join(str(error).split())[:300] or type(error).__name__
        say(f"{label}: failed, {reason}")
        return {**case, "status": f"failed: {reason}"}
    return {**case, **figures, "status": "ok"}


def cell(value):
    if value is None:
        return ""
    if isinstance(value, float):
        if math.isinf(value):
            return "inf" if value > 0 else "-inf"
        if not math.isfinite(value):
            return "nan"
        return f"{value:.4f}" if 1e-2 <= abs(value) < 1e5 else f"{value:.5g}"
    return str(value)


def revision(root):
    """The commit that the circuit and benches come from, and which folders that can move a figure hold local changes."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True, check=True).stdout.strip()
        changed = [folder for folder in ("circuit", "benches", "layout", "models", "nipdrive", "signoff")
                   if subprocess.run(["git", "status", "--porcelain", folder], cwd=root, capture_output=True, text=True,
                                     check=True).stdout.strip()]
    except (OSError, subprocess.CalledProcessError):
        return "circuit of no known commit"
    return f"circuit at {commit}" + "".join(f", local changes in {folder}/" for folder in changed)


def snapshot(root):
    """The leaf cells and their commit, read once so that every case of a record runs the same circuit."""
    return kit.netlist_text(root), revision(root)


def write(path, command, columns, rows, note="", circuit="", view=VIEW):
    """A CSV whose first line is a comment with the command that made it, the view and the circuit's commit."""
    path.parent.mkdir(parents=True, exist_ok=True)
    parts = [command, view, circuit, note]
    with open(path, "w", newline="") as stream:
        stream.write("# made by: " + ", ".join(part for part in parts if part) + "\n")
        table = csv.writer(stream)
        table.writerow(columns)
        for row in rows:
            unknown = set(row) - set(columns)
            if unknown:
                raise ValueError(f"row has columns the record lacks: {', '.join(sorted(unknown))}")
            table.writerow([cell(row.get(name)) for name in columns])
    say(f"wrote {path}")


def read(path):
    """The comment line and the rows of a record, for checks and later sweeps."""
    with open(path, newline="") as stream:
        comment = stream.readline()
        if not comment.startswith("# made by: "):
            raise ValueError(f"{path} does not begin with the '# made by:' line")
        rows = list(csv.DictReader(stream))
    if not rows:
        raise ValueError(f"{path} holds no row")
    return comment.strip(), rows
