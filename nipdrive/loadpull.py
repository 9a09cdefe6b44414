"""Peak voltages into mismatched loads"""

import argparse
import cmath
import dataclasses
import math
import re
import resource
import shutil
import time
from concurrent.futures import ProcessPoolExecutor

from . import compress, crossings, kit, records, tones
from .bench import CENTRE_HZ, MeasurementError, ToneBench, fail, say
from .overdrive import vds_limit
from .vcgsweep import PEAK_COLUMNS, peaks, watched

CORNERS = ("ff_cold", "ss_cold", "ss_cold_hv")
VSWRS = (2.0, 3.0, math.inf)
CIRCLES = {"2": 2.0, "3": 3.0, "open": math.inf}
# Sixteen phases: at low drive the open circle's worst load lies between two of eight
PHASES = 16
LINE_OHM = 50.0
OPEN_OHM = 1e9
FLOORS_DB = (10.0, 20.0)
LATER_FLOORS_DB = (2.0, 10.0)
BISECTIONS = 4
ROUNDS = 4
LEVEL_TOLERANCE_DB = 0.01

# The mismatched runs keep 25 cycles after the 20 ns settling, against compress's 121
RECORD_S = 25 / CENTRE_HZ
DATASHEET = "doc/datasheet.md"
OUTPUT = "doc/data/loadpull.csv"
RATING_OUTPUT = "doc/data/loadpull_rating.csv"
OFF_OUTPUT = "doc/data/loadpull_off.csv"
ENABLE_LINE = re.compile(r"^renable\s+sup\s+enable\s+1k\s*$", re.M | re.I)
LOAD_LINE = re.compile(r"^rload\s+rf_out\s+0\s+50\s*$", re.M | re.I)
RATED_LINE = re.compile(r"^\|\s*Available input power at rf_in\s*\|\s*(-?\d+(?:\.\d+)?)\s*dBm\s*\|", re.M)
COLUMNS = ("corner", "vswr", "phase_deg", "load_real_ohm", "load_imag_ohm", "line_ps", "drive", "available_dbm", "output_dbm",
           "gain_db", *PEAK_COLUMNS, "within_limit", "cpu_s", "status")
RATING_COLUMNS = ("criterion", "corner", "load", "vswr", "worst_phase_deg", "rated_dbm", "peak_at_rated_v", "peak_device",
                  "setting_phase_deg", "largest_within_dbm", "reaches_limit_dbm", "smallest_over_dbm", "derating_db", "matched_output_dbm", "status")


@dataclasses.dataclass(frozen=True)
class Load:
    """A resistor of VSWR times 50 ohm behind a lossless 50 ohm line, the k-th of PHASES lengths up to half a wavelength.

    An infinite VSWR leaves the line's end open, which puts the load on the
    circle of reflection 1 with the short a quarter wave from the open.
    """

    vswr: float
    step: int

    @property
    def resistance(self):
        # Give the open end a resistor of 1 Gohm so that it has a DC path and a power to read
        return OPEN_OHM if math.isinf(self.vswr) else LINE_OHM * self.vswr

    @property
    def delay_s(self):
        return self.step / (2 * PHASES * CENTRE_HZ)

    @property
    def reflection(self):
        magnitude = 1.0 if math.isinf(self.vswr) else (self.vswr - 1) / (self.vswr + 1)
        return magnitude * cmath.exp(-2j * math.pi * self.step / PHASES)

    @property
    def phase_deg(self):
        return round(math.degrees(cmath.phase(self.reflection)) % 360, 6) % 360

    @property
    def impedance(self):
        if abs(1 - self.reflection) < 1e-12:
            return complex(math.inf, 0.0)
        return LINE_OHM * (1 + self.reflection) / (1 - self.reflection)

    def columns(self):
        return {"vswr": self.vswr, "phase_deg": self.phase_deg, "load_real_ohm": self.impedance.real,
                "load_imag_ohm": self.impedance.imag, "line_ps": 1e12 * self.delay_s}

    def label(self):
        return f"{circle_name(self.vswr)} at {self.phase_deg:g} degrees"


def circle_name(vswr):
    if vswr == 1.0:
        return "50 ohm"
    return "open circle" if math.isinf(vswr) else f"{vswr:g}:1"


MATCHED = {"vswr": 1.0, "phase_deg": 0.0, "load_real_ohm": LINE_OHM, "load_imag_ohm": 0.0, "line_ps": 0.0}


def with_load(deck, load):
    """The tone bench with its 50 ohm load replaced by the line and resistor of load.

    The line gets large rel and abs so that it does not set a breakpoint at
    every slope change of its delayed wave. With the defaults, the 2:1 load
    at 0 degrees stopped ngspice at 5.3 ns with a timestep too small, and the
    fixed 1 ps step holds the accuracy without those breakpoints.
    """
    text, count = LOAD_LINE.subn(f"* Load on a VSWR circle, an ideal line ahead of a resistor\n"
                                 f"tload rf_out 0 load_end 0 z0={LINE_OHM:g} td={load.delay_s!r} rel=100 abs=100\n"
                                 f"rload load_end 0 {load.resistance:g}", deck)
    if count != 1:
        raise MeasurementError(f"the tone bench has {count} lines 'rload rf_out 0 50', not one")
    return text


def with_enable_low(deck):
    """The tone bench with enable pulled to vss through the register's 1 kohm instead of held high."""
    text, count = ENABLE_LINE.subn("* Hold enable low, the IP in power-down\nrenable 0 enable 1k", deck)
    if count != 1:
        raise MeasurementError(f"the tone bench has {count} lines 'renable sup enable 1k', not one")
    return text


class LoadBench(ToneBench):
    watched = (*ToneBench.watched, "v(load_end)")

    def __init__(self, setup, name, load, saves=(), enable_low=False):
        self.load = load
        self.enable_low = enable_low
        super().__init__(setup, name, CENTRE_HZ, CENTRE_HZ, saves)

    def deck_text(self, f1, f2):
        text = with_load(super().deck_text(f1, f2), self.load)
        return with_enable_low(text) if self.enable_low else text


def rated_input(root):
    """The absolute maximum input of the datasheet, dBm available."""
    found = RATED_LINE.findall((root / DATASHEET).read_text())
    if len(found) != 1:
        raise kit.SetupError(f"{DATASHEET} has {len(found)} rows 'Available input power at rf_in', not one")
    return float(found[0])


def worker_setup(setup, case):
    """A run folder of its own for one case, beside the corner's header and cells."""
    folder = setup.folder / case
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(setup.folder / ".spiceinit", folder / ".spiceinit")
    return dataclasses.replace(setup, folder=folder, environment=setup.environment | {"SPICE_USERINIT_DIR": str(folder)})


def drive_row(setup, bench, devices, available_dbm, drive, load, limit):
    """One transient with the whole run kept, and its row."""
    started = time.process_time()
    plot, stop = bench.transient((tones.emf_for_dbm(available_dbm), 0.0), RECORD_S, whole=True)
    return run_row(setup, plot, stop, RECORD_S, devices, drive, load, limit, bench.cpu_seconds[-1] + time.process_time() - started)


def run_row(setup, plot, stop, duration, devices, drive, load, limit, cpu):
    """The row of one whole run: the load, the drive, the power into the resistor and the peaks."""
    started = time.process_time()
    source = tones.phasors(plot.scale, plot["src"], stop, duration, [CENTRE_HZ])[0]
    if load is None:
        output = tones.dbm(tones.phasors(plot.scale, plot["rf_out"], stop, duration, [CENTRE_HZ])[0])
    else:
        output = tones.dbm(tones.phasors(plot.scale, plot["v(load_end)"], stop, duration, [CENTRE_HZ])[0], load.resistance)
    row = {"corner": setup.corner, **(MATCHED if load is None else load.columns()), "drive": drive,
           "available_dbm": float(tones.available_dbm(source)), "output_dbm": float(output)}
    row["gain_db"] = row["output_dbm"] - row["available_dbm"]
    row |= peaks(plot, devices)
    row["within_limit"] = "yes" if worst_peak(row) <= limit else "no"
    row["cpu_s"] = cpu + time.process_time() - started
    row["status"] = "ok"
    say(f"loadpull: {setup.corner}, {'1:1' if load is None else load.label()}, {drive} drive {row['available_dbm']:.2f} dBm, "
        f"output {row['output_dbm']:.2f} dBm, V_DS {row['vds_peak_v']:.4f} V on {row['vds_device']}, "
        f"V_GD {row['vgd_peak_v']:.4f} V, {row['cpu_s']:.0f} s CPU")
    return row


def worst_peak(row):
    return max(row["vds_peak_v"], row["vgd_peak_v"])


def same_level(first, second):
    return abs(first - second) <= LEVEL_TOLERANCE_DB


def failed(case, error):
    reason = " ".join(str(error).split())[:300] or type(error).__name__
    say(f"loadpull: {case.get('corner')} {case.get('vswr', '')} {case.get('drive', '')}: failed, {reason}")
    return {**case, "status": f"failed: {reason}"}


def matched(setup, rated, limit):
    """The 50 ohm P1dB drive of a corner by the secant search, and rows at it and at the rated input."""
    setup = worker_setup(setup, "matched")
    case = {"corner": setup.corner, **MATCHED}
    rows = []
    try:
        devices, nodes = watched(setup)
        with ToneBench(setup, "loadpull", CENTRE_HZ, CENTRE_HZ, nodes) as bench:
            started = time.process_time()
            search = compress.SecantSearch(bench, setup.vdd, "save " + " ".join(bench.watched))
            final = search.run()
            cpu = bench.session.cpu_seconds() + time.process_time() - started
            rows.append(run_row(setup, final.plot, final.stop, compress.DURATION_S, devices, "p1db", None, limit, cpu))

            # Repeat the P1dB drive on the short record to check it against the search's run
            bench.saves = search.full_saves
            rows.append(drive_row(setup, bench, devices, final.available_dbm, "p1db short", None, limit))
            rows.append(drive_row(setup, bench, devices, rated, "rated", None, limit))
    except records.CASE_ERRORS as error:
        rows.append(failed(case | {"drive": ("p1db", "p1db short", "rated")[min(len(rows), 2)]}, error))
    return rows


def derated(setup, levels, limit):
    """Rows of the 50 ohm load at each derated input, in one ngspice session."""
    setup = worker_setup(setup, "derated")
    rows = []
    try:
        devices, nodes = watched(setup)
        with ToneBench(setup, "loadpull", CENTRE_HZ, CENTRE_HZ, nodes) as bench:
            for level in levels:
                rows.append(drive_row(setup, bench, devices, level, "derated", None, limit))
    except records.CASE_ERRORS as error:
        done = len(rows)
        rows += [failed({"corner": setup.corner, **MATCHED, "drive": "derated", "available_dbm": level}, error) for level in levels[done:]]
    return rows


def mismatched(setup, load, drives, limit):
    """Rows of one load at each (name, available dBm) drive, in one ngspice session."""
    setup = worker_setup(setup, f"vswr{load.vswr:g}_step{load.step}")
    rows = []
    try:
        devices, nodes = watched(setup)
        with LoadBench(setup, "loadpull", load, nodes) as bench:
            for drive, level in drives:
                rows.append(drive_row(setup, bench, devices, level, drive, load, limit))
    except records.CASE_ERRORS as error:
        done = {row["drive"] for row in rows}
        rows += [failed({"corner": setup.corner, **load.columns(), "drive": drive, "available_dbm": level}, error)
                 for drive, level in drives if drive not in done]
    return rows


def powered_down(setup, load, rated, limit):
    """The row of one load at the rated input with enable low."""
    setup = worker_setup(setup, f"off_vswr{load.vswr:g}_step{load.step}")
    try:
        devices, nodes = watched(setup)
        with LoadBench(setup, "loadpull", load, nodes, enable_low=True) as bench:
            return [drive_row(setup, bench, devices, rated, "rated, enable low", load, limit)]
    except records.CASE_ERRORS as error:
        return [failed({"corner": setup.corner, **load.columns(), "drive": "rated, enable low", "available_dbm": rated}, error)]


def bisect(setup, load, known, top, limit, floors=FLOORS_DB):
    """Rows of a fixed number of halvings of the drive between a level within the limit and top, an input over it."""
    setup = worker_setup(setup, f"vswr{load.vswr:g}_step{load.step}_bisection_{top:.4f}")
    rows = []
    try:
        devices, nodes = watched(setup)
        with LoadBench(setup, "loadpull", load, nodes) as bench:
            below = [row["available_dbm"] for row in known if row["within_limit"] == "yes" and row["available_dbm"] < top]
            low = max(below) if below else None

            # Step down from top until every device is within the limit
            for floor in floors if low is None else ():
                row = drive_row(setup, bench, devices, top - floor, f"floor {floor:g} dB", load, limit)
                rows.append(row)
                if row["within_limit"] == "yes":
                    low = row["available_dbm"]
                    break
            if low is None:
                raise MeasurementError(f"every device is not within {limit:g} V even at {top - floors[-1]:.2f} dBm")
            over = [row["available_dbm"] for row in [*known, *rows] if row["within_limit"] == "no" and low < row["available_dbm"] <= top]
            high = min(over, default=top)
            for count in range(1, BISECTIONS + 1):
                row = drive_row(setup, bench, devices, (low + high) / 2, f"bisection {count}", load, limit)
                rows.append(row)
                if row["within_limit"] == "yes":
                    low = row["available_dbm"]
                else:
                    high = row["available_dbm"]
    except records.CASE_ERRORS as error:
        rows.append(failed({"corner": setup.corner, **load.columns(), "drive": f"bisection {len(rows) + 1}"}, error))
    return rows


def settle(run, setups, loads, rows, rated, limit, corners, phases):
    """Rows that bring each circle over the limit at the rated input to an input within it at every phase.

    Each round bisects the phase over the limit at the least input, below
    that input, and then runs every other phase of the circle at the largest
    input the bisection found within the limit. A phase over the limit there
    starts the next round. run takes (function, arguments) jobs and gives
    their rows; a circle not settled after ROUNDS rounds gets a failed row.
    """
    added = []

    def known(corner, load):
        return [row for row in [*rows, *added] if row["corner"] == corner and row.get("vswr") == load.vswr
                and row.get("phase_deg") == load.phase_deg and row["status"] == "ok"]

    # Start from the worst phase at the rated input
    pending = {}
    for corner in corners:
        for vswr in dict.fromkeys(load.vswr for load in loads):
            worst = worst_at_rated(rows, corner, vswr, phases=phases)
            if worst is not None and worst_peak(worst) > limit:
                load = next(load for load in loads if load.vswr == vswr and load.phase_deg == worst["phase_deg"])
                pending[corner, vswr] = (load, rated)

    for count in range(ROUNDS):
        if not pending:
            break

        # Bisect each pending phase below the input it was over the limit at
        floors = FLOORS_DB if count == 0 else LATER_FLOORS_DB
        jobs = [(bisect, (setups[corner], load, known(corner, load), top, limit, floors)) for (corner, vswr), (load, top) in pending.items()]
        added += [row for found in run(jobs) for row in found]

        # Run every other phase at the largest input the bisection found within the limit
        levels, jobs = {}, []
        for (corner, vswr), (load, top) in pending.items():
            within = [row["available_dbm"] for row in known(corner, load) if row["within_limit"] == "yes" and row["available_dbm"] < top]
            if not within:
                continue
            levels[corner, vswr] = level = max(within)
            for other in loads:
                if other.vswr == vswr and not any(same_level(row["available_dbm"], level) for row in known(corner, other)):
                    jobs.append((mismatched, (setups[corner], other, [("confirm", level)], limit)))
        added += [row for found in run(jobs) for row in found]

        # Carry on from the worst phase still over the limit
        pending = {}
        for (corner, vswr), level in levels.items():
            group = [row for row in [*rows, *added] if row["corner"] == corner and row.get("vswr") == vswr and row["status"] == "ok"
                     and same_level(row["available_dbm"], level)]
            over = [row for row in group if worst_peak(row) > limit]
            if over:
                worst = max(over, key=worst_peak)
                pending[corner, vswr] = (next(load for load in loads if load.vswr == vswr and load.phase_deg == worst["phase_deg"]), level)
    for (corner, vswr), (load, top) in pending.items():
        added.append(failed({"corner": corner, **load.columns(), "drive": "confirm", "available_dbm": top},
                            MeasurementError(f"a phase is still over the limit after round {ROUNDS}, the last")))
    return added


def run_all(pool, jobs):
    """Results of (function, arguments) jobs in order.

    A worker that dies or raises fails its own case, which is kept as a row,
    so that an unattended run still writes the cases that finished.
    """
    futures = [pool.submit(function, *arguments) for function, arguments in jobs]
    results = []
    for future, (function, arguments) in zip(futures, jobs):
        case = {"corner": arguments[0].corner}
        if len(arguments) > 1 and isinstance(arguments[1], Load):
            case |= arguments[1].columns()
        try:
            results.append(future.result())
        except Exception as error:
            results.append([failed(case | {"drive": f"{function.__name__} run"}, error)])
    return results


def vds_peak(row):
    return row["vds_peak_v"]


# The specification holds V_DS alone to the limit; the second criterion adds V_GD
CRITERIA = {"vds": vds_peak, "vds and vgd": worst_peak}


def worst_at_rated(rows, corner, vswr, peak=worst_peak, phases=PHASES):
    """The row of the worst phase at the rated input, or None when a case of the circle failed."""
    case = [row for row in rows if row["corner"] == corner and row.get("vswr") == vswr]
    at_rated = [row for row in case if row.get("drive") == "rated" and row["status"] == "ok"]
    if any(row["status"] != "ok" for row in case) or len(at_rated) < (phases if vswr > 1 else 1):
        return None
    return max(at_rated, key=peak)


def rate_circle(rows, corner, vswr, rated, limit, criterion, phases):
    """The worst phase of one circle at the rated input, and the largest input run at every phase of it within the limit.

    An input counts only when every phase was run there and no phase was
    over the limit at it or at any lower input. The phase that sets the
    rating is the one over the limit at the least input above it, and the
    limit is interpolated between its two runs.
    """
    peak = CRITERIA[criterion]
    case = [row for row in rows if row["corner"] == corner and row.get("vswr") == vswr]
    entry = {"criterion": criterion, "corner": corner, "load": circle_name(vswr), "vswr": vswr, "rated_dbm": rated}
    worst = worst_at_rated(rows, corner, vswr, peak, phases)
    if worst is None:
        return entry | {"status": "failed: not every case of this circle ran"}
    device = worst["vds_device"] if criterion == "vds" or worst["vds_peak_v"] >= worst["vgd_peak_v"] else worst["vgd_device"]
    entry |= {"worst_phase_deg": worst["phase_deg"], "peak_at_rated_v": peak(worst), "peak_device": device}
    if peak(worst) <= limit:
        return entry | {"largest_within_dbm": rated, "derating_db": 0.0, "status": "ok"}

    # Take the least input over the limit at any phase
    over = min((row for row in case if peak(row) > limit), key=lambda row: (row["available_dbm"], -peak(row)))
    every = {row["phase_deg"] for row in case if row.get("drive") == "rated"}
    complete = []
    for row in case:
        level = row["available_dbm"]
        if level < over["available_dbm"] - LEVEL_TOLERANCE_DB and not any(same_level(level, known) for known in complete):
            if {other["phase_deg"] for other in case if same_level(other["available_dbm"], level)} >= every:
                complete.append(level)
    entry["smallest_over_dbm"] = over["available_dbm"]
    entry["setting_phase_deg"] = over["phase_deg"]
    if not complete:
        return entry | {"status": "failed: no input below the least over the limit was run at every phase"}

    # Interpolate the limit at the setting phase between its runs either side
    low = max(complete)
    below = next(row for row in case if row["phase_deg"] == over["phase_deg"] and same_level(row["available_dbm"], low))
    entry["largest_within_dbm"] = low
    entry["reaches_limit_dbm"] = low + (limit - peak(below)) / (peak(over) - peak(below)) * (over["available_dbm"] - low)
    return entry | {"derating_db": rated - low, "status": "ok"}


def least_input(entries, template, rated):
    """The entry of template whose input is the least of entries, the highest peak at the rated input with it.

    It fails when any of entries failed, or when there is none.
    """
    if not entries or any(entry["status"] != "ok" for entry in entries):
        return template | {"status": "failed: " + ("a corner or circle has no rating" if entries else "nothing to rate")}
    least = max(entries, key=lambda entry: entry["derating_db"])
    highest = max(entries, key=lambda entry: entry["peak_at_rated_v"])
    return template | {"vswr": least["vswr"], "worst_phase_deg": least.get("worst_phase_deg"), "peak_at_rated_v": highest["peak_at_rated_v"],
                       "setting_phase_deg": least.get("setting_phase_deg"),
                       "peak_device": highest["peak_device"], "largest_within_dbm": rated - least["derating_db"],
                       "reaches_limit_dbm": least.get("reaches_limit_dbm"), "derating_db": least["derating_db"], "status": "ok"}


def rating(rows, rated, limit, criterion="vds and vgd", circles=(1.0, *VSWRS), phases=PHASES):
    """For each corner and circle, the worst phase at the rated input and the largest input there within the limit.

    The 50 ohm load counts as a VSWR of 1. A corner or circle with any
    failed case gets no rating. Each corner's "any" entry is its least input
    over every circle, and the "every" entries take the least over corners.
    """
    found = []
    for corner in dict.fromkeys(row["corner"] for row in rows):
        entries = [rate_circle(rows, corner, vswr, rated, limit, criterion, phases) for vswr in circles]
        found += entries
        found.append(least_input(entries, {"criterion": criterion, "corner": corner, "load": "any", "rated_dbm": rated}, rated))

    # Take the least input of every corner for each circle and for any load
    for load in [circle_name(vswr) for vswr in circles] + ["any"]:
        entries = [entry for entry in found if entry["load"] == load]
        template = {"criterion": criterion, "corner": "every", "load": load, "rated_dbm": rated}
        if load != "any":
            template["vswr"] = next(vswr for vswr in circles if circle_name(vswr) == load)
        found.append(least_input(entries, template, rated))
    return found


def derated_levels(found, rated):
    """The inputs below the rated one that the entries derate to, each once."""
    levels = []
    for entry in found:
        level = entry.get("largest_within_dbm")
        if entry["status"] == "ok" and level is not None and level < rated - LEVEL_TOLERANCE_DB:
            if not any(same_level(level, known) for known in levels):
                levels.append(level)
    return sorted(levels)


def with_matched_output(found, rows):
    """Each rated entry with the output into 50 ohm at its input, the least over corners for "every".

    The output comes from the 50 ohm rows run at that input. An entry whose
    input has no such row at one of its corners fails.
    """
    corners = list(dict.fromkeys(row["corner"] for row in rows))
    done = []
    for entry in found:
        if entry["status"] != "ok":
            done.append(entry)
            continue
        level = entry["largest_within_dbm"]
        outputs = []
        for corner in corners if entry["corner"] == "every" else [entry["corner"]]:
            matched = [row for row in rows if row["corner"] == corner and row.get("vswr") == 1.0 and row["status"] == "ok"
                       and row.get("drive") in ("rated", "derated") and same_level(row["available_dbm"], level)]
            if not matched:
                outputs = None
                break
            outputs.append(matched[0]["output_dbm"])
        if outputs is None:
            done.append(entry | {"status": f"failed: no 50 ohm run at {level:.2f} dBm"})
        else:
            done.append(entry | {"matched_output_dbm": min(outputs)})
    return done


def ratings_of_circles(rows, rated, limit, circles=VSWRS, phases=PHASES):
    return [entry for criterion in CRITERIA for entry in rating(rows, rated, limit, criterion, (1.0, *circles), phases)]


def ratings(rows, rated, limit, circles=VSWRS, phases=PHASES):
    return with_matched_output(ratings_of_circles(rows, rated, limit, circles, phases), rows)


def from_record(path):
    """The rows of a load-mismatch record with their figures as numbers, and the circuit its first line names."""
    comment, rows = records.read(path)
    for row in rows:
        for name, value in row.items():
            if name not in ("corner", "drive", "status", "within_limit") and not name.endswith("_device") and value not in ("", None):
                row[name] = float(value)
    found = re.search(r"circuit at \w+(, local changes in \w+/)*", comment)
    return rows, found[0] if found else "circuit of no known commit"


def simulate_off(root, options, limit, rated):
    """Every load at the rated input with enable low, in a pool of options.jobs workers."""
    text = kit.netlist_text(root, options.view)
    setups = {corner: kit.standalone("loadpull", corner, root=root, netlist=text, view=options.view,
                                     corner=crossings.CROSSINGS.get(corner)) for corner in options.corners}
    loads = [Load(CIRCLES[name], step) for name in options.circles for step in options.steps]
    say(f"loadpull: enable low, {len(options.corners)} corners, {len(loads)} loads, rated input {rated:g} dBm, {options.jobs} runs at once")
    with ProcessPoolExecutor(max(1, options.jobs)) as pool:
        jobs = [(powered_down, (setups[corner], load, rated, limit)) for corner in options.corners for load in loads]
        return [row for found in run_all(pool, jobs) for row in found]


def simulate(root, options, limit, rated):
    """Every case of the record, in a pool of options.jobs workers."""
    text = kit.netlist_text(root, options.view)
    setups = {corner: kit.standalone("loadpull", corner, root=root, netlist=text, view=options.view,
                                     corner=crossings.CROSSINGS.get(corner)) for corner in options.corners}
    circles = [CIRCLES[name] for name in options.circles]
    loads = [Load(vswr, step) for vswr in circles for step in options.steps]
    say(f"loadpull: {len(options.corners)} corners, {len(loads)} loads, rated input {rated:g} dBm, limit {limit:g} V, "
        f"{options.jobs} runs at once")

    with ProcessPoolExecutor(max(1, options.jobs)) as pool:

        # Find each corner's P1dB drive into 50 ohm
        rows = [row for found in run_all(pool, [(matched, (setups[corner], rated, limit)) for corner in options.corners])
                for row in found]
        drives = {row["corner"]: row["available_dbm"] for row in rows if row.get("drive") == "p1db" and row["status"] == "ok"}

        # Run every load at the P1dB drive and the rated input
        jobs = []
        for corner in options.corners:
            levels = ([("p1db", drives[corner])] if corner in drives else []) + [("rated", rated)]
            jobs += [(mismatched, (setups[corner], load, levels, limit)) for load in loads]
            if corner not in drives:
                rows += [{"corner": corner, **load.columns(), "drive": "p1db", "status": "failed: no P1dB drive at this corner"}
                         for load in loads]
        rows += [row for found in run_all(pool, jobs) for row in found]

        # Bisect and confirm each circle until one input is within the limit at every phase
        rows += settle(lambda jobs: run_all(pool, jobs), setups, loads, rows, rated, limit, options.corners, len(options.steps))

        # Run 50 ohm at every derated input, for the output that the rating gives with it
        levels = derated_levels(ratings_of_circles(rows, rated, limit, circles, len(options.steps)), rated)
        if levels:
            say(f"loadpull: 50 ohm at the derated inputs {', '.join(f'{level:.2f}' for level in levels)} dBm")
            rows += [row for found in run_all(pool, [(derated, (setups[corner], levels, limit)) for corner in options.corners])
                     for row in found]

    order = {"p1db": 0, "p1db short": 1, "rated": 2, "derated": 3}
    rows.sort(key=lambda row: (options.corners.index(row["corner"]), row.get("vswr", 0), row.get("phase_deg") or 0,
                               order.get(row.get("drive"), 3), row.get("available_dbm") or 0))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nipdrive.loadpull",
                                     description="Peak V_DS and V_GD of every device into loads on the 2:1, 3:1 and open VSWR circles.")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS),
                        help="sign-off corners, or crossings of nipdrive.crossings such as ss_cold_hv_high")
    parser.add_argument("--view", choices=kit.VIEWS, default="extracted")
    parser.add_argument("-j", "--jobs", type=int, default=3, help="ngspice runs at once")
    parser.add_argument("--circles", nargs="+", choices=list(CIRCLES), default=list(CIRCLES), help="VSWR circles, open for reflection 1")
    parser.add_argument("--steps", nargs="+", type=int, choices=range(1, PHASES + 1), default=list(range(1, PHASES + 1)),
                        help=f"line lengths in 1/{2 * PHASES} of a wavelength, {PHASES} for the bare resistor")
    parser.add_argument("--output", default=OUTPUT)
    parser.add_argument("--rating-output", default=RATING_OUTPUT)
    parser.add_argument("--from-record", action="store_true", help="rate from the record at --output without simulating")
    parser.add_argument("--enable-low", action="store_true",
                        help=f"run every load at the rated input with enable low instead, into --output (default {OFF_OUTPUT})")
    options = parser.parse_args(argv)
    if options.enable_low and options.from_record:
        parser.error("--enable-low simulates, so it can't be given with --from-record")
    if options.enable_low and options.output == OUTPUT:
        options.output = OFF_OUTPUT
    options.steps = sorted(set(options.steps))
    circles = [CIRCLES[name] for name in options.circles]
    started = time.monotonic()
    try:
        root = kit.project_root()
        limit = vds_limit(root)
        rated = rated_input(root)
        view = "extracted core" if options.view == "extracted" else "schematic transistors"
        if options.enable_low:
            circuit = records.revision(root)
            rows = simulate_off(root, options, limit, rated)
            command = (f"make loadpull-off (python3 -m nipdrive.loadpull --enable-low --corners {' '.join(options.corners)} "
                       f"--circles {' '.join(options.circles)} --view {options.view} -j {options.jobs})")
            records.write(root / options.output, command, COLUMNS, rows,
                          "enable held low through 1 kohm, the rated input at every load, peaks of the amplifier's devices over each "
                          f"whole run of {1e9 * (ToneBench.settle + RECORD_S):.1f} ns", circuit, view=view)
            worst = max((row for row in rows if row["status"] == "ok"), key=worst_peak, default=None)
            if worst is not None:
                say(f"loadpull: enable low, largest peak {worst_peak(worst):.4f} V, {worst['corner']} "
                    f"{circle_name(worst['vswr'])} at {worst['phase_deg']:g} degrees on {worst['vds_device']}")
            if worst is None or any(row["status"] != "ok" for row in rows):
                fail("loadpull: some cases failed, see the record")
            return
        if options.from_record:
            rows, circuit = from_record(root / options.output)
            command = f"make loadpull-rating (python3 -m nipdrive.loadpull --from-record), from {options.output}"
        else:
            circuit = records.revision(root)
            rows = simulate(root, options, limit, rated)
            usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
            cpu = sum(use.ru_utime + use.ru_stime for use in usage)
            wall = time.monotonic() - started
            say(f"loadpull: {cpu:.0f} s CPU, {wall:.0f} s wall")
            subset = ""
            if options.circles != list(CIRCLES):
                subset += f" --circles {' '.join(options.circles)}"
            if options.steps != list(range(1, PHASES + 1)):
                subset += f" --steps {' '.join(map(str, options.steps))}"
            if options.output != OUTPUT or options.rating_output != RATING_OUTPUT:
                subset += f" --output {options.output} --rating-output {options.rating_output}"
            command = (f"make loadpull (python3 -m nipdrive.loadpull --corners {' '.join(options.corners)}{subset} "
                       f"--view {options.view} -j {options.jobs})")
            ends = [f"{LINE_OHM * vswr:g} ohm" for vswr in circles if not math.isinf(vswr)]
            ends += [f"an open end ({OPEN_OHM:g} ohm)" for vswr in circles if math.isinf(vswr)]
            note = (f"the amplifier's devices (dummies included) over each whole run, {1e9 * (ToneBench.settle + RECORD_S):.1f} ns "
                    f"except the 50 ohm P1dB row of the search ({1e9 * (ToneBench.settle + compress.DURATION_S):.0f} ns), "
                    f"loads as a {LINE_OHM:g} ohm lossless line ahead of {', '.join(ends)}, "
                    f"{cpu:.0f} s CPU and {wall:.0f} s wall in all")
            records.write(root / options.output, command, COLUMNS, rows, note, circuit, view=view)
        found = ratings(rows, rated, limit, circles, len(options.steps))
        records.write(root / options.rating_output, command, RATING_COLUMNS, found,
                      f"the largest available input run at every phase of each circle with every device within the {limit:g} V "
                      f"limit, on V_DS alone and on the larger of V_DS and V_GD", circuit, view=view)
    except (OSError, kit.SetupError, MeasurementError, ValueError, KeyError) as error:
        fail(str(error))

    # Report the rating
    for entry in found:
        if entry["status"] != "ok":
            say(f"loadpull: {entry['criterion']}, {entry['corner']} {entry['load']}, {entry['status']}")
            continue
        where = ""
        if entry.get("setting_phase_deg") is not None:
            where = f", set by {circle_name(entry['vswr'])} at {entry['setting_phase_deg']:g} degrees"
        say(f"loadpull: {entry['criterion']}, {entry['corner']} {entry['load']}{where}, "
            f"{entry['peak_at_rated_v']:.4f} V at the rated input, within {limit:g} V up to "
            f"{entry['largest_within_dbm']:.2f} dBm, {entry['matched_output_dbm']:.2f} dBm into 50 ohm there")
    if any(entry["status"] != "ok" for entry in found) or any(row["status"] != "ok" for row in rows):
        fail("loadpull: some cases failed, see the record")


if __name__ == "__main__":
    main()
