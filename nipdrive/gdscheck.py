"""GDS checks of the drawn core"""

import argparse
import csv
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "layout" / "nipdrive_core.gds"
TABLE = ROOT / "layout" / "straps.csv"
COLUMNS = ("path", "part", "layer", "x1", "y1", "x2", "y2", "least", "idle_ma", "p1db_ma")
LATCHUP_UM = 15.0
LEAST_CUTS = 2

# Layers of the kit (sky130A.lyp)
LAYERS = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "nsdm": (93, 44), "psdm": (94, 20),
          "licon": (66, 44), "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
          "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20)}
LABELS = {"li1": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
CONDUCTORS = ("tap", "licon", "li1", "mcon", "met1", "via1", "met2", "via2", "met3", "via3", "met4")

# DC allowance at 125 C, 0.282 of the LEF's 90 C figures: mA per um of width, or mA per cut
ALLOWANCE = {"met1": 0.79, "met2": 0.79, "met3": 1.92, "met4": 1.92, "via1": 0.082, "via2": 0.136, "via3": 0.136,
             "strip": 0.79}
CUTS = ("via1", "via2", "via3")


class CheckError(ValueError):
    """A table or GDS that can't be checked."""


def read_table(path):
    """Rows of the strap table, with numbers parsed; raises CheckError on a bad row."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path} is missing")
    with path.open(newline="") as handle:
        reader = csv.DictReader(line for line in handle if not line.startswith("#"))
        if reader.fieldnames is None or tuple(reader.fieldnames) != COLUMNS:
            raise CheckError(f"{path}: columns are {reader.fieldnames}, not {', '.join(COLUMNS)}")
        rows = []
        for number, row in enumerate(reader, start=2):
            try:
                parsed = {key: row[key].strip() for key in ("path", "part", "layer")}
                parsed |= {key: float(row[key]) for key in COLUMNS[3:]}
            except (TypeError, ValueError, AttributeError):
                raise CheckError(f"{path}: row {number} has a missing or garbled number: {row}") from None
            if parsed["layer"] not in ALLOWANCE:
                raise CheckError(f"{path}: row {number} names layer {parsed['layer']}")
            if not parsed["path"] or not parsed["part"]:
                raise CheckError(f"{path}: row {number} has no path or part")
            if parsed["layer"] in CUTS and parsed["least"] < LEAST_CUTS:
                raise CheckError(f"{path}: row {number} allows a single cut")
            if parsed["least"] <= 0 or parsed["p1db_ma"] < 0 or parsed["idle_ma"] < 0:
                raise CheckError(f"{path}: row {number} has a least value or current out of range")
            rows.append(parsed)
    if not rows:
        raise CheckError(f"{path} lists no path")
    return rows


def flat_layout(path):
    """The layout and its top cell, flattened."""
    import klayout.db as db

    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path} is missing (run make layout)")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError(f"{path} has {len(tops)} top cells")
    top = tops[0]
    top.flatten(True)
    return layout, top


def region(layout, top, name):
    import klayout.db as db

    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(top.shapes(index))


def microns(layout, value):
    return value * layout.dbu


def strap_width(layout, metal, x1, y1, x2, y2):
    """Length of the metal piece that holds the section's midpoint, in um."""
    import klayout.db as db

    scale = 1 / layout.dbu
    start = db.Point(round(x1 * scale), round(y1 * scale))
    end = db.Point(round(x2 * scale), round(y2 * scale))
    middle = db.Point((start.x + end.x) // 2, (start.y + end.y) // 2)
    pieces = db.Edges([db.Edge(start, end)]) & metal
    for piece in pieces.each():
        if _on_edge(piece, middle):
            return microns(layout, piece.length())
    return 0.0


def _on_edge(edge, point):
    box_x = min(edge.p1.x, edge.p2.x) <= point.x <= max(edge.p1.x, edge.p2.x)
    box_y = min(edge.p1.y, edge.p2.y) <= point.y <= max(edge.p1.y, edge.p2.y)
    return box_x and box_y and abs(edge.distance(point)) <= 1


def strip_run(layout, metal, cuts, x1, y1, x2, y2):
    """Width of a vertical metal1 strip from (x1, y1) to (x2, y2) and its longest run past via1, in um.

    Current collected beyond the last cut runs all the way to it; current between two cuts parts
    at the middle, so an inner gap counts half.
    """
    import klayout.db as db

    if abs(x2 - x1) > 1e-9:
        raise CheckError(f"strip from ({x1}, {y1}) to ({x2}, {y2}) is not vertical")
    bottom, top = sorted((y1, y2))
    width = strap_width(layout, metal, x1 - 0.5, (bottom + top) / 2, x1 + 0.5, (bottom + top) / 2)
    scale = 1 / layout.dbu
    line = db.Region(db.Box(round(x1 * scale) - 1, round(bottom * scale), round(x1 * scale) + 1, round(top * scale)))
    covered = sorted((microns(layout, box.bottom), microns(layout, box.top))
                     for box in (polygon.bbox() for polygon in (cuts & line).merged().each()))
    if not covered:
        return width, top - bottom
    runs = [covered[0][0] - bottom, top - covered[-1][1]]
    runs += [(later[0] - earlier[1]) / 2 for earlier, later in zip(covered, covered[1:])]
    return width, max(runs)


def cut_count(layout, cuts, x1, y1, x2, y2):
    """Cuts whose centre lies in the box."""
    scale = 1 / layout.dbu
    left, right = sorted((x1 * scale, x2 * scale))
    bottom, top = sorted((y1 * scale, y2 * scale))
    count = 0
    for polygon in cuts.each():
        centre = polygon.bbox().center()
        if left <= centre.x <= right and bottom <= centre.y <= top:
            count += 1
    return count


def measure_straps(layout, top, rows):
    """Each row with its measured width or cut count and the allowance it gives."""
    merged = {name: region(layout, top, name).merged() for name in ("met1", "met2", "met3", "met4")}
    cuts = {name: region(layout, top, name) for name in CUTS}
    measured = []
    for row in rows:
        corners = (row["x1"], row["y1"], row["x2"], row["y2"])
        if row["layer"] in CUTS:
            value = cut_count(layout, cuts[row["layer"]], *corners)
            allowance = value * ALLOWANCE[row["layer"]]
            extra = {}
        elif row["layer"] == "strip":
            value, run = strip_run(layout, merged["met1"], cuts["via1"], *corners)
            length = abs(row["y2"] - row["y1"])
            allowance = value * ALLOWANCE["strip"] * length / run if run > 0 else math.inf
            extra = {"run_um": run}
        else:
            value = strap_width(layout, merged[row["layer"]], *corners)
            allowance = value * ALLOWANCE[row["layer"]]
            extra = {}
        measured.append(row | {"measured": value, "allowance_ma": allowance} | extra)
    return measured


def paths(measured):
    """Per path: parts in series, rows of one part in parallel; the least part sets the allowance."""
    grouped = {}
    for row in measured:
        grouped.setdefault(row["path"], {}).setdefault(row["part"], []).append(row)
    result = []
    for name, parts in grouped.items():
        allowances = {part: sum(row["allowance_ma"] for row in rows) for part, rows in parts.items()}
        weakest = min(allowances, key=allowances.get)
        p1db = max(row["p1db_ma"] for rows in parts.values() for row in rows)
        idle = max(row["idle_ma"] for rows in parts.values() for row in rows)
        margin = allowances[weakest] / p1db - 1 if p1db > 0 else math.inf
        result.append({"path": name, "weakest": weakest, "allowance_ma": allowances[weakest], "idle_ma": idle,
                       "p1db_ma": p1db, "margin": margin})
    return result


def nets_of_taps(layout, top):
    """Each tap polygon with the label names of its net, empty for a tap with no metal path to a label."""
    import klayout.db as db

    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {}
    for name in CONDUCTORS:
        index = layout.find_layer(*LAYERS[name])
        if index is None:
            index = layout.layer(*LAYERS[name])
        layers[name] = extractor.make_layer(index, name)
    for name in CONDUCTORS:
        extractor.connect(layers[name])
    for lower, cut, upper in (("tap", "licon", "li1"), ("li1", "mcon", "met1"), ("met1", "via1", "met2"),
                              ("met2", "via2", "met3"), ("met3", "via3", "met4")):
        extractor.connect(layers[lower], layers[cut])
        extractor.connect(layers[cut], layers[upper])
    for metal, (number, datatype) in LABELS.items():
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        text = extractor.make_text_layer(index, f"{metal}_label")
        extractor.connect(layers[metal], text)
    extractor.extract_netlist()

    circuit = extractor.netlist().circuit_by_name(top.name)
    if circuit is None:
        raise CheckError(f"no circuit {top.name} after extraction")
    taps = []
    for net in circuit.each_net():
        shapes = extractor.shapes_of_net(net, layers["tap"], True)
        if shapes.is_empty():
            continue
        names = sorted(name for name in net.name.split(",") if name) if net.name else []
        for polygon in shapes.merged().each():
            taps.append((polygon, names))
    return taps


def ring_failures(layout, taps):
    """Taps with no metal path to a labelled net."""
    failures = []
    for polygon, names in taps:
        if not names:
            box = polygon.bbox()
            failures.append(f"tap at ({microns(layout, box.left):.2f}, {microns(layout, box.bottom):.2f}) to "
                            f"({microns(layout, box.right):.2f}, {microns(layout, box.top):.2f}) has no metal path "
                            f"to a labelled net")
    return failures


def latchup_failures(layout, top, taps, reach_um=LATCHUP_UM):
    """n-diffusion farther than reach_um from every p-tap on a labelled net."""
    import klayout.db as db

    ptap = region(layout, top, "psdm")
    wired = db.Region([polygon for polygon, names in taps if names]) & ptap
    ndiff = region(layout, top, "diff") & region(layout, top, "nsdm")
    if ndiff.is_empty():
        return []

    # Grow the wired taps by a 64-sided polygon inside the circle, which errs on the safe side
    radius = reach_um / layout.dbu
    circle = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / 64)),
                                  round(radius * math.sin(2 * math.pi * k / 64))) for k in range(64)])
    covered = db.Region()
    for polygon in wired.merged().each():
        covered.insert(polygon.minkowski_sum(circle, False))
    outside = ndiff - covered.merged()
    failures = []
    for polygon in outside.merged().each():
        box = polygon.bbox()
        far = farthest(layout, wired, box)
        failures.append(f"n-diffusion at ({microns(layout, box.left):.2f}, {microns(layout, box.bottom):.2f}) to "
                        f"({microns(layout, box.right):.2f}, {microns(layout, box.top):.2f}) lies {far:.1f} um "
                        f"from the nearest wired tap, over {reach_um:g} um")
    return failures


def farthest(layout, wired, box):
    """Largest distance in um from the box's corners to the wired taps' edges."""
    edges = list(wired.edges().each())
    if not edges:
        return math.inf
    corners = [(box.left, box.bottom), (box.left, box.top), (box.right, box.bottom), (box.right, box.top)]
    return microns(layout, max(min(_distance(point, edge) for edge in edges) for point in corners))


def _distance(point, edge):
    x, y = point
    x1, y1, x2, y2 = edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y
    length = (x2 - x1) ** 2 + (y2 - y1) ** 2
    t = 0 if length == 0 else max(0.0, min(1.0, ((x - x1) * (x2 - x1) + (y - y1) * (y2 - y1)) / length))
    return math.hypot(x - (x1 + t * (x2 - x1)), y - (y1 + t * (y2 - y1)))


def counted(parts):
    """Parts joined by commas, a part that repeats given once with its count."""
    tally = {}
    for part in parts:
        tally[part] = tally.get(part, 0) + 1
    return ", ".join(part if count == 1 else f"{count} x {part}" for part, count in tally.items())


def markdown(measured, summary):
    """The strap table for the README, one line a path."""
    lines = ["| Path | Metal and width | Via cuts | Idle | P1dB | Allowance at 125 C | Margin |",
             "|---|---|---|---|---|---|---|"]
    for entry in summary:
        rows = [row for row in measured if row["path"] == entry["path"]]
        metals = counted(f"{'met1' if row['layer'] == 'strip' else row['layer']} {row['measured']:.2f} um"
                         + (f" ({row['run_um']:.2f} um past via1)" if "run_um" in row else "")
                         for row in rows if row["layer"] not in CUTS)
        cuts = counted(f"{row['measured']:.0f} {row['layer']}" for row in rows if row["layer"] in CUTS)
        lines.append(f"| {entry['path']} | {metals} | {cuts} | {entry['idle_ma']:.3g} mA | {entry['p1db_ma']:.3g} mA "
                     f"| {entry['allowance_ma']:.3g} mA ({entry['weakest']}) | {entry['margin']:+.0%} |")
    return "\n".join(lines)


def check(gds=GDS, table=TABLE, reach_um=LATCHUP_UM, show_table=False):
    """True when every listed strap and cut count holds, every tap is wired and every n-diffusion is in reach."""
    try:
        rows = read_table(table)
        layout, top = flat_layout(gds)
        print(f"gdscheck: {gds} against {table}", flush=True)

        # Straps and cuts on the listed DC paths
        measured = measure_straps(layout, top, rows)
        failures = []
        for row in measured:
            unit = "cuts" if row["layer"] in CUTS else "um"
            verdict = "ok" if row["measured"] >= row["least"] - 1e-6 else "FAIL"
            run = f", longest run past via1 {row['run_um']:.3f} um" if "run_um" in row else ""
            print(f"  {row['path']} / {row['part']}: {row['layer']} {row['measured']:.3f} {unit}{run} "
                  f"(least {row['least']:g}) {verdict}", flush=True)
            if verdict != "ok":
                failures.append(f"{row['path']} / {row['part']}: {row['layer']} {row['measured']:.3f} {unit}, "
                                f"under {row['least']:g}")
        summary = paths(measured)
        for entry in summary:
            print(f"  {entry['path']}: {entry['p1db_ma']:.3f} mA at P1dB against {entry['allowance_ma']:.3f} mA "
                  f"({entry['weakest']}), margin {entry['margin']:+.0%}", flush=True)
            if entry["margin"] < 0:
                failures.append(f"{entry['path']}: {entry['p1db_ma']:.3f} mA at P1dB over its allowance of "
                                f"{entry['allowance_ma']:.3f} mA ({entry['weakest']})")

        # Tap rings and latch-up distance
        taps = nets_of_taps(layout, top)
        if not taps:
            raise CheckError(f"{gds} holds no tap")
        print(f"gdscheck: {len(taps)} taps, {sum(1 for _, names in taps if names)} on a labelled net", flush=True)
        failures += ring_failures(layout, taps)
        failures += latchup_failures(layout, top, taps, reach_um)
    except CheckError as error:
        print(f"gdscheck: FAIL, {error}", flush=True)
        return False

    if show_table:
        print(markdown(measured, summary), flush=True)
    for failure in failures:
        print(f"gdscheck: FAIL {failure}", flush=True)
    if failures:
        print(f"gdscheck: FAIL, {len(failures)} findings", flush=True)
        return False
    print(f"gdscheck: PASS, {len(rows)} straps and cut counts, {len(taps)} taps", flush=True)
    return True


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", type=Path, default=GDS)
    parser.add_argument("--table", type=Path, default=TABLE)
    parser.add_argument("--markdown", action="store_true", help="print the strap table for the README")
    options = parser.parse_args(argv)
    return 0 if check(options.gds, options.table, show_table=options.markdown) else 1


if __name__ == "__main__":
    sys.exit(main())
