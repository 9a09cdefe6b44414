"""Replica ratio with the drawn diffusion lengths"""

import argparse
import re

from . import kit, records
from .bench import MeasurementError, fail, say
from .crossings import run_bench

OUTPUT = "doc/data/sa_sb.csv"
CORNER = "tt"
COLUMNS = ("case", "cs_sa_um", "cs_sb_um", "cg_sa_um", "replica_cs_sa_um", "replica_cg_sa_um", "sd_um",
           "icore_p_ma", "icore_n_ma", "ratio_p", "ratio_n", "vds_error_mv", "iref_ua", "status")

# Drawn: a CS unit's outer finger lies 0.79 um inside its diffusion end, beyond one dummy finger, and
# its inner finger faces the row's other unit, 7.03 um away. The CG rows and the replica CG have one
# dummy at each end (0.79 um), the replica CS seven (3.67 um). Gates are 0.33 um apart.
SD_UM = 0.33
DRAWN = {"cs_sa_um": 0.79, "cs_sb_um": 7.03, "cg_sa_um": 0.79, "replica_cs_sa_um": 3.67, "replica_cg_sa_um": 0.79,
         "sd_um": SD_UM}
NONE = {name: 0 for name in DRAWN}

# One-finger dummies with rings of their own leave every edge finger 0.31 um from its diffusion end
APART = {name: 0.31 for name in DRAWN} | {"sd_um": SD_UM}
GROUPS = {"cs": ("xcs_p1", "xcs_n1", "xcs_n2", "xcs_p2"), "cg": ("xcg_p", "xcg_n"), "replica_cs": ("xrep_cs",),
          "replica_cg": ("xrep_cg",)}


def with_lengths(text, lengths):
    """The leaf cells with sa, sb and sd on the CS, CG and replica devices."""
    per_device = {}
    for group, names in GROUPS.items():
        sa = lengths[f"{group}_sa_um"]
        sb = lengths.get(f"{group}_sb_um", sa)
        per_device |= {name: (sa, sb) for name in names}
    found = set()
    lines = text.split("\n")
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0].lower() in per_device:
            if re.search(r"\bs[abd]\s*=", line, re.I):
                raise ValueError(f"{words[0]} already gives sa, sb or sd")
            sa, sb = per_device[words[0].lower()]
            lines[index] = f"{line} sa={sa:g} sb={sb:g} sd={lengths['sd_um']:g}"
            found.add(words[0].lower())
    if missing := sorted(set(per_device) - found):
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

        # Run the schematic as it is, with the drawn lengths, and with dummies in diffusions of their own
        cases = [("none", NONE, text), ("drawn", DRAWN, with_lengths(text, DRAWN)),
                 ("dummies_apart", APART, with_lengths(text, APART))]
        for name, lengths, netlist in cases:
            say(f"sa-sb: idle at {CORNER}, {name}")
            rows.append(records.attempt(f"sa-sb {name}", {"case": name, **lengths}, lambda: idle(name, netlist, root)))
        note = f"idle bench at {CORNER}, sa sb sd on the CS, CG and replica devices, sb equal to sa but for the CS units"
        records.write(root / options.output, "make sa-sb (python3 -m nipdrive.sasb)", COLUMNS, rows, note, circuit)
    except (kit.SetupError, MeasurementError, ValueError) as error:
        fail(str(error))
    failed = [row["case"] for row in rows if row["status"] != "ok"]
    if failed:
        fail(f"{', '.join(failed)} failed; their rows say why")


if __name__ == "__main__":
    main()
