"""Overdrive past P1dB and the absolute maximum input"""

import argparse
import time

import numpy as np

from . import compress, crossings, kit, records, tones
from .bench import CENTRE_HZ, MeasurementError, ToneBench, fail, say
from .vcgsweep import PEAK_COLUMNS, device_peaks, peaks, watched

CORNERS = ("ff_cold", "ss_cold", "ss_cold_hv", "ss_cold_hv_high")
STEPS_DB = (0, 2, 4, 6, 8, 10)
BIAS_NODES = {"cs_bias": "v(xdut.cs_bias)", "cg_gate": "v(xdut.cg_gate)"}
OUTPUT = "doc/data/overdrive.csv"
DEVICES_OUTPUT = "doc/data/overdrive_devices.csv"
LIMIT_OUTPUT = "doc/data/overdrive_limit.csv"
COLUMNS = ("corner", "step_db", "available_dbm", "output_dbm", "gain_db", "compression_db", *PEAK_COLUMNS,
           "cs_bias_shift_mv", "cg_gate_shift_mv", "vds_within_limit", "status")
DEVICE_COLUMNS = ("corner", "step_db", "available_dbm", "device", "vds_peak_v", "vgd_peak_v", "vgs_peak_v")
LIMIT_COLUMNS = ("corner", "ip1db_dbm", "largest_within_dbm", "reaches_limit_dbm", "first_over_dbm", "first_over_device", "status")


def vds_limit(root):
    """The V_DS bound of the locked vds_peak row."""
    for row in kit._toml(root / "signoff/nipdrive.limits.toml").get("spec", []):
        if row.get("name") == "vds_peak":
            return float(row["max"])
    raise kit.SetupError("signoff/nipdrive.limits.toml has no vds_peak row")


def average(plot, node, stop):
    return float(np.mean(tones.uniform(plot.scale, plot[node], stop - compress.DURATION_S, stop, 8192)))


def limit_inputs(steps, limit):
    """(largest input with every V_DS within the limit, input where the peak reaches it, first input over it).

    steps holds (available dBm, peak V_DS) pairs. The reaching input is
    interpolated linearly between the last step within the limit and the
    first one over it. A value the steps do not reach is None.
    """
    ordered = sorted(steps)
    if not ordered:
        raise MeasurementError("no overdrive step to judge")
    within = reaches = over = None
    for available, vds in ordered:
        if vds > limit:
            over = available
            if within is not None:
                below = next(value for level, value in ordered if level == within)
                reaches = within + (limit - below) / (vds - below) * (available - within)
            break
        within = available
    return within, reaches, over


def shown(dbm):
    return "no step" if dbm is None else f"{dbm:.2f} dBm"


def sweep(setup, limit):
    """Rows of one corner: no drive, the compression point, then 2 dB steps to 10 dB past it, in one session."""
    started = time.process_time()
    devices, nodes = watched(setup)
    say(f"overdrive: corner {setup.corner}, {setup.vdd:g} V, {setup.temp:g} C, {len(devices)} transistors watched")
    with ToneBench(setup, "overdrive", CENTRE_HZ, CENTRE_HZ, [*nodes, *BIAS_NODES.values()]) as bench:

        # Take the bias with no drive
        plot, stop = bench.transient((0.0, 0.0), compress.DURATION_S)
        resting = {name: average(plot, node, stop) for name, node in BIAS_NODES.items()}
        say("overdrive: no drive, " + ", ".join(f"{name} {value:.4f} V" for name, value in resting.items()))

        # Find P1dB, then step past it
        search = compress.Search(bench, setup.vdd)
        final = search.run()
        points = [final] + [search.measure(final.available_dbm + step) for step in STEPS_DB[1:]]
        ngspice_cpu = bench.session.cpu_seconds()

    rows, device_rows = [], []
    for step, point in zip(STEPS_DB, points):
        row = {"corner": setup.corner, "step_db": step, "available_dbm": point.available_dbm, "output_dbm": point.output_dbm,
               "gain_db": point.gain_db, "compression_db": search.compression(point)}
        row |= peaks(point.plot, devices)
        for name, node in BIAS_NODES.items():
            row[f"{name}_shift_mv"] = 1e3 * (average(point.plot, node, point.stop) - resting[name])
        row["vds_within_limit"] = "yes" if row["vds_peak_v"] <= limit else "no"
        row["status"] = "ok"
        rows.append(row)
        say(f"overdrive: {setup.corner} +{step} dB, output {point.output_dbm:.3f} dBm, V_DS {row['vds_peak_v']:.4f} V on "
            f"{row['vds_device']}, cs_bias {row['cs_bias_shift_mv']:+.1f} mV, cg_gate {row['cg_gate_shift_mv']:+.1f} mV")
        device_rows += [{"corner": setup.corner, "step_db": step, "available_dbm": point.available_dbm} | device
                        for device in device_peaks(point.plot, devices)]
    say(f"overdrive: {setup.corner} took {ngspice_cpu + time.process_time() - started:.0f} s CPU")
    return rows, device_rows


def judge(corner, rows, limit):
    ran = [row for row in rows if row["status"] == "ok"]
    if len(ran) != len(STEPS_DB):
        return {"corner": corner, "status": "failed: not every step ran"}
    within, reaches, over = limit_inputs([(row["available_dbm"], row["vds_peak_v"]) for row in ran], limit)
    device = next((row["vds_device"] for row in ran if row["available_dbm"] == over), "")
    return {"corner": corner, "ip1db_dbm": ran[0]["available_dbm"], "largest_within_dbm": within, "reaches_limit_dbm": reaches,
            "first_over_dbm": over, "first_over_device": device, "status": "ok"}


def overall(limits):
    """The least of each input over the corners; a corner that never reaches the limit does not bound it."""
    ran = [row for row in limits if row["status"] == "ok"]
    if len(ran) != len(limits):
        return {"corner": "every", "status": "failed: a corner did not run"}
    least = {}
    for name in ("largest_within_dbm", "reaches_limit_dbm", "first_over_dbm"):
        values = [row[name] for row in ran if row[name] is not None]
        least[name] = min(values) if values else None
    return {"corner": "every", "ip1db_dbm": min(row["ip1db_dbm"] for row in ran), **least, "status": "ok"}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nipdrive.overdrive", description="Peak voltages and bias shift from P1dB to 10 dB past it.")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS),
                        help="sign-off corners, or crossings of nipdrive.crossings such as ss_cold_hv_high")
    options = parser.parse_args(argv)
    try:
        root = kit.project_root()
        limit = vds_limit(root)
        text, circuit = records.snapshot(root)
        rows, device_rows, limits = [], [], []
        for corner in options.corners:
            setup = kit.standalone("overdrive", corner, root=root, netlist=text, corner=crossings.CROSSINGS.get(corner))
            found = records.attempt(f"overdrive {corner}", {"corner": corner}, lambda: {"rows": sweep(setup, limit)})
            if found["status"] == "ok":
                rows += found["rows"][0]
                device_rows += found["rows"][1]
            else:
                rows.append({"corner": corner, "status": found["status"]})
            limits.append(judge(corner, [row for row in rows if row["corner"] == corner], limit))
        limits.append(overall(limits))

        command = f"make overdrive (python3 -m nipdrive.overdrive --corners {' '.join(options.corners)})"
        note = "peaks of the amplifier's devices over each whole run as compress takes them, bias shift over the record against no drive"
        records.write(root / OUTPUT, command, COLUMNS, rows, note, circuit)
        records.write(root / DEVICES_OUTPUT, command, DEVICE_COLUMNS, device_rows, note, circuit)
        records.write(root / LIMIT_OUTPUT, command, LIMIT_COLUMNS, limits, f"available input power against the {limit:g} V V_DS row", circuit)
    except (kit.SetupError, MeasurementError, ValueError, KeyError) as error:
        fail(str(error))

    # Report the absolute maximum input
    every = limits[-1]
    if every["status"] != "ok":
        fail(f"the absolute maximum input can't be given: {every['status']}")
    for row in limits:
        say(f"overdrive: {row['corner']}, every V_DS within {limit:g} V up to {shown(row['largest_within_dbm'])} available, "
            f"reaching it at {shown(row['reaches_limit_dbm'])}")


if __name__ == "__main__":
    main()
