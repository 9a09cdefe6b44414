"""Single-tone power sweep"""

import argparse
import time

from . import kit, records, tones
from .bench import CENTRE_HZ, MeasurementError, ToneBench, dc_power, fail, record, say
from .compress import DURATION_S
from .ngspice import SimulationError

OUTPUT = "doc/data/power_sweep.csv"
START_DBM = -30.0
COARSE_DB = 2.0
FINE_DB = 0.5
FINE_FROM_DB = 0.3
FINE_TO_DB = 1.5
STOP_DB = 3.0
MOST_TRANSIENTS = 40
COLUMNS = ("point", "pav_dbm", "pout_dbm", "gain_db", "compression_db", "pdc_mw")


def next_level(level, compression):
    """2 dB steps, and 0.5 dB steps while the compression is between 0.3 and 1.5 dB."""
    return level + (FINE_DB if FINE_FROM_DB <= compression < FINE_TO_DB else COARSE_DB)


def p1db(rows):
    """Input and output at 1 dB of compression, by linear interpolation between the first two points that bracket it."""
    for below, above in zip(rows, rows[1:]):
        if below["compression_db"] < 1.0 <= above["compression_db"]:
            share = (1.0 - below["compression_db"]) / (above["compression_db"] - below["compression_db"])
            available = below["pav_dbm"] + share * (above["pav_dbm"] - below["pav_dbm"])
            output = below["pout_dbm"] + share * (above["pout_dbm"] - below["pout_dbm"])
            return {"point": "p1db", "pav_dbm": available, "pout_dbm": output, "gain_db": output - available, "compression_db": 1.0}
    raise MeasurementError("the sweep never crosses 1 dB of compression")


def sweep(setup):
    started = time.process_time()
    rows = []
    say(f"power-sweep: corner {setup.corner}, {setup.vdd:g} V, {setup.temp:g} C, one tone at {CENTRE_HZ / 1e9:.2f} GHz from {START_DBM:g} dBm available")
    with ToneBench(setup, "power_sweep", CENTRE_HZ, CENTRE_HZ) as bench:
        level, small = START_DBM, None
        while True:
            if bench.count >= MOST_TRANSIENTS:
                raise MeasurementError(f"{MOST_TRANSIENTS} transients did not reach {STOP_DB:g} dB of compression")

            # Measure one drive level
            plot, stop = bench.transient((tones.emf_for_dbm(level), 0.0), DURATION_S)
            output, source, _ = record(plot, stop, DURATION_S, [CENTRE_HZ])
            available, delivered = float(tones.available_dbm(source[0])), float(tones.dbm(output[0]))
            small = small if small is not None else delivered - available
            row = {"point": bench.count, "pav_dbm": available, "pout_dbm": delivered, "gain_db": delivered - available,
                   "compression_db": small - (delivered - available),
                   "pdc_mw": 1e3 * dc_power(plot, stop - DURATION_S, stop, setup.vdd)}
            rows.append(row)
            say(f"power-sweep: transient {bench.count}, available {available:.3f} dBm, output {delivered:.3f} dBm, "
                f"gain {row['gain_db']:.3f} dB, compression {row['compression_db']:.3f} dB, {bench.cpu_seconds[-1]:.1f} s CPU")

            if row["compression_db"] >= STOP_DB:
                break
            level = next_level(level, row["compression_db"])
        cpu = bench.session.cpu_seconds() + time.process_time() - started

    point = p1db(rows)
    say(f"power-sweep: P1dB {point['pout_dbm']:.3f} dBm output at {point['pav_dbm']:.3f} dBm available, {cpu:.0f} s CPU")
    return rows + [point]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nipdrive.powersweep", description="Output power and gain against available power at 2.42 GHz.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--output", default=OUTPUT)
    options = parser.parse_args(argv)
    try:
        root = kit.project_root()
        netlist, circuit = records.snapshot(root)
        setup = kit.standalone("power_sweep", options.corner, netlist=netlist)
        rows = sweep(setup)
        records.write(root / options.output, f"make power-sweep (python3 -m nipdrive.powersweep --corner {options.corner})", COLUMNS, rows,
                      note=f"{options.corner}, one tone at 2.42 GHz, compression against the first point, the p1db row interpolated",
                      circuit=circuit)
    except (kit.SetupError, SimulationError, MeasurementError, ValueError, KeyError) as error:
        fail(str(error))


if __name__ == "__main__":
    main()
