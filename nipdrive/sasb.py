"""Replica ratio with the drawn diffusion lengths"""

import argparse
import re

from . import kit, records
from .bench import MeasurementError, fail, say
from .crossings import run_bench

OUTPUT = "doc/data/sa_sb.csv"
CORNER = "tt"
COLUMNS = ("case", "sa_um", "sb_um", "sd_um", "icore_p_ma", "icore_n_ma", "ratio_p", "ratio_n", "vds_error_mv", "iref_ua", "status")

# Drawn by the generator: 0.31 um from an edge gate to the diffusion end, 0.33 um between gates
DRAWN = {"sa_um": 0.31, "sb_um": 0.31, "sd_um": 0.33}
MATCHED = ("xcs_p1", "xcs_n1", "xcs_n2", "xcs_p2", "xcg_p", "xcg_n", "xrep_cs", "xrep_cg")


def with_lengths(text, sa, sb, sd):
    """The leaf cells with sa, sb and sd on every matched multi-finger device."""
    found = set()
    lines = text.split("\n")
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0].lower() in MATCHED:
            if re.search(r"\bs[abd]\s*=", line, re.I):
                raise ValueError(f"{words[0]} already gives sa, sb or sd")
            lines[index] = f"{line} sa={sa:g} sb={sb:g} sd={sd:g}"
            found.add(words[0].lower())
    if missing := sorted(set(MATCHED) - found):
        raise ValueError(f"the leaf cells hold no {', '.join(missing)}")
    return "\n".join(lines)


def idle(name, text, root):
    setup = kit.standalone(f"sa_sb/{name}", CORNER, root=root, netlist=text)
    found = run_bench(setup, "idle", root / "benches" / "idle.sp", "")
    needed = ("icore_p", "icore_n", "ratio_p", "ratio_n", "vds_error_mv", "iref_ua")
    if missing := [key for key in needed if key not in found]:
        raise MeasurementError(f"idle printed no {', '.join(missing)}")
    return {"icore_p_ma": 1e3 * found["icore_p"], "icore_n_ma": 1e3 * found["icore_n"], "ratio_p": found["ratio_p"],
            "ratio_n": found["ratio_n"], "vds_error_mv": found["vds_error_mv"], "iref_ua": found["iref_ua"]}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nipdrive.sasb", description="Idle bench at tt with and without the drawn sa, sb and sd.")
    parser.add_argument("--output", default=OUTPUT)
    options = parser.parse_args(argv)
    rows = []
    try:
        root = kit.project_root()
        text, circuit = records.snapshot(root)

        # Run the schematic as it is, then with the drawn lengths
        cases = [("none", {"sa_um": 0, "sb_um": 0, "sd_um": 0}, text),
                 ("drawn", DRAWN, with_lengths(text, DRAWN["sa_um"], DRAWN["sb_um"], DRAWN["sd_um"]))]
        for name, lengths, netlist in cases:
            say(f"sa-sb: idle at {CORNER}, {name}")
            rows.append(records.attempt(f"sa-sb {name}", {"case": name, **lengths}, lambda: idle(name, netlist, root)))
        note = f"idle bench at {CORNER}, sa sb sd on the CS, CG and replica devices"
        records.write(root / options.output, "make sa-sb (python3 -m nipdrive.sasb)", COLUMNS, rows, note, circuit)
    except (kit.SetupError, MeasurementError, ValueError) as error:
        fail(str(error))
    failed = [row["case"] for row in rows if row["status"] != "ok"]
    if failed:
        fail(f"{', '.join(failed)} failed; their rows say why")


if __name__ == "__main__":
    main()
