"""Plain benches at the corner crossings"""

import argparse
import math
import re
import shlex
import subprocess
import sys
import time

from . import kit, records
from .bench import MeasurementError, fail, say
from .ngspice import SimulationError, run_batch

OUTPUT = "doc/data/crossings.csv"
LIMITS = "signoff/nipdrive.limits.toml"

# Crossings of the specification's ranges that the five corners leave out
CROSSINGS = {
    "ff_hot_lv": {"process": "ff", "vdd": 1.71, "temp": 125},
    "ff_hot_hv": {"process": "ff", "vdd": 1.89, "temp": 125},
    "ss_cold_hv_high": {"process": "ss", "vdd": 1.89, "temp": -40, "res": "high", "cap": "high"},
    "tt_high": {"process": "tt", "vdd": 1.8, "temp": 27, "res": "high", "cap": "high"},
    "tt_low": {"process": "tt", "vdd": 1.8, "temp": 27, "res": "low", "cap": "low"},
    "sf": {"process": "sf", "vdd": 1.8, "temp": 27},
    "fs": {"process": "fs", "vdd": 1.8, "temp": 27},
    "sf_hot_lv": {"process": "sf", "vdd": 1.71, "temp": 125},
    "sf_hot_hv": {"process": "sf", "vdd": 1.89, "temp": 125},
    "fs_hot_lv": {"process": "fs", "vdd": 1.71, "temp": 125},
    "fs_hot_hv": {"process": "fs", "vdd": 1.89, "temp": 125},
}

# Crossings that make crossings runs by default; the skewed hot ones are for the off current alone
DEFAULT_CROSSINGS = ["ff_hot_lv", "ff_hot_hv", "ss_cold_hv_high", "tt_high", "tt_low", "sf", "fs"]

COLUMNS = ("corner", "process", "vdd", "temp", "passives", "bench", "figure", "value", "row", "limit", "row_corners", "verdict", "status")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER}|failed)(?:,\S*)?(?:\s|$)", re.M)
INCLUDE = re.compile(r"^\.include\s+\"?\$ROOT/([^\s\"]+)\"?\s*$", re.I)


def figures(text):
    """{name: value} of the lines 'name = number' in a log, the last of each name.

    A measure that ngspice reports as failed raises, because its old value
    would otherwise stand.
    """
    found = {}
    for name, value in FIGURE.findall(text):
        if value == "failed":
            raise MeasurementError(f"the measure {name} failed")
        found[name.lower()] = float(value)
    if failed := re.findall(r"^\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)", text, re.M | re.I):
        names = sorted({first or second for first, second in failed})
        raise MeasurementError(f"the measure {', '.join(names)} failed")
    return found


def benches(root):
    """(name, deck path, post command) of every plain deck that signoff runs."""
    found = []
    for entry in kit._toml(root / kit.CONFIGURATION).get("bench", []):
        if "deck" in entry:
            found.append((entry["name"], root / entry["deck"], entry.get("post", "")))
    if not found:
        raise kit.SetupError(f"{kit.CONFIGURATION} lists no deck bench")
    return found


def rows_of_limits(root):
    """Every [[spec]] row of the configuration and the limits file."""
    found = []
    for name in (kit.CONFIGURATION, LIMITS):
        found += kit._toml(root / name).get("spec", [])
    if not found:
        raise kit.SetupError(f"no [[spec]] row in {kit.CONFIGURATION} or {LIMITS}")
    return found


def deck_text(text, setup):
    """A deck as signoff runs it: models and leaf cells first, then the upper levels, then the deck with $ROOT expanded.

    The deck's own includes of the fixture, the amplifier and listed cells
    are dropped, because the leaf cells and the upper levels already hold them.
    """
    root = setup.root
    covered = {(root / name).resolve() for name in (kit.FIXTURE, kit.AMPLIFIER)}
    covered |= {path.resolve() for path in setup.upper_levels}
    covered |= {path.resolve() for _, paths, _ in kit.leaf_cells(root) for path in paths}
    lines = text.split("\n")
    if not lines[0].startswith("*"):
        raise ValueError("the deck does not begin with a title line")
    body = []
    for line in lines[1:]:
        if match := INCLUDE.match(line.strip()):
            if (root / match[1]).resolve() in covered:
                continue
            if not (root / match[1]).is_file():
                raise kit.SetupError(f"the deck includes $ROOT/{match[1]}, which does not exist")
        body.append(line.replace("$ROOT", str(root)))
    return "\n".join([lines[0], setup.includes(), *body]) + "\n"


def post_figures(command, raws, setup, timeout):
    """Run a post command on the deck's run and return its figures.

    A deck with one raw file hands its path to the command. One that writes
    several leaves the command to find them in SIGNOFF_DIR, with the supply in
    SIGNOFF_VDD, as signoff sets them.
    """
    words = shlex.split(command)
    if words[0] in ("python3", "python"):
        words[0] = sys.executable
    arguments = [str(raws[0])] if len(raws) == 1 else []
    environment = setup.environment | {"SIGNOFF_DIR": str(setup.folder), "SIGNOFF_VDD": f"{setup.vdd:g}"}
    done = subprocess.run([*words, *arguments], cwd=setup.root, env=environment, capture_output=True, text=True, timeout=timeout)
    (setup.folder / "post.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise MeasurementError(f"{command} exited with {done.returncode}: {done.stderr.strip()[-200:]}")
    return figures(done.stdout)


def run_bench(setup, bench, deck, post, timeout=1800):
    """Figures of one plain deck, and of its post command, at the setup's corner."""
    path = setup.folder / "run.sp"
    path.write_text(deck_text(deck.read_text(), setup))
    started = time.monotonic()
    log = run_batch(path, setup.folder, setup.environment, timeout)
    found = figures(log)
    if post:
        raws = re.findall(r"^write\s+(\S+\.raw)", deck.read_text(), re.M)
        if not raws:
            raise ValueError(f"{deck.name} has a post command but writes no raw file")
        found |= post_figures(post, [setup.folder / name for name in raws], setup, timeout)
    if not found:
        raise MeasurementError(f"{bench} printed no figure (see {setup.folder / 'run.log'})")
    say(f"crossings: {setup.corner} {bench}, {len(found)} figures in {time.monotonic() - started:.0f} s")
    return found


def judge(bench, name, value, limits):
    """One (row, limit, row corners, verdict) for each limit row on bench.name, or one empty one."""
    found = []
    for row in limits:
        if row.get("figure", "").lower() != f"{bench}.{name}":
            continue
        low, high = row.get("min"), row.get("max")
        limit = " and ".join(text for text in (f"min {low}" if low is not None else "", f"max {high}" if high is not None else "") if text)
        meets = math.isfinite(value) and (low is None or value >= low) and (high is None or value <= high)
        scope = " ".join(row.get("corners", [])) or "every"
        verdict = ("meets" if meets else "misses") + (" (stretch)" if row.get("stretch") else "")
        found.append((row["name"], f"{limit} {row.get('unit', '')}".strip(), scope, verdict))
    return found or [("", "", "", "")]


def record(corner_name, corner, bench, found, limits):
    case = {"corner": corner_name, "process": corner["process"], "vdd": corner["vdd"], "temp": corner["temp"],
            "passives": corner.get("res", "typ"), "bench": bench}
    rows = []
    for name, value in found.items():
        for row, limit, scope, verdict in judge(bench, name, value, limits):
            rows.append(case | {"figure": name, "value": value, "row": row, "limit": limit, "row_corners": scope,
                                "verdict": verdict, "status": "ok"})
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nipdrive.crossings", description="Each plain bench once at every corner crossing.")
    parser.add_argument("--corners", nargs="+", default=DEFAULT_CROSSINGS, choices=list(CROSSINGS))
    parser.add_argument("--benches", nargs="+", help="bench names (default: every deck bench of the configuration)")
    parser.add_argument("--output", default=OUTPUT)
    parser.add_argument("--make-target", default="crossings", help="make target that the record's first line names")
    options = parser.parse_args(argv)
    try:
        root = kit.project_root()
        limits = rows_of_limits(root)
        chosen = [entry for entry in benches(root) if not options.benches or entry[0] in options.benches]
        if options.benches and (unknown := set(options.benches) - {entry[0] for entry in chosen}):
            raise kit.SetupError(f"no deck bench {', '.join(sorted(unknown))}")
        text, circuit = records.snapshot(root)
        rows = []
        for corner_name in options.corners:
            corner = CROSSINGS[corner_name]
            for bench, deck, post in chosen:
                setup = kit.standalone(f"crossings/{bench}", corner_name, root=root, corner=corner, netlist=text)
                try:
                    rows += record(corner_name, corner, bench, run_bench(setup, bench, deck, post), limits)
                except records.CASE_ERRORS as error:
                    reason = " ".join(str(error).split())[:300]
                    say(f"crossings: {corner_name} {bench} failed, {reason}")
                    rows += [{"corner": corner_name, "process": corner["process"], "vdd": corner["vdd"], "temp": corner["temp"],
                              "passives": corner.get("res", "typ"), "bench": bench, "status": f"failed: {reason}"}]
        benches_named = f" --benches {' '.join(options.benches)}" if options.benches else ""
        command = (f"make {options.make_target} (python3 -m nipdrive.crossings --corners {' '.join(options.corners)}"
                   f"{benches_named} --output {options.output})")
        records.write(root / options.output, command, COLUMNS, rows, "plain decks run as signoff runs them", circuit)
    except (kit.SetupError, MeasurementError, SimulationError, ValueError) as error:
        fail(str(error))

    # Report misses and failures
    for row in rows:
        if row["status"] != "ok" or row["verdict"].startswith("misses"):
            say(f"crossings: {row['corner']} {row['bench']} {row.get('figure', '')} {row.get('value', '')} "
                f"{row.get('verdict', '')} {row.get('limit', '')} {row['status'] if row['status'] != 'ok' else ''}".rstrip())
    if failed := sorted({f"{row['corner']} {row['bench']}" for row in rows if row["status"] != "ok"}):
        fail(f"{len(failed)} runs failed: {', '.join(failed)}")


if __name__ == "__main__":
    main()
