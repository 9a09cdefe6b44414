"""Junction areas of the drawn core against its schematic"""

import argparse
import sys
from pathlib import Path

from . import netlist

ROOT = Path(__file__).resolve().parent.parent
CELL = "nipdrive_core"
EXTRACTED = ROOT / "build" / "extracted" / f"{CELL}.spice"
SCHEMATIC = [ROOT / "circuit" / name for name in ("nipdrive_core.spice", "cascode_pair.spice", "rcg.spice", "mirror.spice")]
TOLERANCE = 0.10
FIGURES = ("area", "perimeter")


class JunctionError(ValueError):
    """A netlist whose junctions can't be summed."""


def sums(texts, cell):
    """Drain and source area (um^2) and perimeter (um) of every net of a cell, flattened.

    Inner nets are named by their path with dots as underscores, as the
    extraction names them after LVS.
    """
    subcircuits, _ = netlist.parse(texts)
    if cell not in subcircuits:
        raise JunctionError(f"no subcircuit {cell}")
    totals = {}
    ports = subcircuits[cell].ports
    _walk(subcircuits[cell], dict(zip(ports, ports)), "", subcircuits, totals, 0)
    return totals


def _walk(subcircuit, nets, prefix, subcircuits, totals, depth):
    if depth > 30:
        raise JunctionError(f"subcircuits nest too deep at {prefix}")
    for words in subcircuit.instances:
        name, nodes, model = netlist._split(words)
        actual = [nets.get(node, (prefix + node).replace(".", "_")) for node in nodes]
        if name.startswith("m") or netlist.KIT_MOS.fullmatch(model):
            if len(actual) != 4:
                raise JunctionError(f"transistor {prefix}{name} has {len(actual)} nodes, not d g s b")
            values = _parameters(words, f"{prefix}{name}")
            _add(totals, actual[0], values["ad"], values["pd"])
            _add(totals, actual[2], values["as"], values["ps"])
        elif model in subcircuits:
            child = subcircuits[model]
            if len(child.ports) != len(actual):
                raise JunctionError(f"{prefix}{name} gives {len(actual)} nodes to {model}, which has {len(child.ports)} ports")
            _walk(child, dict(zip(child.ports, actual)), f"{prefix}{name}.", subcircuits, totals, depth + 1)
        elif not model.startswith("sky130_fd_pr__"):
            raise JunctionError(f"{prefix}{name} calls {model}, which is neither in the netlist nor a kit device")


def _parameters(words, path):
    values = {}
    for word in words:
        if "=" in word:
            key, value = word.split("=", 1)
            values[key] = value
    found = {}
    for key in ("ad", "as", "pd", "ps"):
        if key not in values:
            raise JunctionError(f"transistor {path} gives no {key}")
        try:
            found[key] = float(values[key].rstrip("u"))
        except ValueError:
            raise JunctionError(f"transistor {path} has {key}={values[key]}, not a number") from None
    return found


def _add(totals, net, area, perimeter):
    old = totals.get(net, (0.0, 0.0))
    totals[net] = (old[0] + area, old[1] + perimeter)


def compare(extracted, schematic, tolerance=TOLERANCE):
    """Rows of net, figures on both sides, deviations and verdict, worst last."""
    rows = []
    for net in sorted(set(extracted) | set(schematic)):
        if net not in extracted or net not in schematic:
            side = "extracted netlist" if net not in extracted else "schematic"
            rows.append({"net": net, "extracted": extracted.get(net), "schematic": schematic.get(net),
                         "deviation": None, "ok": False, "reason": f"missing in the {side}"})
            continue
        deviations = []
        for drawn, wanted in zip(extracted[net], schematic[net]):
            if wanted == 0:
                deviations.append(0.0 if drawn == 0 else float("inf"))
            else:
                deviations.append(drawn / wanted - 1)
        worst = max(deviations, key=abs)
        ok = all(abs(value) <= tolerance for value in deviations)
        rows.append({"net": net, "extracted": extracted[net], "schematic": schematic[net], "deviation": deviations,
                     "worst": worst, "ok": ok, "reason": "" if ok else f"off by more than {tolerance:.0%}"})
    return rows


def check(extracted_path, schematic_paths, cell=CELL, tolerance=TOLERANCE):
    """True when every net's junction area and perimeter agree within the tolerance."""
    for path in [extracted_path, *schematic_paths]:
        if not Path(path).is_file():
            print(f"junctions: {path} is missing (run make extract)", flush=True)
            return False
    try:
        drawn = sums([Path(extracted_path).read_text()], cell)
        wanted = sums([Path(path).read_text() for path in schematic_paths], cell)
    except (netlist.NetlistError, JunctionError) as error:
        print(f"junctions: {error}", flush=True)
        return False
    if not drawn or not wanted:
        print("junctions: a netlist holds no transistor", flush=True)
        return False

    # Print every net, then the worst
    print(f"junctions: {extracted_path} against the schematic, within {tolerance:.0%}", flush=True)
    print(f"{'net':24} {'area':>19} {'perimeter':>21}   deviation", flush=True)
    rows = compare(drawn, wanted, tolerance)
    for row in rows:
        if row["deviation"] is None:
            print(f"{row['net']:24} FAIL {row['reason']}", flush=True)
            continue
        (area, perimeter), (area_wanted, perimeter_wanted) = row["extracted"], row["schematic"]
        deviation = " ".join(f"{value:+.1%}" for value in row["deviation"])
        verdict = "ok" if row["ok"] else f"FAIL {row['reason']}"
        print(f"{row['net']:24} {area:8.3f} / {area_wanted:8.3f}  {perimeter:9.3f} / {perimeter_wanted:9.3f}   {deviation}  {verdict}",
              flush=True)
    measured = [row for row in rows if row["deviation"] is not None]
    if measured:
        worst = max(measured, key=lambda row: abs(row["worst"]))
        print(f"junctions: worst net {worst['net']}, {worst['worst']:+.1%}", flush=True)
    failed = [row["net"] for row in rows if not row["ok"]]
    if failed:
        print(f"junctions: FAIL on {', '.join(failed)}", flush=True)
        return False
    print(f"junctions: PASS, {len(rows)} nets", flush=True)
    return True


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare the junction area and perimeter of each net, extracted against schematic.")
    parser.add_argument("--extracted", type=Path, default=EXTRACTED)
    parser.add_argument("--schematic", type=Path, nargs="+", default=SCHEMATIC)
    parser.add_argument("--cell", default=CELL)
    parser.add_argument("--tolerance", type=float, default=TOLERANCE)
    options = parser.parse_args(argv)
    return 0 if check(options.extracted, options.schematic, options.cell, options.tolerance) else 1


if __name__ == "__main__":
    sys.exit(main())
