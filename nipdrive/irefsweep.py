"""Bias and P1dB against the reference current"""

import argparse

from . import kit, records
from .bench import MeasurementError, fail
from .mismatch import bias_and_compression

CORNERS = ("ss_cold", "tt", "ff_cold")
VALUES_UA = (450, 500, 550)
OUTPUT = "doc/data/iref_sweep.csv"
COLUMNS = ("corner", "iset_ua", "iref_ua", "idle_p_ma", "idle_n_ma", "ratio_p", "ratio_n", "vds_error_mv",
           "op1db_dbm", "ip1db_dbm", "gain_small_db", "pdc_idle_mw", "cpu_s", "status")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nipdrive.irefsweep", description="Quiescent current, replica V_DS error and P1dB against iref.")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--iref", nargs="+", type=float, default=list(VALUES_UA), help="bench reference currents, uA")
    parser.add_argument("--output", default=OUTPUT)
    options = parser.parse_args(argv)
    try:
        root = kit.project_root()
        text, circuit = records.snapshot(root)
        rows = []
        for corner in options.corners:
            for microamps in options.iref:
                setup = kit.standalone(f"iref_sweep/iref_{microamps:g}", corner, root=root, iref=microamps * 1e-6, netlist=text)
                case = {"corner": corner, "iset_ua": microamps}
                rows.append(records.attempt(f"iref-sweep {corner} {microamps:g} uA", case, lambda: bias_and_compression(setup)))
        command = (f"make iref-sweep (python3 -m nipdrive.irefsweep --corners {' '.join(options.corners)} "
                   f"--iref {' '.join(f'{value:g}' for value in options.iref)})")
        records.write(root / options.output, command, COLUMNS, rows, "iset is the bench mirror's input, iref what it delivers", circuit)
    except (kit.SetupError, MeasurementError, ValueError) as error:
        fail(str(error))
    failed = [f"{row['corner']} {row['iset_ua']:g} uA" for row in rows if row["status"] != "ok"]
    if failed:
        fail(f"{', '.join(failed)} failed; their rows say why")


if __name__ == "__main__":
    main()
