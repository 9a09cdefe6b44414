"""CPU of every bench on the per-finger and merged core netlists"""

import argparse
import subprocess
import tomllib

from . import kit, records
from .bench import MeasurementError, fail, say
from .mergecompare import NETLISTS, clean, configurations, cpu_seconds, logs, write

FOLDER = "build/cpu-compare"
OUTPUT = "doc/data/cpu_compare.csv"
SHARE = 0.25
COLUMNS = ("bench", "per_finger_runs", "merged_runs", "per_finger_cpu_s", "merged_cpu_s", "share", "status")


def benches(root):
    names = [entry["name"] for entry in tomllib.loads((root / kit.CONFIGURATION).read_text()).get("bench", [])]
    if not names:
        raise MeasurementError(f"{kit.CONFIGURATION} has no [[bench]]")
    return names


def simulate(root, configuration, names, out, jobs):
    """Every bench at each row's corners and samples, as signoff run takes them; a missed row does not void the CPU."""
    command = ["signoff", "sim", str(configuration.relative_to(root)), *names, "-j", str(jobs), "--out", str(out.relative_to(root))]
    say(f"cpu-compare: {' '.join(command)}")
    done = subprocess.run(command, cwd=root, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    out.mkdir(parents=True, exist_ok=True)
    (out.parent / f"{out.name}.log").write_text(done.stdout + done.stderr)
    say(f"cpu-compare: signoff sim exited with {done.returncode}")


def bench_cpu(out, bench):
    """Number of runs of a bench and their CPU seconds added up; a run that printed none voids the bench."""
    folders = sorted(path for path in (out / "spec" / bench).glob("*") if path.is_dir())
    if not folders:
        raise MeasurementError(f"{bench} has no run under {out / 'spec'}")
    return len(folders), sum(cpu_seconds(logs(folder), folder) for folder in folders)


def row(bench, found):
    """A bench's row from the runs of both netlists, or the bench marked failed."""
    entry = {"bench": bench}
    try:
        for netlist in NETLISTS:
            entry[f"{netlist}_runs"], entry[f"{netlist}_cpu_s"] = found[netlist](bench)
    except MeasurementError as error:
        say(f"cpu-compare: {bench} failed, {error}")
        return entry | {"status": f"failed: {error}"}
    if entry["per_finger_cpu_s"] > 0:
        entry["share"] = entry["merged_cpu_s"] / entry["per_finger_cpu_s"]
    return entry | {"status": "ok"}


def total(rows):
    finished = [entry for entry in rows if entry["status"] == "ok"]
    entry = {"bench": "all", "status": "ok" if len(finished) == len(rows) else "incomplete"}
    for netlist in NETLISTS:
        entry[f"{netlist}_runs"] = sum(one[f"{netlist}_runs"] for one in finished)
        entry[f"{netlist}_cpu_s"] = sum(one[f"{netlist}_cpu_s"] for one in finished)
    if entry["per_finger_cpu_s"] > 0:
        entry["share"] = entry["merged_cpu_s"] / entry["per_finger_cpu_s"]
    return entry


def judge(whole):
    """What misses in the total row: a bench without CPU, or a merged run over SHARE of the per-finger one."""
    if whole["status"] != "ok":
        return "a bench has no CPU on both netlists; its row says why"
    if whole["merged_cpu_s"] > SHARE * whole["per_finger_cpu_s"]:
        return (f"the merged run took {whole['merged_cpu_s']:.0f} s of CPU, over {SHARE:g} of the per-finger "
                f"{whole['per_finger_cpu_s']:.0f} s")
    return ""


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nipdrive.cpucompare",
                                     description="CPU of every bench of the models configuration at every corner and sample, "
                                                 "on Magic's per-finger core and on the merged one.")
    parser.add_argument("--benches", nargs="+", help="default: every bench of the configuration")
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
        names = options.benches or benches(root)
        folder = root / FOLDER
        paths = configurations(root, folder, target="make cpu-compare")

        # Run both netlists, one after the other, each on the same cores
        for netlist in NETLISTS:
            simulate(root, paths[netlist], names, folder / netlist, options.jobs)
        found = {netlist: (lambda bench, out=folder / netlist: bench_cpu(out, bench)) for netlist in NETLISTS}
        rows = [row(bench, found) for bench in names]
        rows.append(total(rows))
        for entry in rows:
            if entry["status"] == "ok":
                say(f"cpu-compare: {entry['bench']}, {entry['per_finger_runs']} runs, {entry['per_finger_cpu_s']:.0f} s per-finger, "
                    f"{entry['merged_cpu_s']:.0f} s merged, {records.cell(entry.get('share'))} of it")

        chosen = f" --benches {' '.join(names)}" if options.benches else ""
        command = (f"make cpu-compare (python3 -m nipdrive.cpucompare{chosen} -j {options.jobs}, signoff sim {FOLDER}/NETLIST.toml "
                   f"{' '.join(names)} -j {options.jobs})")
        note = ("per_finger is Magic's netlist and merged the one signed off, each in a copy of the models configuration, every row's "
                "corners and samples; cpu_s adds ngspice's analysis time of each deck run and each command's own cpu_s")
        write(output, command, COLUMNS, rows, note, circuit, recorded)
    except (kit.SetupError, MeasurementError, OSError, ValueError) as error:
        fail(f"cpu-compare: {error}")

    if miss := judge(rows[-1]):
        fail(f"cpu-compare: {miss}")


if __name__ == "__main__":
    main()
