"""Datasheet curves and characteristics table"""

import argparse
import math
import re
import statistics
import tomllib
from pathlib import Path

import numpy as np

from . import kfactor, kit, records, touchstone
from .bench import fail, say

PAGE = "doc/datasheet.md"
FIGURES = "doc/datasheet"
SIGNOFF_VALUES = "doc/data/signoff_values.csv"
SCHEMATIC_ROWS = "doc/data/schematic_rows.csv"
POWER_SWEEP = "doc/data/power_sweep.csv"
TWOTONE = "doc/data/twotone.csv"
MODEL_TWOTONE = "doc/data/model_twotone.csv"
CG_WIDTH = "doc/data/cg_width.csv"
LIMITS = ("signoff/nipdrive.limits.toml", "signoff/nipdrive.toml")

BEGIN = "<!-- electrical characteristics: begin, written by make datasheet (python3 -m nipdrive.datasheet) -->"
END = "<!-- electrical characteristics: end -->"

# The two sign-off records, each with its view and the words that its first line must hold for that view
SOURCES = (
    (SIGNOFF_VALUES, "extracted", "extracted core"),
    (SCHEMATIC_ROWS, "schematic", "schematic transistors"),
)

# Rows of the model bench, whose view is the model against the record's view
MODEL_ROWS = ("model_agreement", "model_imd3_m3")

TWOTONE_COLUMNS = ("view", "corner", "pout_target_dbm", "imd3_dbc", "imd3_lower_dbc", "imd3_upper_dbc", "pout_tone_dbm", "circuit", "command")
CG_WIDTH_COLUMNS = ("cg_scale", "cg_fingers", "cgs_cg_pf", "rcg_ohm", "zenv_20mhz_ohm", "imd3_dbc", "imd3_lower_dbc", "imd3_upper_dbc",
                    "pout_tone_dbm", "status")
POWER_COLUMNS = ("point", "pav_dbm", "pout_dbm", "gain_db", "compression_db")
SIZE_IN, DPI = (7.0, 4.5), 100


class RecordError(ValueError):
    """A record that is missing, short or garbled, so that its curve or row can't be drawn."""


# Records

def load(path, columns):
    """Comment line and rows of a record that holds every named column."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path} does not exist")
    try:
        comment, rows = records.read(path)
    except ValueError as error:
        raise RecordError(str(error)) from None
    if missing := [name for name in columns if name not in rows[0]]:
        raise RecordError(f"{path} lacks the columns {', '.join(missing)}")
    for number, row in enumerate(rows, 3):
        if None in row or None in row.values():
            raise RecordError(f"{path} line {number} has {'too many' if None in row else 'too few'} cells")
    return comment, rows


def number(text, path, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise RecordError(f"{path}: {what} is {text!r}, not a number") from None
    if not math.isfinite(value):
        raise RecordError(f"{path}: {what} is {text}")
    return value


def run_name(comment):
    """The command of a record's made-by line, up to its first comma or bracket."""
    text = comment.removeprefix("# made by: ")
    return re.split(r"\s*[,(]", text, maxsplit=1)[0]


def circuit_of(comment):
    match = re.search(r"circuit at \w+", comment)
    return match[0] if match else "circuit unknown"


# Characteristics table

def specs(root):
    """Every [[spec]] row of the limits file and the configuration, in that order."""
    found = []
    for name in LIMITS:
        found += tomllib.loads((root / name).read_text()).get("spec", [])
    if not found:
        raise RecordError(f"no [[spec]] row in {' or '.join(LIMITS)}")
    return found


def values(path):
    """{row: {where: value}} of a signoff values record."""
    _, rows = load(path, ("row", "where", "value", "unit"))
    found = {}
    for line, row in enumerate(rows, 3):
        value = number(row["value"], path, f"line {line} ({row['row']}, {row['where']})")
        found.setdefault(row["row"], {})[row["where"]] = value
    return found


def expected_places(spec, corners):
    """The where entries a complete run gives a row: corners, or corner and sample."""
    places = spec.get("corners") or (["tt"] if spec.get("samples") else list(corners))
    if samples := spec.get("samples"):
        return [f"{corner} sample {index}" for corner in places for index in range(1, samples + 1)]
    return list(places)


def summary(spec, found, corners, path):
    """(min, typical, max, conditions) of one row over its corners or samples."""
    places = expected_places(spec, corners)
    if missing := [place for place in places if place not in found]:
        raise RecordError(f"{path}: row {spec['name']} lacks {', '.join(missing[:4])}" + (" ..." if len(missing) > 4 else ""))
    numbers = [found[place] for place in places]
    if spec.get("samples"):
        typical = [found[place] for place in places if place.startswith("tt ")]
        where = spec.get("corners") or ["tt"]
        at = "tt" if where == ["tt"] else f"each of {len(where)} corners"
        conditions = f"statistic over {spec['samples']} mismatch samples at {at}, Typ is their mean at tt"
        return min(numbers), statistics.fmean(typical), max(numbers), conditions
    if len(places) == 1:
        return None, numbers[0], None, f"{places[0]} only"
    if "tt" not in places:
        raise RecordError(f"row {spec['name']} has no tt corner for its typical figure")
    return min(numbers), found["tt"], max(numbers), f"{len(places)} corners"


def figure(value):
    if value is None:
        return ""
    if 100 <= abs(value) < 1e4:
        return f"{value:.1f}"
    return f"{value:#.4g}".replace(".e", "e").rstrip(".")


def limit(spec):
    low, high, unit = spec.get("min"), spec.get("max"), spec.get("unit", "")
    text = f"{low:g} to {high:g}" if low is not None and high is not None else \
        f"at least {low:g}" if low is not None else f"at most {high:g}"
    return f"{text} {unit}".strip()


def table(rows, corners, sources):
    """Markdown lines of the characteristics table.

    sources is a list of (view, run, {row: {where: value}}), the first of
    which must hold every row that is built.
    """
    lines = ["| Row | Parameter | Conditions | Min | Typ | Max | Unit | Limit | View | Run |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for spec in rows:
        name, about = spec["name"], spec["about"].split(". ")[0].rstrip(".").removesuffix(", extracted core")
        if spec.get("stretch"):
            about += " (stretch)"
        for index, (view, run, found) in enumerate(sources):
            if name not in found:
                if index == 0:
                    raise RecordError(f"the {view} record has no row {name}")
                continue
            shown = f"model, loads and transistors {view}" if name in MODEL_ROWS else view
            for suffix, values in at_temperatures(spec, found[name]):
                low, typical, high, conditions = summary(spec, values, corners, run)
                lines.append(f"| {name} | {about} | {conditions}{suffix} | {figure(low)} | {figure(typical)} | {figure(high)} | "
                             f"{spec.get('unit', '')} | {limit(spec)} | {shown} | {run} |")
    return lines


def at_temperatures(spec, values):
    """(conditions suffix, values by plain place) for each temperature of a row's at key, or the row's values once.

    A row run at several temperatures gives each place as 'CORNER temp=T', so
    each temperature becomes a table line of its own.
    """
    temperatures = spec.get("at", {}).get("temp")
    if not temperatures:
        return [("", values)]
    found = []
    for temperature in temperatures:
        tag = f" temp={temperature:g}"
        found.append((f", at {temperature:g} C", {place.removesuffix(tag): value for place, value in values.items() if place.endswith(tag)}))
    return found


def replace_block(text, lines):
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise RecordError(f"{PAGE} must hold the two markers of the characteristics table once each, in order")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    return head + BEGIN + "\n" + "\n".join(lines) + "\n" + END + tail


def characteristics(root, corners):
    sources, notes = [], []
    for path, view, marker in SOURCES:
        comment, _ = load(root / path, ("row", "where", "value", "unit"))
        if marker not in comment:
            raise RecordError(f"the first line of {path} does not say '{marker}', so its view is not known")
        run = run_name(comment) + ("" if "circuit at" not in comment else f", {circuit_of(comment)}")
        sources.append((view, run, values(root / path)))
        notes.append(f"- {path}: {comment.removeprefix('# made by: ')}")
    lines = table(specs(root), corners, sources)
    return lines + ["", "The records and the runs that made them:", "", *notes]


# Curves

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def save(plt, figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    say(f"datasheet: wrote {path}")


def networks(root, corners, view):
    found = {}
    for corner in corners:
        found[corner] = touchstone.read(root / touchstone.FOLDER / f"{touchstone.file_name(corner, view)}.s2p")
    circuits = {next((line for line in net.comments.split("\n") if line.startswith("circuit")), "circuit unknown") for net in found.values()}
    return found, "; ".join(sorted(circuits))


def view_name(view):
    return {"extracted": "extracted core", "schematic": "schematic transistors", "model": "Verilog-A model"}[view]


def plot_sparameters(nets, view, circuit, path):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=SIZE_IN)
    for index, (corner, net) in enumerate(nets.items()):
        band = (net.f >= 2e9) & (net.f <= 3e9)
        colour = f"C{index}"
        axis.plot(net.f[band] / 1e9, net.s_db[band, 1, 0], color=colour, label=f"S21 {corner}")
        axis.plot(net.f[band] / 1e9, net.s_db[band, 0, 0], color=colour, linestyle="--", label=f"S11 {corner}")
    axis.axvspan(2.4, 2.484, color="grey", alpha=0.15)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("dB")
    axis.grid(True, alpha=0.3)
    axis.legend(ncol=2, fontsize=7)
    axis.set_title(f"S21 (solid) and S11 (dashed), {view_name(view)}\nmake touchstone VIEW={view}, {circuit}", fontsize=10)
    save(plt, figure, path)


def plot_stability(nets, view, circuit, path):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=SIZE_IN)
    for index, (corner, net) in enumerate(nets.items()):
        axis.semilogx(net.f, net.stability, color=f"C{index}", label=f"K {corner}")
        axis.semilogx(net.f, kfactor.mu(net), color=f"C{index}", linestyle="--", label=f"mu {corner}")
    axis.axhline(1.0, color="black", linestyle=":")
    axis.set_yscale("log")
    axis.set_ylim(0.8, 100)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("stability factor")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(ncol=2, fontsize=7)
    axis.set_title(f"Rollett K (solid) and mu (dashed), {view_name(view)}\nmake touchstone VIEW={view}, {circuit}", fontsize=10)
    save(plt, figure, path)


def power_curve(root):
    path = root / POWER_SWEEP
    comment, rows = load(path, POWER_COLUMNS)
    steps = [row for row in rows if row["point"] != "p1db"]
    points = [row for row in rows if row["point"] == "p1db"]
    if len(steps) < 5 or len(points) != 1:
        raise RecordError(f"{path} holds {len(steps)} drive levels and {len(points)} p1db rows, not a whole sweep")
    table = np.array([[number(row[name], path, f"{name} of point {row['point']}") for name in POWER_COLUMNS[1:]] for row in steps])
    marker = [number(points[0][name], path, f"{name} of p1db") for name in POWER_COLUMNS[1:]]
    return comment, table, marker


def plot_power(comment, table, marker, path):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=SIZE_IN)
    available, output, gain = table[:, 0], table[:, 1], table[:, 2]
    axis.plot(available, output, "o-", markersize=3, color="C0", label="output power")
    axis.plot(marker[0], marker[1], "*", markersize=12, color="C3", label=f"P1dB {marker[1]:.2f} dBm at {marker[0]:.2f} dBm input")
    axis.set_xlabel("available input power (dBm)")
    axis.set_ylabel("output power (dBm)")
    axis.grid(True, alpha=0.3)
    other = axis.twinx()
    other.plot(available, gain, "s-", markersize=3, color="C1", label="gain")
    other.set_ylabel("gain (dB)")
    lines = axis.get_legend_handles_labels()
    more = other.get_legend_handles_labels()
    axis.legend(lines[0] + more[0], lines[1] + more[1], loc="lower right", fontsize=8)
    view = "schematic transistors" if "schematic" in comment else "unknown view"
    axis.set_title(f"Output power and gain at 2.42 GHz, {view}, tt\n{run_name(comment)}, {circuit_of(comment)}", fontsize=10)
    save(plt, figure, path)


def imd3_rows(path, view):
    """(pout per tone, lower, upper) of the tt rows of one view in a two-tone record, by output power."""
    comment, rows = load(path, TWOTONE_COLUMNS)
    chosen = [row for row in rows if row["view"] == view and row["corner"] == "tt"]
    if len(chosen) < 2:
        raise RecordError(f"{path} holds {len(chosen)} {view} rows at tt, too few for a curve")
    points = sorted((number(row["pout_tone_dbm"], path, "pout_tone_dbm"), number(row["imd3_lower_dbc"], path, "imd3_lower_dbc"),
                     number(row["imd3_upper_dbc"], path, "imd3_upper_dbc")) for row in chosen)
    circuits = sorted({row["circuit"] for row in chosen})
    return np.array(points), "; ".join(circuits)


def plot_imd3(transistors, model, path):
    """transistors and model are each (points, circuit), model None until its record exists."""
    plt = pyplot()
    figure, axis = plt.subplots(figsize=SIZE_IN)
    points, circuit = transistors
    axis.plot(points[:, 0], points[:, 1], "o-", color="C0", label="schematic, lower (2 f1 - f2)")
    axis.plot(points[:, 0], points[:, 2], "s--", color="C0", markerfacecolor="none", markersize=9, label="schematic, upper (2 f2 - f1)")
    title = f"IMD3 at tt, tones 20 MHz apart\nschematic transistors: make twotone, {circuit}"
    if model is not None:
        points, circuit = model
        axis.plot(points[:, 0], points[:, 1], "o-", color="C1", label="model, lower")
        axis.plot(points[:, 0], points[:, 2], "s--", color="C1", markerfacecolor="none", markersize=9, label="model, upper")
        title += f"\nVerilog-A model: doc/data/model_twotone.csv, {circuit}"
    axis.axhline(-30, color="grey", linestyle=":", label="-30 dBc")
    axis.set_xlabel("output power per tone (dBm)")
    axis.set_ylabel("IMD3 (dBc)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    axis.set_title(title, fontsize=9)
    save(plt, figure, path)


def cg_width_points(path):
    """(cgs_cg_pf, transistor change, model change or nan) per CG width, the change being IMD3 at 2000 ohm less that at 200 ohm."""
    comment, rows = load(path, CG_WIDTH_COLUMNS)
    by_width = {}
    for row in rows:
        if row["status"] != "ok":
            say(f"datasheet: {path.name} case cg_scale {row['cg_scale']}, R_CG {row['rcg_ohm']} is {row['status']}, left out of the plot")
            continue
        ohms = number(row["rcg_ohm"], path, "rcg_ohm")
        nominal = next((value for value in (200.0, 2000.0) if abs(ohms - value) < 0.1 * value), None)
        if nominal is not None:
            by_width.setdefault(row["cg_scale"], {})[nominal] = row
    points = []
    for scale, pair in sorted(by_width.items(), key=lambda item: float(item[0])):
        if len(pair) != 2:
            say(f"datasheet: cg_scale {scale} lacks a good run at 200 or at 2000 ohm, left out of the plot")
            continue
        low, high = pair[200.0], pair[2000.0]
        change = number(high["imd3_dbc"], path, "imd3_dbc") - number(low["imd3_dbc"], path, "imd3_dbc")
        model = math.nan
        if low.get("model_imd3_dbc") and high.get("model_imd3_dbc"):
            model = number(high["model_imd3_dbc"], path, "model_imd3_dbc") - number(low["model_imd3_dbc"], path, "model_imd3_dbc")
        points.append((number(low["cgs_cg_pf"], path, "cgs_cg_pf"), change, model))
    if not points:
        raise RecordError(f"{path} holds no CG width with good runs at both 200 and 2000 ohm")
    return comment, np.array(points)


def plot_cg_width(comment, points, path):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=SIZE_IN)
    axis.plot(points[:, 0], points[:, 1], "o-", color="C0", label="schematic transistors")
    if np.any(np.isfinite(points[:, 2])):
        axis.plot(points[:, 0], points[:, 2], "s--", color="C1", label="Verilog-A model")
    axis.axhline(0.5, color="grey", linestyle=":", label="0.5 dB")
    axis.set_xlabel("CG gate-source capacitance per side (pF)")
    axis.set_ylabel("IMD3 at 2000 ohm less at 200 ohm (dB)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    views = "schematic transistors and Verilog-A model" if np.any(np.isfinite(points[:, 2])) else "schematic transistors"
    axis.set_title(f"Effect of R_CG against CG size, tt, {views}\n{run_name(comment)}, {circuit_of(comment)}", fontsize=10)
    save(plt, figure, path)


# Whole page

def build(root, view):
    """Draw every curve and rewrite the table; returns the problems that stopped a part."""
    corners = list(kit.corners(root))
    folder = root / FIGURES
    folder.mkdir(parents=True, exist_ok=True)
    problems = []

    # Rewrite the characteristics table
    try:
        page = root / PAGE
        if not page.is_file():
            raise RecordError(f"{PAGE} does not exist")
        page.write_text(replace_block(page.read_text(), characteristics(root, corners)))
        say(f"datasheet: wrote the characteristics table into {PAGE}")
    except (RecordError, KeyError, tomllib.TOMLDecodeError) as error:
        problems.append(f"characteristics table: {error}")

    # Draw the small-signal curves
    try:
        nets, circuit = networks(root, corners, view)
        plot_sparameters(nets, view, circuit, folder / "sparameters.png")
        plot_stability(nets, view, circuit, folder / "stability.png")
    except (RecordError, FileNotFoundError, ValueError) as error:
        problems.append(f"S-parameter curves: {error}")

    # Draw the large-signal curves
    try:
        plot_power(*power_curve(root), folder / "power_sweep.png")
    except RecordError as error:
        problems.append(f"power sweep: {error}")
    try:
        transistors = imd3_rows(root / TWOTONE, "schematic")
        model = None
        try:
            model = imd3_rows(root / MODEL_TWOTONE, "model")
        except RecordError as error:
            problems.append(f"IMD3 of the model: {error}")
        plot_imd3(transistors, model, folder / "imd3.png")
    except RecordError as error:
        problems.append(f"IMD3 curves: {error}")
    try:
        plot_cg_width(*cg_width_points(root / CG_WIDTH), folder / "cg_width.png")
    except RecordError as error:
        problems.append(f"R_CG against CG width: {error}")
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nipdrive.datasheet", description="Datasheet curves and characteristics table.")
    parser.add_argument("--view", choices=kit.VIEWS, default="extracted", help="view of the Touchstone files")
    options = parser.parse_args(argv)
    try:
        problems = build(kit.project_root(), options.view)
    except (kit.SetupError, RecordError) as error:
        fail(str(error))
    if problems:
        fail("the datasheet is incomplete:\n  " + "\n  ".join(problems))
    say("datasheet: every curve and the table written")


if __name__ == "__main__":
    main()
