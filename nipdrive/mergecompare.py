"""Per-finger and merged core netlists side by side"""

import argparse
import re
import subprocess
from pathlib import Path

import numpy as np

from . import kit, records
from .bench import MeasurementError, fail, say

NETLISTS = ("per_finger", "merged")
MERGED_LINE = 'extracted = "build/extracted/nipdrive_core_merged.spice"'
FOLDER = "build/merge-compare"
OUTPUT = "doc/data/merge_compare.csv"
BENCHES = ("carrier", "idle", "kick")
SAMPLES = 20
SPREADS = {"idle": ("ratio_p", "ratio_n"), "twotone": ("asym_db",)}
COLUMNS = ("bench", "case", "quantity", "per_finger", "merged", "change", "agrees")

# The idle bench has no row with samples, so the copies give it two that gate nothing
SAMPLE_ROWS = "".join(f"""
[[spec]]
name = "merge_compare_{name}"
figure = "idle.{name}"
min = 10.45
max = 11.55
stretch = true
samples = {SAMPLES}
about = "Side current over iref over mismatch samples, for make merge-compare"
""" for name in SPREADS["idle"])

# A ring on a settled node is the solver's noise once it lies under ngspice's vntol (1 uV), and two runs of
# different matrices print different noise there, so rings under that floor on both netlists count as equal
NOISE_FLOORS = {"idle.ring_out": 1e-6, "idle.ring_cm": 1e-6, "idle.ring_mv": 1e-3}

PRINTED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)", re.M)
ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = (\S+)$", re.M)
EQUATIONS = re.compile(r"^Circuit Equations = (\d+)$", re.M)
SUMMARY = re.compile(r"^(\w+) (\w+): (\w+=.*)$", re.M)
SAMPLE = re.compile(r"^tt_sample_(\d+)$")


def configurations(root, folder, extra="", target="make merge-compare"):
    """Copies of the models configuration with Magic's per-finger core and with the merged one, by netlist."""
    source = root / kit.CONFIGURATION
    text = source.read_text()
    if len(re.findall(rf"(?m)^{re.escape(MERGED_LINE)}$", text)) != 1:
        raise MeasurementError(f"{kit.CONFIGURATION} has no single line {MERGED_LINE}")
    folder.mkdir(parents=True, exist_ok=True)
    paths = {}
    for netlist in NETLISTS:
        body = text if netlist == "merged" else re.sub(rf"(?m)^{re.escape(MERGED_LINE)}\n", "", text)
        core = "the merged core" if netlist == "merged" else "Magic's per-finger core (no extracted key)"
        heading = f"# made by: {target}, a copy of {kit.CONFIGURATION} on {core}\n"
        paths[netlist] = folder / f"{netlist}.toml"
        paths[netlist].write_text(heading + body + extra)
    return paths


def simulate(root, configuration, benches, out, samples, jobs):
    """One signoff sim of the benches at tt; its printout, which a failed row does not void."""
    command = ["signoff", "sim", str(configuration.relative_to(root)), *benches, "--corner", "tt", "--samples", str(samples),
               "-j", str(jobs), "--out", str(out.relative_to(root))]
    say(f"merge-compare: {' '.join(command)}")
    done = subprocess.run(command, cwd=root, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    out.mkdir(parents=True, exist_ok=True)
    (out.parent / f"{out.name}.log").write_text(done.stdout + done.stderr)
    if done.returncode and not re.search(r"^row ", done.stdout, re.M):
        raise MeasurementError(f"signoff sim exited with {done.returncode}: {(done.stdout + done.stderr).strip()[-300:]}")
    return done.stdout


def logs(folder):
    """The text that a run printed: its deck's log and post, or its command's log."""
    parts = [folder / name for name in ("run.log", "post.log", "command.log")]
    if not any(path.is_file() for path in parts):
        raise MeasurementError(f"{folder} holds no run.log or command.log")
    return "\n".join(path.read_text(errors="replace") for path in parts if path.is_file())


def printed(text):
    """Every 'name = number' that a run printed, the last of each name, as text."""
    return {name.lower(): value for name, value in PRINTED.findall(text)}


def cpu_seconds(text, where):
    """ngspice's analysis time of a deck, summed over its runs, or a command's own cpu_s."""
    if times := ANALYSIS.findall(text):
        return sum(map(float, times))
    if "cpu_s" in (figures := printed(text)):
        return float(figures["cpu_s"])
    raise MeasurementError(f"{where} printed no analysis time and no cpu_s")


def equations(text, where):
    found = EQUATIONS.findall(text)
    if not found:
        raise MeasurementError(f"{where} printed no 'Circuit Equations'")
    return int(found[-1])


def summary(stdout, bench):
    """The figures that signoff sim printed for a bench at tt, as it printed them."""
    for name, corner, pairs in SUMMARY.findall(stdout):
        if name == bench and corner == "tt":
            figures = dict(pair.partition("=")[::2] for pair in pairs.split(", "))
            if not all(figures.values()):
                raise MeasurementError(f"{bench} at tt: can't read '{pairs[:200]}'")
            return figures
    raise MeasurementError(f"signoff sim printed no figures of {bench} at tt")


def nominal(out, stdout, bench):
    """CPU, circuit equations and figures of a bench at tt, both as signoff printed them and in full."""
    folder = out / "spec" / bench / "tt"
    text = logs(folder)
    found = {"cpu_s": cpu_seconds(text, folder), "figures": summary(stdout, bench), "full": printed(text)}
    if "cpu_s" not in found["full"]:
        found["equations"] = equations(text, folder)
    return found


def samples(out, bench, names):
    """Each name's value in every mismatch sample of a bench at tt, by sample."""
    found = {}
    for folder in sorted((out / "spec" / bench).glob("tt_sample_*")):
        if not (number := SAMPLE.match(folder.name)):
            continue
        figures = printed(logs(folder))
        if missing := [name for name in names if name not in figures]:
            raise MeasurementError(f"{folder} printed no {', '.join(missing)}")
        found[int(number[1])] = {name: float(figures[name]) for name in names}
    return found


def spread(values):
    """Mean, sample sigma, least and largest."""
    values = np.asarray(values, float)
    if len(values) < 2:
        raise MeasurementError(f"{len(values)} samples have no spread")
    return {"mean": float(values.mean()), "sigma": float(values.std(ddof=1)), "min": float(values.min()), "max": float(values.max())}


def change(first, second):
    try:
        return float(second) - float(first)
    except (TypeError, ValueError):
        return None


def agreement(bench, name, values):
    """'yes' for figures printed alike, 'under vntol' for two rings under their noise floor, else 'no'."""
    if None not in values and values[0] == values[1]:
        return "yes"
    floor = NOISE_FLOORS.get(f"{bench}.{name}")
    try:
        quiet = floor is not None and all(abs(float(value)) < floor for value in values)
    except (TypeError, ValueError):
        quiet = False
    return "under vntol" if quiet else "no"


def nominal_rows(results):
    """Rows of CPU, equations and every printed figure of each bench at tt, and the figures that differ."""
    rows, differ = [], []
    for bench in BENCHES:
        sides = [results[netlist][bench] for netlist in NETLISTS]
        rows.append({"bench": bench, "case": "tt", "quantity": "cpu_s", "per_finger": sides[0]["cpu_s"], "merged": sides[1]["cpu_s"],
                     "change": sides[1]["cpu_s"] - sides[0]["cpu_s"]})
        if "equations" in sides[0] and "equations" in sides[1]:
            rows.append({"bench": bench, "case": "tt", "quantity": "circuit_equations", "per_finger": sides[0]["equations"],
                         "merged": sides[1]["equations"], "change": sides[1]["equations"] - sides[0]["equations"]})

        # Compare each figure as signoff printed it, with the change in the bench's own print
        names = list(dict.fromkeys([*sides[0]["figures"], *sides[1]["figures"]]))
        for name in names:
            values = [side["figures"].get(name) for side in sides]
            agrees = agreement(bench, name, values)
            if agrees == "no":
                differ.append(f"{bench}.{name} {values[0]} against {values[1]}")
            rows.append({"bench": bench, "case": "tt", "quantity": name, "per_finger": values[0], "merged": values[1],
                         "change": change(*(side["full"].get(name.lower()) for side in sides)), "agrees": agrees})
    return rows, differ


def spread_rows(found, count):
    rows = []
    for bench, names in SPREADS.items():
        for name in names:
            figures = {netlist: spread([sample[name] for sample in found[netlist][bench].values()]) for netlist in NETLISTS}
            runs = {netlist: len(found[netlist][bench]) for netlist in NETLISTS}
            if set(runs.values()) != {count}:
                raise MeasurementError(f"{bench} ran {runs['per_finger']} and {runs['merged']} samples, not {count} each")
            for statistic in ("mean", "sigma", "min", "max"):
                values = [figures[netlist][statistic] for netlist in NETLISTS]
                rows.append({"bench": bench, "case": f"tt, {count} samples", "quantity": f"{name} {statistic}", "per_finger": values[0],
                             "merged": values[1], "change": values[1] - values[0]})
    return rows


def write(output, command, columns, rows, note, circuit, recorded):
    """A comparison record of the two core netlists, marked clean when it goes under doc/data."""
    records.write(output, command, columns, rows, note, circuit + (", clean tree" if recorded else ""),
                  view="nipdrive_core extracted with capacitance")


def clean(root):
    done = subprocess.run(["git", "status", "--porcelain"], cwd=root, capture_output=True, text=True)
    return done.returncode == 0 and not done.stdout.strip()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nipdrive.mergecompare",
                                     description="CPU, circuit equations and figures of carrier, idle and kick at tt on Magic's "
                                                 "per-finger core and on the merged one, and the spreads over mismatch samples.")
    parser.add_argument("--samples", type=int, default=SAMPLES, help="mismatch samples of idle and twotone at tt; 0 leaves them out")
    parser.add_argument("-j", "--jobs", type=int, default=3, help="cores for each signoff sim")
    parser.add_argument("--output", default=OUTPUT)
    options = parser.parse_args(argv)
    try:
        root = kit.project_root()
        output = (root / options.output).resolve()
        recorded = output.is_relative_to(root / "doc" / "data")
        if recorded and not clean(root):
            raise MeasurementError(f"the tree has local changes, so {options.output} can't be recorded; commit first")
        circuit = records.revision(root)
        folder = root / FOLDER
        paths = configurations(root, folder, SAMPLE_ROWS)

        # Run both netlists, one after the other, each on the same cores
        # signoff sim gives every bench named with --samples N its samples, so those with no spread run apart.
        results, found = {}, {}
        for netlist in NETLISTS:
            out = folder / netlist
            stdout = simulate(root, paths[netlist], BENCHES, out, 0, options.jobs)
            results[netlist] = {bench: nominal(out, stdout, bench) for bench in BENCHES}
            if options.samples:
                out = folder / f"{netlist}-samples"
                simulate(root, paths[netlist], list(SPREADS), out, options.samples, options.jobs)
                found[netlist] = {bench: samples(out, bench, names) for bench, names in SPREADS.items()}
        rows, differ = nominal_rows(results)
        if options.samples:
            rows += spread_rows(found, options.samples)

        # Report the shares and the spreads
        for row in rows:
            if row["quantity"] in ("cpu_s", "circuit_equations") or row["case"] != "tt":
                say(f"merge-compare: {row['bench']} {row['case']} {row['quantity']}: per-finger {records.cell(row['per_finger'])}, "
                    f"merged {records.cell(row['merged'])}")

        sampled = f" and {' '.join(SPREADS)} --corner tt --samples {options.samples}" if options.samples else ""
        command = (f"make merge-compare (python3 -m nipdrive.mergecompare --samples {options.samples} -j {options.jobs}, signoff sim "
                   f"{FOLDER}/NETLIST.toml {' '.join(BENCHES)} --corner tt --samples 0{sampled})")
        note = ("per_finger is Magic's netlist and merged the one signed off, each in a copy of the models configuration; "
                "figures as signoff sim printed them, change in the bench's own print; cpu_s is ngspice's analysis time of a deck")
        write(output, command, COLUMNS, rows, note, circuit, recorded)
    except (kit.SetupError, MeasurementError, OSError, ValueError) as error:
        fail(f"merge-compare: {error}")
    if differ:
        fail("merge-compare: figures differ between the netlists: " + "; ".join(differ))


if __name__ == "__main__":
    main()
