"""R_CG sweep of Z_env and IMD3"""

import argparse
import csv

from . import kit, rcg, records, twotone, zenv
from .bench import MeasurementError, fail, say
from .ngspice import SimulationError

VALUES_OHM = (140, 200, 500, 1000, 2000)
OUTPUT = "doc/data/rcg_sweep.csv"
COLUMNS = ("rcg_ohm", "rcg_measured_ohm", "zenv_20mhz_ohm", "imd3_lower_dbc", "imd3_upper_dbc", "imd3_dbc", "asym_db", "pout_tone_dbm")


def sweep(values, corner):
    rows = []
    for ohms in values:
        text, _ = rcg.with_resistance(ohms, corner)
        setup = kit.standalone(f"rcg_sweep/rcg_{ohms:g}", corner, netlist=text)
        say(f"rcg-sweep: R_CG {ohms:g} ohm in {setup.folder}")
        impedance = zenv.measure(setup, f"rcg{ohms:g}")
        figures = twotone.measure(setup)
        row = {"rcg_ohm": ohms, "rcg_measured_ohm": impedance["rcg_ohm"], "zenv_20mhz_ohm": impedance["zenv_20mhz_ohm"]}
        row |= {name: figures[name] for name in COLUMNS[3:]}
        say("rcg-sweep: " + ", ".join(f"{name} {value:.3f}" for name, value in row.items()))
        rows.append(row)
    return rows


def write(rows, path, corner, circuit):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as stream:
        stream.write(f"# made by: make rcg-sweep (python3 -m nipdrive.rcgsweep --corner {corner}), schematic transistors, "
                     f"{circuit}, -6 dBm output per tone at 2.41 and 2.43 GHz\n")
        table = csv.writer(stream)
        table.writerow(COLUMNS)
        for row in rows:
            table.writerow([f"{row[name]:.4f}" if isinstance(row[name], float) else row[name] for name in COLUMNS])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nipdrive.rcgsweep", description="Z_env at 20 MHz and both IMD3 sidebands against R_CG.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--output", default=OUTPUT)
    options = parser.parse_args(argv)
    try:
        root = kit.project_root()
        circuit = records.revision(root)
        rows = sweep(VALUES_OHM, options.corner)
        write(rows, root / options.output, options.corner, circuit)
    except (kit.SetupError, rcg.RcgError, SimulationError, MeasurementError, ValueError, KeyError) as error:
        fail(str(error))
    say(f"rcg-sweep: wrote {options.output}")


if __name__ == "__main__":
    main()
