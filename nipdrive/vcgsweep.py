"""P1dB and peak voltages against the CG gate reference"""

import argparse
import re
import time

from . import compress, kit, records
from .bench import (CENTRE_HZ, MeasurementError, ToneBench, deck_text, fail, node_saves, peak_gate_voltages, peak_voltage, say,
                    transistors)
from .passives import subcircuit

RATIOS = (0.75, 0.80, 0.85, 0.90, 0.95, 1.00)
OUTPUT = "doc/data/vcg_sweep.csv"
DEVICES_OUTPUT = "doc/data/vcg_sweep_devices.csv"
FILTER = re.compile(r"^(x\S*\s+)vdd(\s+cg_ref\s+sky130_fd_pr__res_generic_po\b[^\n]*)$", re.M | re.I)
PEAK_COLUMNS = ("vds_peak_v", "vds_device", "vgd_peak_v", "vgd_device", "vgs_peak_v", "vgs_device")
COLUMNS = ("vcg_ratio", "vcg_v", "op1db_dbm", "ip1db_dbm", "gain_small_db", *PEAK_COLUMNS, "cpu_s", "status")
AMPLIFIER_PATH = "xdut."
DEVICE_COLUMNS = ("device", "vds_peak_v", "vgd_peak_v", "vgs_peak_v")


def with_reference(text, volts):
    """The leaf cells with the top of the V_CG filter on a source of its own instead of vdd."""
    match = subcircuit(text, "cg_bias")
    body, count = FILTER.subn(lambda found: f"{found[1]}vcg_top{found[2]}\n* V_CG for the sweep\nvcg_top vcg_top vss dc {volts:.6g}",
                              match[0])
    if count != 1:
        raise ValueError(f"cg_bias has {count} res_generic_po from vdd to cg_ref, not one")
    return text[:match.start()] + body + text[match.end():]


def watched(setup):
    """Every MOS of the tone bench and the nodes to save for its peak voltages."""
    devices = transistors(setup, deck_text(setup, CENTRE_HZ, CENTRE_HZ))
    return devices, node_saves(devices)


def peaks(plot, devices, start=None, stop=None):
    """Largest V_DS, V_GD and V_GS over the amplifier's devices, each with its device, as record columns.

    The bench's own reference mirror is left out here because its diode
    holds the largest V_GS of the bench; the device table keeps it.
    """
    amplifier = [device for device in devices if device.path.startswith(AMPLIFIER_PATH)]
    found = {"vds": peak_voltage(plot, amplifier, ("drain", "source"), start, stop)} | peak_gate_voltages(plot, amplifier, start, stop)
    columns = {}
    for name, (value, where) in found.items():
        columns |= {f"{name}_peak_v": value, f"{name}_device": where}
    return columns


def device_peaks(plot, devices, start=None, stop=None):
    """One row a device with its own peaks."""
    rows = []
    for device in devices:
        row = {"device": device.path, "vds_peak_v": peak_voltage(plot, [device], ("drain", "source"), start, stop)[0]}
        row |= {f"{name}_peak_v": value for name, (value, _) in peak_gate_voltages(plot, [device], start, stop).items()}
        rows.append(row)
    return rows


def compression(setup, label, saves=()):
    """The compression point with every device's peaks, in one ngspice session."""
    started = time.process_time()
    devices, nodes = watched(setup)
    say(f"{label}: corner {setup.corner}, {setup.vdd:g} V, {setup.temp:g} C, {len(devices)} transistors watched")
    with ToneBench(setup, "compress", CENTRE_HZ, CENTRE_HZ, [*nodes, *saves]) as bench:
        search = compress.Search(bench, setup.vdd)
        final = search.run()
        cpu = bench.session.cpu_seconds()
    figures = {"op1db_dbm": final.output_dbm, "ip1db_dbm": final.available_dbm, "gain_small_db": search.small.gain_db}
    figures |= peaks(final.plot, devices)
    figures["cpu_s"] = cpu + time.process_time() - started
    return figures, device_peaks(final.plot, devices)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nipdrive.vcgsweep", description="P1dB and peak V_DS, V_GD and V_GS against V_CG.")
    parser.add_argument("--corner", default="ff_cold")
    parser.add_argument("--ratios", nargs="+", type=float, default=list(RATIOS), help="V_CG over vdd")
    parser.add_argument("--output", default=OUTPUT)
    parser.add_argument("--devices-output", default=DEVICES_OUTPUT)
    options = parser.parse_args(argv)
    try:
        root = kit.project_root()
        vdd = float(kit.corners(root)[options.corner]["vdd"])
        text, circuit = records.snapshot(root)
        rows, device_rows = [], []
        for ratio in options.ratios:
            volts = ratio * vdd
            setup = kit.standalone(f"vcg_sweep/vcg_{ratio:.2f}", options.corner, root=root, netlist=with_reference(text, volts))
            case = {"vcg_ratio": ratio, "vcg_v": volts}

            def measure():
                figures, devices = compression(setup, f"vcg-sweep {ratio:.2f} vdd")
                device_rows.extend({"vcg_ratio": ratio, "vcg_v": volts} | row for row in devices)
                return figures

            rows.append(records.attempt(f"vcg-sweep {ratio:.2f} vdd", case, measure))
            if rows[-1]["status"] == "ok":
                say(f"vcg-sweep: V_CG {volts:.3f} V, OP1dB {rows[-1]['op1db_dbm']:.3f} dBm, peak V_DS {rows[-1]['vds_peak_v']:.4f} V "
                    f"on {rows[-1]['vds_device']}")
        command = f"make vcg-sweep (python3 -m nipdrive.vcgsweep --corner {options.corner} --ratios {' '.join(f'{r:g}' for r in options.ratios)})"
        note = ("V_CG from its own source at the top of the cg_bias filter, peaks of the amplifier's devices over the whole "
                "final run at P1dB as compress takes them")
        records.write(root / options.output, command, COLUMNS, rows, note, circuit)
        records.write(root / options.devices_output, command, ("vcg_ratio", "vcg_v", *DEVICE_COLUMNS), device_rows, note, circuit)
    except (kit.SetupError, MeasurementError, ValueError, KeyError) as error:
        fail(str(error))
    if failed := [f"{row['vcg_ratio']:g}" for row in rows if row["status"] != "ok"]:
        fail(f"V_CG ratios {', '.join(failed)} failed; their rows say why")


if __name__ == "__main__":
    main()
