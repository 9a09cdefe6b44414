"""Secant and stepped P1dB searches side by side"""

import argparse
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

from . import kit, records
from .bench import MeasurementError, fail, say

CORNERS = ("tt", "ss_cold_hv")
SEARCHES = ("stepped", "secant")
OUTPUT = "doc/data/compress_compare.csv"
FIGURES = ("op1db_dbm", "ip1db_dbm", "vds_peak_v", "vgd_peak_v", "vgs_peak_v", "pdc_mw", "pae_pct", "transients", "cpu_s")
COLUMNS = ("corner", "search", *FIGURES, "wall_s", "op1db_change_db", "vds_change_mv", "cpu_share", "status")
OP1DB_TOLERANCE_DB = 0.1
VDS_TOLERANCE_MV = 5.0
CPU_SHARE = 0.5
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)


def figures(text):
    """The bench's printed figures; a missing one voids the run."""
    found = {name: float(value) for name, value in FIGURE.findall(text)}
    if missing := [name for name in FIGURES if name not in found]:
        raise MeasurementError(f"the bench printed no {', '.join(missing)}")
    return {name: found[name] for name in FIGURES}


def run(root, corner, search, view):
    """One compress run as signoff would start it, with its own run folder."""
    command = [sys.executable, "-m", "nipdrive.compress", "--corner", corner, "--view", view, "--search", search]
    say(f"compress-compare: starting {search} at {corner}")
    started = time.monotonic()
    done = subprocess.run(command, cwd=root, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    wall = time.monotonic() - started

    # Keep the bench's output beside its run
    name = "compress" if search == "secant" else f"compress-{search}"
    folder = root / "build" / "nipdrive" / (name if view == "schematic" else f"{name}-{view}") / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "compress.out").write_text(done.stdout + done.stderr)
    if done.returncode:
        reason = (done.stderr.strip().splitlines() or [f"exit {done.returncode}"])[-1]
        raise MeasurementError(f"{search} at {corner} failed: {reason}")
    found = figures(done.stdout)
    say(f"compress-compare: {search} at {corner}, OP1dB {found['op1db_dbm']:.4f} dBm, V_DS {found['vds_peak_v']:.4f} V, "
        f"{found['transients']:.0f} transients, {found['cpu_s']:.0f} s CPU, {wall:.0f} s wall")
    return found | {"wall_s": wall}


def judge(rows):
    """Add the secant run's departures from the stepped one, and return what misses."""
    misses = []
    by_case = {(row["corner"], row["search"]): row for row in rows}
    for row in rows:
        if row["search"] != "secant":
            continue
        stepped = by_case.get((row["corner"], "stepped"))
        if row["status"] != "ok" or not stepped or stepped["status"] != "ok":
            misses.append(f"{row['corner']} has no pair of finished runs")
            continue
        row["op1db_change_db"] = row["op1db_dbm"] - stepped["op1db_dbm"]
        row["vds_change_mv"] = 1e3 * (row["vds_peak_v"] - stepped["vds_peak_v"])
        row["cpu_share"] = row["cpu_s"] / stepped["cpu_s"]
        if abs(row["op1db_change_db"]) > OP1DB_TOLERANCE_DB:
            misses.append(f"{row['corner']} P1dB moves {row['op1db_change_db']:+.4f} dB")
        if abs(row["vds_change_mv"]) > VDS_TOLERANCE_MV:
            misses.append(f"{row['corner']} peak V_DS moves {row['vds_change_mv']:+.2f} mV")

    # Compare the longest corner of each search
    finished = [row for row in rows if row["status"] == "ok"]
    longest = {search: max((row["cpu_s"] for row in finished if row["search"] == search), default=None) for search in SEARCHES}
    if None in longest.values():
        misses.append("a search has no finished run")
    elif longest["secant"] > CPU_SHARE * longest["stepped"]:
        misses.append(f"the secant search's longest corner takes {longest['secant']:.0f} s CPU against {longest['stepped']:.0f} s")
    return misses, longest


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nipdrive.compresscompare",
                                     description="P1dB, peak V_DS and CPU of the secant and stepped compress searches in one run.")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--view", choices=kit.VIEWS, default="extracted")
    parser.add_argument("-j", "--jobs", type=int, default=2, help="runs at once")
    options = parser.parse_args(argv)
    try:
        root = kit.project_root()
        circuit = records.revision(root)
        cases = [(corner, search) for corner in options.corners for search in SEARCHES]
        with ThreadPoolExecutor(max(1, options.jobs)) as pool:
            futures = [pool.submit(records.attempt, f"compress-compare {search} {corner}", {"corner": corner, "search": search},
                                   lambda corner=corner, search=search: run(root, corner, search, options.view))
                       for corner, search in cases]
            rows = [future.result() for future in futures]
        misses, longest = judge(rows)

        view = "extracted core" if options.view == "extracted" else "schematic transistors"
        command = f"make compress-compare (python3 -m nipdrive.compresscompare --corners {' '.join(options.corners)} -j {options.jobs})"
        note = (f"both searches in one run on one machine, {options.jobs} at once, cpu_s as the bench prints it (ngspice and Python), "
                f"changes and cpu_share of the secant run against the stepped one")
        records.write(root / OUTPUT, command, COLUMNS, rows, note, circuit, view=view)
    except (kit.SetupError, MeasurementError, ValueError, KeyError) as error:
        fail(str(error))

    # Report the longest corners and what misses
    if None not in longest.values():
        say(f"compress-compare: longest corner {longest['secant']:.0f} s CPU secant against {longest['stepped']:.0f} s stepped, "
            f"{longest['secant'] / longest['stepped']:.2f} of it")
    if misses:
        fail("compress-compare: " + "; ".join(misses))


if __name__ == "__main__":
    main()
