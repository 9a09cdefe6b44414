"""IMD3 against the passive corner, one element group at a time"""

import argparse
import math
import re

from . import kit, records, twotone
from .bench import MeasurementError, fail, say
from .ngspice import run_batch

OUTPUT = "doc/data/passives.csv"
PASSIVE = re.compile(r"sky130_fd_pr__(res_generic_po|res_high_po|cap_mim_m3_1)\b", re.I)
VALUE_HZ = 2.42e9

# Groups of kit passives that take the high corner together, by cell and instance name pattern
# A segmented resistor is one group, so its segments match one pattern.
GROUPS = {
    "tune_gate": [("balun_in", r"xtune_gate")],
    "tune_drain": [("balun_out", r"xtune_drain")],
    "bypass_in": [("balun_in", r"xbypass")],
    "c_f": [("feedback", r"xcf")],
    "c_cg_decouple": [("cg_bias", r"xccg"), ("cg_bias", r"xdecouple")],
    "r_f": [("feedback", r"xrf")],
    "r_cg": [("rcg", r"xr")],
    "cg_filter": [("cg_bias", r"xfilter")],
    "mirror_resistors": [("mirror", r"xsink\d*"), ("mirror", r"xcopy_load\d*"), ("mirror", r"xisolate\d*")],
    "mirror_comp": [("mirror", r"xcomp")],
}

COLUMNS = ("corner", "case", "passives", "scaled", "imd3_lower_dbc", "imd3_upper_dbc", "imd3_dbc", "asym_db", "pout_tone_dbm",
           "pav_tone_dbm", "gain_db", "imd3_lower_change_db", "imd3_upper_change_db", "imd3_change_db", "cpu_s", "status")


def subcircuit(text, cell):
    """The match of one subcircuit's body in a netlist."""
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s.*?^\.ends\b[^\n]*", text, re.S | re.M | re.I)
    if not match:
        raise ValueError(f"the netlist has no .subckt {cell}")
    return match


def passives(text):
    """(cell, instance, model, instance line) of every kit resistor and MIM inside a subcircuit."""
    found = []
    for match in re.finditer(r"^\.subckt\s+(\S+)\s.*?^\.ends\b", text, re.S | re.M | re.I):
        for line in match[0].split("\n"):
            words = line.split()
            if words and words[0][0] in "xX" and (model := PASSIVE.search(line)):
                found.append((match[1].lower(), words[0].lower(), model[1].lower(), line.strip()))
    return found


def scaled(text, cell, instance, factor):
    """The netlist with one instance's multiplier times factor, so its value scales by factor (capacitors) or 1/factor."""
    match = subcircuit(text, cell)
    body = match[0]
    line = re.search(rf"^{re.escape(instance)}\s[^\n]*", body, re.M | re.I)
    if not line:
        raise ValueError(f"cell {cell} has no instance {instance}")
    card = line[0]
    multiplier = re.search(r"\bm\s*=\s*([0-9.eE+-]+)", card)
    if multiplier:
        card = card[:multiplier.start(1)] + f"{float(multiplier[1]) * factor:.6g}" + card[multiplier.end(1):]
    else:
        card = f"{card.rstrip()} m={factor:.6g}"
    body = body[:line.start()] + card + body[line.end():]
    return text[:match.start()] + body + text[match.end():]


def value_deck(elements, header):
    """A deck that prints the value of each element on its own: ohms from 0.1 V DC, farads at 2.42 GHz."""
    lines = ["* passives: element values", f'.include "{header}"']
    resistors, capacitors = [], []
    for index, (_, _, model, card) in enumerate(elements):
        words = card.split()
        parameters = [word for word in words[1:] if "=" in word]
        nodes = ["0"] * (3 if model == "res_high_po" else 2)
        nodes[0] = f"t{index}"
        lines += [f"x{index} {' '.join(nodes)} sky130_fd_pr__{model} {' '.join(parameters)}", f"v{index} t{index} 0 dc 0.1 ac 1"]
        (capacitors if model.startswith("cap") else resistors).append(index)
    lines += [".control", "op"]
    lines += [f"let value{index} = 0.1/abs(i(v{index}))" for index in resistors]
    lines += [f"print value{index}" for index in resistors]
    lines += [f"ac lin 1 {VALUE_HZ!r} {VALUE_HZ!r}"]
    lines += [f"let value{index} = abs(imag(i(v{index})))/(2*pi*{VALUE_HZ!r})" for index in capacitors]
    lines += [f"print value{index}" for index in capacitors]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def values(setup, elements, name):
    """Each element's value at the setup's corner, in the order given."""
    deck = setup.folder / f"{name}.sp"
    deck.write_text(value_deck(elements, setup.header))
    log = run_batch(deck, setup.folder, setup.environment, timeout=300)
    found = {int(index): float(number) for index, number in re.findall(r"^value(\d+)\s*=\s*(\S+)", log, re.M)}
    if sorted(found) != list(range(len(elements))):
        raise MeasurementError(f"the value deck printed {len(found)} of {len(elements)} values (see {deck.with_suffix('.log')})")
    result = [found[index] for index in range(len(elements))]
    if not all(math.isfinite(value) and value > 0 for value in result):
        raise MeasurementError(f"an element value is not positive (see {deck.with_suffix('.log')})")
    return result


def factors(elements, typical, high):
    """Multiplier factor of each element that gives its high-corner value from the typical models."""
    return {(cell, instance): (high_value / typical_value if model.startswith("cap") else typical_value / high_value)
            for (cell, instance, model, _), typical_value, high_value in zip(elements, typical, high)}


def members(elements, group):
    """The (cell, instance) pairs of the elements that a group's patterns match."""
    return [(cell, instance) for cell, instance, _, _ in elements
            if any(cell == pattern_cell and re.fullmatch(pattern, instance) for pattern_cell, pattern in GROUPS[group])]


def check_groups(elements):
    """Every element in exactly one group, and every pattern matching at least one element."""
    for cell, instance, _, _ in elements:
        holders = [group for group in GROUPS if (cell, instance) in members(elements, group)]
        if len(holders) != 1:
            raise ValueError(f"{cell}.{instance} is in {len(holders)} groups ({', '.join(holders) or 'none'}), not one")
    for group, patterns in GROUPS.items():
        for cell, pattern in patterns:
            if not any(cell == found_cell and re.fullmatch(pattern, instance) for found_cell, instance, _, _ in elements):
                raise ValueError(f"group {group}: the netlist has no {cell}.{pattern}")


def with_factors(text, pairs, scale):
    for cell, instance in pairs:
        text = scaled(text, cell, instance, scale[(cell, instance)])
    return text


def imd3(setup):
    figures = twotone.measure(setup)
    keep = ("imd3_lower_dbc", "imd3_upper_dbc", "imd3_dbc", "asym_db", "pout_tone_dbm", "pav_tone_dbm", "cpu_s")
    return {name: figures[name] for name in keep} | {"gain_db": figures["pout_tone_dbm"] - figures["pav_tone_dbm"]}


def changes(rows):
    """Each sideband's change against the typical case of the same corner, in dB."""
    reference = next((row for row in rows if row["case"] == "typical" and row["status"] == "ok"), None)
    for row in rows:
        if reference and row["status"] == "ok":
            for side in ("lower", "upper"):
                row[f"imd3_{side}_change_db"] = row[f"imd3_{side}_dbc"] - reference[f"imd3_{side}_dbc"]
            row["imd3_change_db"] = row["imd3_dbc"] - reference["imd3_dbc"]
    return rows


def largest(rows):
    """The single group that moves the worse sideband furthest in the direction that the whole high corner moves it."""
    groups = [row for row in rows if row["case"] in GROUPS and row["status"] == "ok"]
    whole = next((row for row in rows if row["case"] == "high" and row["status"] == "ok"), None)
    if not groups or whole is None:
        raise MeasurementError("the high case or every group case failed, so no group can be named")
    direction = -1.0 if whole["imd3_change_db"] < 0 else 1.0
    return max(groups, key=lambda row: direction * row["imd3_change_db"])


def run(corner_name, root, text):
    """Rows of one corner's transistors, supply and temperature, with typical, high and grouped high passives."""
    corner = kit.corners(root)[corner_name]
    typical_corner = dict(corner, res="typ", cap="typ")
    high_corner = dict(corner, res="high", cap="high")
    label = f"{corner_name}_typ"
    elements = passives(text)
    check_groups(elements)

    # Measure each element at both passive corners
    typical_setup = kit.standalone("passives/typical", label, root=root, corner=typical_corner, netlist=text)
    high_setup = kit.standalone("passives/high", f"{corner_name}_high", root=root, corner=high_corner, netlist=text)
    typical, high = values(typical_setup, elements, "values"), values(high_setup, elements, "values")
    scale = factors(elements, typical, high)
    for (cell, instance, _, _), low_value, high_value in zip(elements, typical, high):
        say(f"passives: {cell}.{instance} {low_value:.5g} at typical, {high_value:.5g} high, ratio {high_value / low_value:.4f}")

    # Check that the multipliers reach the high values on typical models
    everything = with_factors(text, list(scale), scale)
    check_setup = kit.standalone("passives/high_scaled", label, root=root, netlist=everything, corner=typical_corner)
    reached = values(check_setup, passives(everything), "values")
    for (cell, instance, _, _), got, wanted in zip(elements, reached, high):
        if abs(got / wanted - 1) > 1e-3:
            raise MeasurementError(f"{cell}.{instance} scaled to {got:.5g} against {wanted:.5g} at the high corner")

    # Run the cases
    cases = [("typical", "typ", "", typical_setup), ("high", "high", "", high_setup), ("high_scaled", "typ", "every element", check_setup)]
    for group in GROUPS:
        pairs = members(elements, group)
        netlist = with_factors(text, pairs, scale)
        setup = kit.standalone(f"passives/{group}", label, root=root, netlist=netlist, corner=typical_corner)
        listed = " ".join(f"{cell}.{instance} x{scale[(cell, instance)]:.4f}" for cell, instance in pairs)
        cases.append((group, "typ", listed, setup))
    rows = []
    for name, models, listed, setup in cases:
        say(f"passives: case {name}, {models} passive models{', scaled ' + listed if listed else ''}")
        case = {"corner": corner_name, "case": name, "passives": models, "scaled": listed}
        rows.append(records.attempt(f"passives {corner_name} {name}", case, lambda: imd3(setup)))
    return changes(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nipdrive.passives", description="IMD3 with the high passive corner, whole and by element group.")
    parser.add_argument("--corners", nargs="+", default=["tt"], help="transistors, supply and temperature of these corners")
    parser.add_argument("--output", default=OUTPUT)
    options = parser.parse_args(argv)
    try:
        root = kit.project_root()
        text, circuit = records.snapshot(root)
        rows = []
        for corner in options.corners:
            rows += run(corner, root, text)
        command = f"make passives (python3 -m nipdrive.passives --corners {' '.join(options.corners)})"
        records.write(root / options.output, command, COLUMNS, rows,
                      "-6 dBm output per tone at 2.41 and 2.43 GHz, a group's high corner made by its multiplier m on typical models", circuit)
        for corner in options.corners:
            found = largest([row for row in rows if row["corner"] == corner])
            whole = next(row for row in rows if row["corner"] == corner and row["case"] == "high")
            say(f"passives: at {corner} the high corner moves the worse sideband {whole['imd3_change_db']:+.2f} dB, "
                f"{found['case']} alone {found['imd3_change_db']:+.2f} dB")
    except (kit.SetupError, MeasurementError, ValueError, KeyError) as error:
        fail(str(error))
    if failed := [row["case"] for row in rows if row["status"] != "ok"]:
        fail(f"cases {', '.join(failed)} failed; their rows say why")


if __name__ == "__main__":
    main()
