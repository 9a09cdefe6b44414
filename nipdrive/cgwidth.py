"""CG width sweep and the CS g_m3 zero"""

import argparse
import concurrent.futures
import dataclasses
import functools
import math
import multiprocessing
import re

import numpy as np

from . import kit, model, rawfile, rcg, records, twotone, zenv
from .bench import CENTRE_HZ, MeasurementError, fail, say
from .mismatch import BENCH_ISET_A, BiasedBench
from .ngspice import run_batch

SCALES = (1, 2, 4, 8, 16, 32)
VALUES_OHM = (200, 2000)
JOBS = 3
OUTPUT = "doc/data/cg_width.csv"
GM3_OUTPUT = "doc/data/gm3_zero.csv"
CHANGE_DB = 0.5

# Devices that scale together, by cell, so that the replica CG tracks the core CG
CG_DEVICES = (("cascode_pair", "xcg_p"), ("cascode_pair", "xcg_n"), ("mirror", "xrep_cg"))
GEOMETRY = ("w", "nf", "ad", "as", "pd", "ps")

# BSIM4 instances inside the kit's nfet_01v8 wrapper, as ngspice names them in the tone bench
INNER = "msky130_fd_pr__nfet_01v8"
CG_DEVICE = f"m.xdut.xcore.xpair.xcg_p.{INNER}"
CS_DEVICES = {"p": ("xcs_p1", "xcs_p2"), "n": ("xcs_n1", "xcs_n2")}

# One side's CS pair for the g_m3 sweep, as drawn in cascode_pair
CS_UNIT = "sky130_fd_pr__nfet_01v8 l=0.15 w=82.5 nf=11 ad=13.05 as=13.05 pd=93.48 ps=93.48"
SWEEP_V = (0.4, 1.2)
STEP_V = 0.5e-3
SIDE_TOLERANCE = 2e-3

MODEL_COLUMNS = ("model_imd3_dbc", "model_cubic_dbc", "model_envelope_dbc", "model_second_dbc", "model_total_dbc", "model_status")
GM3_SCALES = (1, 4, 16)
COLUMNS = ("cg_scale", "cg_fingers", "cgs_cg_pf", "cgs_intrinsic_pf", "cgso_cg_pf", "rcg_ohm", "rcg_measured_ohm",
           "zenv_20mhz_ohm", "zenv_20mhz_deg", "imd3_dbc", "imd3_lower_dbc", "imd3_upper_dbc", "pout_tone_dbm", "gain_db",
           "side_ma", "replica_vds_error_mv", *MODEL_COLUMNS, "status")
GM3_COLUMNS = ("cg_scale", "iset_ua", "iref_ua", "side_p_ma", "side_n_ma", "cs_gate_v", "cs_drain_v", "gm3_zero_vgs_v", "gm3_zero_id_ma",
               "sweep_vds_v", "step_mv", "rcg_ohm", "rcg_measured_ohm", "imd3_dbc", "imd3_lower_dbc", "imd3_upper_dbc",
               "pout_tone_dbm", "gain_db", *MODEL_COLUMNS, "status")


class CgWidthError(ValueError):
    """A netlist that can't be scaled or a sweep with no g_m3 zero."""


def cell_body(text, name):
    """The match of one .subckt in a netlist."""
    match = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends\b[^\n]*", text, re.S | re.M | re.I)
    if not match:
        raise CgWidthError(f"the netlist has no .subckt {name}")
    return match


def scaled_line(line, scale):
    """An nfet instance line with its fingers multiplied by scale.

    The junctions follow the drawn strips rather than the width: with an even
    finger count and sources outermost there are nf/2 drain strips and
    nf/2 + 1 source strips, so as and ps do not scale exactly with nf.
    """
    found = {}
    for key in GEOMETRY:
        hits = list(re.finditer(rf"(?<=\s){key}\s*=\s*([0-9.eE+-]+)", line))
        if len(hits) != 1:
            raise CgWidthError(f"{line.split()[0]} has {len(hits)} values of {key}, not one")
        found[key] = (hits[0], float(hits[0][1]))
    fingers = found["nf"][1]
    if fingers != int(fingers) or int(fingers) % 2:
        raise CgWidthError(f"{line.split()[0]} has nf={fingers:g}; the strip rule needs an even count")
    drains = fingers / 2
    strip_area, strip_perimeter = found["ad"][1] / drains, found["pd"][1] / drains
    for key, strip in (("as", strip_area), ("ps", strip_perimeter)):
        if not math.isclose(found[key][1], strip * (drains + 1), rel_tol=2e-3):
            raise CgWidthError(f"{line.split()[0]} has {key}={found[key][1]:g}, not {drains + 1:g} strips of {strip:g}")

    new_drains = drains * scale
    values = {"w": found["w"][1] * scale, "nf": fingers * scale, "ad": strip_area * new_drains, "as": strip_area * (new_drains + 1),
              "pd": strip_perimeter * new_drains, "ps": strip_perimeter * (new_drains + 1)}
    for key in sorted(GEOMETRY, key=lambda key: found[key][0].start(1), reverse=True):
        match = found[key][0]
        line = line[:match.start(1)] + f"{values[key]:.6g}" + line[match.end(1):]
    return line


def scaled(text, scale):
    """The leaf cells with the core CG pair and the replica CG widened scale times."""
    if not isinstance(scale, int) or scale < 1:
        raise CgWidthError(f"the CG scale is a whole number from 1, not {scale!r}")
    for cell, device in CG_DEVICES:
        match = cell_body(text, cell)
        body = match[0]
        lines = list(re.finditer(rf"^{device}\s+.*$", body, re.M | re.I))
        if len(lines) != 1:
            raise CgWidthError(f"cell {cell} has {len(lines)} instances named {device}, not one")
        line = lines[0]
        if "nfet_01v8" not in line[0]:
            raise CgWidthError(f"{device} in {cell} is not an nfet_01v8")
        note = f"* {device} at {scale} times the product's fingers\n"
        body = body[:line.start()] + note + scaled_line(line[0], scale) + body[line.end():]
        text = text[:match.start()] + body + text[match.end():]
    return text


def fingers(text, cell="cascode_pair", device="xcg_p"):
    """nf of one device in a netlist."""
    body = cell_body(text, cell)[0]
    found = re.findall(rf"^{device}\s+.*?(?<=\s)nf\s*=\s*([0-9]+)", body, re.M | re.I)
    if len(found) != 1:
        raise CgWidthError(f"cell {cell} has {len(found)} instances named {device} with an nf value, not one")
    return int(found[0])


@functools.lru_cache(maxsize=None)
def product_resistance(corner, root, text):
    setup = kit.standalone("cg_width/rcg_probe", corner, netlist=text, root=root)
    return rcg.resistance(setup)


def netlist(scale, ohms=None, corner="tt", root=None, text=None):
    """The leaf cells with the CG pair and replica CG at scale times their fingers and R_CG redrawn to ohms.

    text is the leaf cells to start from (the schematic cells by default), and
    ohms None keeps the product's R_CG.
    """
    root = root or kit.project_root()
    text = text if text is not None else kit.netlist_text(root)
    copy = scaled(text, scale)
    if ohms is None:
        return copy
    return rcg.redrawn(copy, ohms, product_resistance(corner, root, text), corner)


def printed(session, names):
    """Values that ngspice prints for single-point vectors or device parameters, by name."""
    output = session.command("print " + " ".join(names))
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", output, re.M | re.I)
        if not found:
            raise MeasurementError(f"ngspice printed no value of {name}")
        values[name] = float(found[-1])
    return values


def operating_point(setup):
    """Operating point of the whole amplifier on the tone bench, at the setup's reference current, and its AC gain."""
    nodes = ["v(xdut.source_p)", "v(xdut.gate_p)", "v(xdut.rep_source)", "i(vmeas_iref)"]
    devices = {f"@{CG_DEVICE}[{name}]": name for name in ("cgs", "cgso", "cgg")}
    currents = {f"@m.xdut.xcore.xpair.{device}.{INNER}[id]": side for side, pair in CS_DEVICES.items() for device in pair}
    with BiasedBench(setup, "op", CENTRE_HZ - 10e6, CENTRE_HZ + 10e6, nodes[:3]) as bench:
        bench.restart()
        bench.session.command("op")
        values = printed(bench.session, [*nodes, *devices, *currents])
        gains = bench.ac_gain_db([CENTRE_HZ - 10e6, CENTRE_HZ, CENTRE_HZ + 10e6])

    # Report BSIM4's cgs, which is dQg/dVs without overlap, as a positive capacitance
    side = {name: sum(values[key] for key, found in currents.items() if found == name) for name in CS_DEVICES}
    intrinsic, overlap = -values[f"@{CG_DEVICE}[cgs]"], values[f"@{CG_DEVICE}[cgso]"]
    if not intrinsic > 0 or not overlap > 0:
        raise MeasurementError(f"{CG_DEVICE} gives cgs {-intrinsic:.4g} F and cgso {overlap:.4g} F")
    return {
        "cgs_cg_pf": 1e12 * (intrinsic + overlap),
        "cgs_intrinsic_pf": 1e12 * intrinsic,
        "cgso_cg_pf": 1e12 * overlap,
        "cgg_cg_pf": 1e12 * values[f"@{CG_DEVICE}[cgg]"],
        "cs_drain_v": values["v(xdut.source_p)"],
        "cs_gate_v": values["v(xdut.gate_p)"],
        "replica_vds_error_mv": 1e3 * (values["v(xdut.rep_source)"] - values["v(xdut.source_p)"]),
        "iref_ua": 1e6 * abs(values["i(vmeas_iref)"]),
        "side_p_ma": 1e3 * side["p"],
        "side_n_ma": 1e3 * side["n"],
        "gain_db": gains[1],
    }


def two_tone(setup):
    """IMD3 at -6 dBm per tone, at the setup's reference current."""
    # Use the biased bench, because the plain tone bench puts iset back to 500 uA at every reset
    return twotone.measure(setup, bench_class=BiasedBench)


def envelope_impedance(setup, label):
    """|Z_env| and its phase at 20 MHz."""
    result = zenv.measure(setup, label)
    at = int(np.argmin(np.abs(result["frequency"] - zenv.ENVELOPE_HZ)))
    return {"zenv_20mhz_ohm": result["zenv_20mhz_ohm"], "zenv_20mhz_deg": float(np.angle(result["envelope"][at], deg=True))}


def third_derivative(vgs, current):
    """d^3 I / dV^3 on the inner points of a uniform sweep, by the five-point central difference."""
    vgs, current = np.asarray(vgs, float), np.asarray(current, float)
    if vgs.shape != current.shape or vgs.size < 5:
        raise CgWidthError("the sweep needs at least five points of V_GS and I_D alike")
    steps = np.diff(vgs)
    step = float(np.mean(steps))
    if not step > 0 or np.max(np.abs(steps - step)) > 1e-6 * step:
        raise CgWidthError("the sweep is not uniform and rising in V_GS")
    derivative = (current[4:] - 2 * current[3:-1] + 2 * current[1:-3] - current[:-4]) / (2 * step ** 3)
    return vgs[2:-2], derivative


def gm3_zero(vgs, current):
    """(V_GS, I_D) where g_m3 first falls through zero, between weak and strong inversion.

    The crossing is linear between the two points that bracket it, and I_D is
    interpolated on the sweep at that V_GS.
    """
    middle, derivative = third_derivative(vgs, current)
    falling = np.nonzero((derivative[:-1] > 0) & (derivative[1:] <= 0))[0]
    if not falling.size:
        raise CgWidthError(f"g_m3 does not fall through zero from {middle[0]:.4g} to {middle[-1]:.4g} V")
    index = falling[0]
    low, high = derivative[index], derivative[index + 1]
    voltage = middle[index] + (middle[index + 1] - middle[index]) * low / (low - high)
    return float(voltage), float(np.interp(voltage, vgs, current))


def cs_sweep(setup, vds, start=SWEEP_V[0], stop=SWEEP_V[1], step=STEP_V):
    """I_D against V_GS of one side's CS pair alone, at a fixed V_DS."""
    deck = setup.folder / "gm3_sweep.sp"
    deck.write_text("\n".join([
        "* gm3_sweep: one side's CS pair at a fixed drain voltage",
        f'.include "{setup.header}"',
        f"xcs1 drain gate 0 0 {CS_UNIT}",
        f"xcs2 drain gate 0 0 {CS_UNIT}",
        f"vdrain drain 0 dc {vds!r}",
        f"vgate gate 0 dc {start!r}",
        "",
        "* Tight tolerances, because the third difference amplifies any error",
        ".options reltol=1e-6 abstol=1e-15 vntol=1e-9",
        ".control",
        "save i(vdrain)",
        f"dc vgate {start!r} {stop!r} {step!r}",
        "write gm3_sweep.raw",
        ".endc",
        ".end",
    ]) + "\n")
    run_batch(deck, setup.folder, setup.environment)
    plot = rawfile.read_plot(setup.folder / "gm3_sweep.raw", "dc")
    return np.asarray(plot.scale, float).real, -np.asarray(plot["i(vdrain)"], float).real


def find_gm3_zero(setup, vds, step=STEP_V):
    """V_GS and I_D of one side's CS pair at its g_m3 zero, from a sweep at V_DS."""
    vgs, current = cs_sweep(setup, vds, step=step)
    voltage, drain = gm3_zero(vgs, current)
    say(f"gm3-zero: V_DS {vds:.4f} V, step {1e3 * step:g} mV, g_m3 zero at V_GS {voltage:.4f} V, I_D {1e3 * drain:.4f} mA")
    return {"gm3_zero_vgs_v": voltage, "gm3_zero_id_ma": 1e3 * drain, "sweep_vds_v": vds, "step_mv": 1e3 * step}


def iset_for_side_current(setup, target_a, first=BENCH_ISET_A, attempts=5):
    """The bench iset (0.1 uA steps) whose operating point carries target_a in each side, and that point."""
    history, iset = [], first
    for _ in range(attempts):
        point = operating_point(dataclasses.replace(setup, iref=iset))
        side = 1e-3 * (point["side_p_ma"] + point["side_n_ma"]) / 2
        history.append((iset, side))
        say(f"gm3-zero: iset {1e6 * iset:.1f} uA gives iref {point['iref_ua']:.2f} uA and {1e3 * side:.4f} mA a side")
        if abs(side / target_a - 1) <= SIDE_TOLERANCE:
            return iset, point
        if len(history) > 1 and history[-1][0] != history[-2][0]:
            slope = (history[-1][1] - history[-2][1]) / (history[-1][0] - history[-2][0])
            iset = iset + (target_a - side) / slope
        else:
            iset = iset * target_a / side
        iset = round(iset * 1e7) / 1e7
    raise MeasurementError(f"{attempts} operating points left the side current off {1e3 * target_a:.4f} mA")


def model_figures(setup, label):
    """The model's IMD3 and split on the case's copy, or its own failure, which leaves the transistor figures standing."""
    try:
        return {**model.predict(setup), "model_status": "ok"}
    except records.CASE_ERRORS as error:
        reason = " ".join(str(error).split())[:300] or type(error).__name__
        say(f"{label}: model failed, {reason}")
        return {"model_status": f"failed: {reason}"}


def tones_and_model(setup, label, figures):
    """The case's figures with both IMD3 sidebands on the transistors and the model's IMD3 beside them."""
    tones = two_tone(setup)
    figures |= {name: tones[name] for name in ("imd3_dbc", "imd3_lower_dbc", "imd3_upper_dbc", "pout_tone_dbm")}
    figures |= model_figures(setup, label)
    say(f"{label}: " + ", ".join(f"{name} {value:.4f}" if isinstance(value, float) else f"{name} {value}"
                                 for name, value in figures.items()))
    return figures


def width_case(case):
    """One row of the CG-width record."""
    setup = kit.standalone(f"cg_width/scale_{case['cg_scale']}_rcg_{case['rcg_ohm']:g}", case["corner"], netlist=case["text"],
                           root=case["root"], osdi=[case["root"] / model.OSDI])
    label = f"cg-width x{case['cg_scale']} {case['rcg_ohm']:g} ohm"

    def measure():
        say(f"{label}: in {setup.folder}")
        point = operating_point(setup)
        figures = {name: point[name] for name in ("cgs_cg_pf", "cgs_intrinsic_pf", "cgso_cg_pf", "gain_db", "replica_vds_error_mv")}
        figures["side_ma"] = (point["side_p_ma"] + point["side_n_ma"]) / 2
        figures["rcg_measured_ohm"] = rcg.resistance(setup)
        figures |= envelope_impedance(setup, f"x{case['cg_scale']}_rcg{case['rcg_ohm']:g}")
        return tones_and_model(setup, label, figures)

    return records.attempt(label, case["row"], measure)


def gm3_case(case):
    """One row of the g_m3-zero record: two tones at the zero's reference current."""
    setup = kit.standalone(f"cg_width/gm3_scale_{case['cg_scale']}_rcg_{case['rcg_ohm']:g}", case["corner"], netlist=case["text"],
                           root=case["root"], iref=case["iset"], osdi=[case["root"] / model.OSDI])
    label = f"gm3-zero x{case['cg_scale']} {case['rcg_ohm']:g} ohm"

    def measure():
        say(f"{label}: iset {1e6 * case['iset']:.1f} uA in {setup.folder}")
        point = operating_point(setup)
        figures = {name: point[name] for name in ("iref_ua", "side_p_ma", "side_n_ma", "cs_gate_v", "cs_drain_v", "gain_db")}
        figures["rcg_measured_ohm"] = rcg.resistance(setup)
        return tones_and_model(setup, label, figures)

    return records.attempt(label, case["row"], measure)


def run_cases(cases, jobs):
    """Rows in the order of the cases, each case in a worker process of its own run folder."""
    context = multiprocessing.get_context("fork")
    with concurrent.futures.ProcessPoolExecutor(max_workers=jobs, mp_context=context) as pool:
        futures = [pool.submit(job, case) for job, case in cases]
        rows = []
        for (job, case), future in zip(cases, futures):
            try:
                rows.append(future.result())
            except Exception as error:
                reason = " ".join(str(error).split())[:300] or type(error).__name__
                say(f"{job.__name__}: failed, {reason}")
                rows.append({**case["row"], "status": f"failed: {reason}"})
    return rows


def threshold_capacitance(rows, change_db=CHANGE_DB, figure="imd3_dbc"):
    """Per CG scale, C_gs,CG and the IMD3 change from 200 to 2000 ohm, and the C_gs,CG where the change reaches change_db.

    The crossing is interpolated on log C_gs,CG, and it is None when the
    rows do not bracket it.
    """
    done = [row for row in rows if row.get("status") == "ok"]
    changes = []
    for scale in sorted({row["cg_scale"] for row in done}):
        pair = {row["rcg_ohm"]: row for row in done if row["cg_scale"] == scale}
        if {200, 2000} <= set(pair) and all(pair[ohms].get(figure) is not None for ohms in (200, 2000)):
            changes.append((scale, pair[200]["cgs_cg_pf"], pair[2000][figure] - pair[200][figure]))
    for (_, low_c, low_d), (_, high_c, high_d) in zip(changes, changes[1:]):
        if (abs(low_d) - change_db) * (abs(high_d) - change_db) <= 0 and abs(low_d) != abs(high_d):
            fraction = (change_db - abs(low_d)) / (abs(high_d) - abs(low_d))
            return changes, math.exp(math.log(low_c) + fraction * (math.log(high_c) - math.log(low_c)))
    return changes, None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nipdrive.cgwidth",
                                     description="IMD3 and Z_env against CG width and R_CG, and IMD3 at the CS g_m3 zero.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--scales", nargs="+", type=int, default=list(SCALES))
    parser.add_argument("--rcg", nargs="+", type=float, default=list(VALUES_OHM), help="R_CG values, ohm")
    parser.add_argument("--jobs", type=int, default=JOBS, help="ngspice runs at once, one thread each")
    parser.add_argument("--output", default=OUTPUT)
    parser.add_argument("--gm3-output", default=GM3_OUTPUT)
    parser.add_argument("--gm3-scales", nargs="+", type=int, default=list(GM3_SCALES), help="CG scales run at the g_m3 zero")
    options = parser.parse_args(argv)
    try:
        root = kit.project_root()
        text, circuit = records.snapshot(root)

        # Find the g_m3 zero at the product's CS drain voltage
        product = kit.standalone("cg_width/gm3_zero", options.corner, netlist=text, root=root)
        point = operating_point(product)
        say(f"gm3-zero: product bias, CS drain {point['cs_drain_v']:.4f} V, gate {point['cs_gate_v']:.4f} V, "
            f"{point['side_p_ma']:.4f} mA a side, C_gs,CG {point['cgs_cg_pf']:.4f} pF")
        zero = find_gm3_zero(product, point["cs_drain_v"])
        first = BENCH_ISET_A * zero["gm3_zero_id_ma"] / point["side_p_ma"]
        iset, _ = iset_for_side_current(product, 1e-3 * zero["gm3_zero_id_ma"], first)

        # Build every copy before the workers start
        cases = []
        for scale in options.scales:
            for ohms in options.rcg:
                copy = netlist(scale, ohms, options.corner, root, text)
                row = {"cg_scale": scale, "cg_fingers": fingers(copy), "rcg_ohm": ohms}
                cases.append((width_case, {**row, "row": row, "corner": options.corner, "root": root, "text": copy}))
        for scale in options.gm3_scales:
            for ohms in options.rcg:
                row = {"cg_scale": scale, "iset_ua": 1e6 * iset, "rcg_ohm": ohms, **zero}
                cases.append((gm3_case, {**row, "row": row, "corner": options.corner, "root": root, "iset": iset, "zero": zero,
                                         "text": netlist(scale, ohms, options.corner, root, text)}))
        rows = run_cases(cases, options.jobs)
        width_rows = [row for (job, _), row in zip(cases, rows) if job is width_case]
        gm3_rows = [row for (job, _), row in zip(cases, rows) if job is gm3_case]

        # Write both records
        command = (f"make cg-width (python3 -m nipdrive.cgwidth --corner {options.corner} --scales "
                   f"{' '.join(map(str, options.scales))} --rcg {' '.join(f'{value:g}' for value in options.rcg)} "
                   f"--gm3-scales {' '.join(map(str, options.gm3_scales))})")
        records.write(root / options.output, command, COLUMNS, width_rows,
                      f"{options.corner}, -6 dBm output per tone at 2.41 and 2.43 GHz, xcg_p xcg_n and xrep_cg at cg_scale times "
                      f"their fingers, cgs_cg_pf is |cgs| + cgso of BSIM4 instance {CG_DEVICE} in an op of the tone bench, "
                      f"gain_db is the AC transducer gain at 2.42 GHz, model_ columns from the Verilog-A model fitted and loaded "
                      f"on the same copy with its third-order Volterra split", circuit)
        records.write(root / options.gm3_output, command, GM3_COLUMNS, gm3_rows,
                      f"{options.corner}, CG at cg_scale times its fingers, iset set so each side carries the g_m3 zero's I_D, "
                      f"zero from a dc sweep of one side's two CS units alone at the product's CS drain voltage, "
                      f"model_ columns from the Verilog-A model fitted and loaded at that bias", circuit)
    except (kit.SetupError, rcg.RcgError, MeasurementError, CgWidthError, ValueError) as error:
        fail(str(error))

    # Report the IMD3 change against C_gs,CG, transistors and model
    for figure, view in (("imd3_dbc", "transistors"), ("model_imd3_dbc", "model")):
        changes, threshold = threshold_capacitance(width_rows, figure=figure)
        for scale, capacitance, change in changes:
            say(f"cg-width: {view}, x{scale}, C_gs,CG {capacitance:.4f} pF, IMD3 at 2000 against 200 ohm {change:+.4f} dB")
        if threshold is None:
            say(f"cg-width: {view}, the sweep does not bracket a {CHANGE_DB:g} dB change")
        else:
            say(f"cg-width: {view}, the change reaches {CHANGE_DB:g} dB at C_gs,CG {threshold:.4f} pF")
    failed = [row for row in rows if row["status"] != "ok" or row.get("model_status") != "ok"]
    if failed:
        fail(f"{len(failed)} cases failed; their rows say why")


if __name__ == "__main__":
    main()
