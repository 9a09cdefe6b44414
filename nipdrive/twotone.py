"""Two-tone IMD3"""

import argparse
import time
from pathlib import Path

import numpy as np

from . import kit, records, tones
from .bench import CENTRE_HZ, MeasurementError, ToneBench, fail, say
from .ngspice import SimulationError

SPACING_HZ = 20e6
TARGET_DBM = -6.0
TOLERANCE_DB = 0.1
MOST_TRANSIENTS = 3
RECORD = ("view", "corner", "pout_target_dbm", "spacing_hz", "imd3_dbc", "asym_db", "imd3_lower_dbc", "imd3_upper_dbc",
          "pout_tone_dbm", "pav_tone_dbm", "cpu_transient_max_s", "circuit", "command")


def record_duration(spacing, centre=CENTRE_HZ):
    """The shortest record that holds whole cycles of both tones and both IMD3 products."""
    for multiple in range(1, 101):
        duration = 2 * multiple / spacing
        cycles = centre * duration
        if abs(cycles - round(cycles)) < 1e-6 * cycles:
            return duration
    raise MeasurementError(f"no coherent record up to 100 periods of {spacing / 2:.6g} Hz at {centre:.6g} Hz")


def next_drive(history, target):
    """Available power per tone for the next run, from (available, output) pairs so far.

    The correction uses the measured slope of output against drive, or 1 dB/dB
    after a single run, and never a slope outside 0.5 to 1.5.
    """
    available, output = history[-1]
    slope = 1.0
    if len(history) > 1 and abs(available - history[-2][0]) > 1e-3:
        slope = (output - history[-2][1]) / (available - history[-2][0])
        slope = min(max(slope, 0.5), 1.5)
    return available - (output - target) / slope


def converge(bench, lower, upper, duration, target, label="twotone"):
    """Transients on a bench until the mean output per tone is within TOLERANCE_DB of the target.

    The first drive comes from the AC gain at both tones. Returns the last
    two-tone result and the available power per tone that made it.
    """
    gains = bench.ac_gain_db([lower, upper])
    available = target - float(np.mean(gains))
    say(f"{label}: AC gain {gains[0]:.3f} and {gains[1]:.3f} dB, first drive {available:.3f} dBm per tone")

    history = []
    while True:
        emf = tones.emf_for_dbm(available)
        plot, stop = bench.transient((emf, emf), duration)
        result = tones.two_tone(plot.scale, plot["rf_out"], stop, duration, lower, upper)
        source = tones.phasors(plot.scale, plot["src"], stop, duration, [lower, upper])
        measured = float(np.mean(tones.available_dbm(source)))
        history.append((measured, result.tone_dbm))
        say(f"{label}: transient {bench.count}, available {measured:.3f} dBm per tone, output {result.tone_lower_dbm:.3f} and "
            f"{result.tone_upper_dbm:.3f} dBm, IMD3 {result.lower_dbc:.2f} and {result.upper_dbc:.2f} dBc, "
            f"{bench.cpu_seconds[-1]:.1f} s CPU")
        error = result.tone_dbm - target
        if abs(error) <= TOLERANCE_DB:
            return result, measured, plot, stop
        if bench.count >= MOST_TRANSIENTS:
            raise MeasurementError(f"{MOST_TRANSIENTS} transients left the output {error:+.3f} dB from {target:.2f} dBm per tone")
        available = next_drive(history, target)


def measure(setup, target=TARGET_DBM, spacing=SPACING_HZ, bench_class=ToneBench):
    """Drive from the AC gain, then at most three transients to the target output per tone."""
    started = time.process_time()
    lower, upper = CENTRE_HZ - spacing / 2, CENTRE_HZ + spacing / 2
    duration = record_duration(spacing)
    say(f"twotone: corner {setup.corner}, {setup.vdd:g} V, {setup.temp:g} C, seed {setup.seed or 'none'}, "
        f"tones {lower / 1e9:.4f} and {upper / 1e9:.4f} GHz, record {duration * 1e9:.0f} ns, target {target:.2f} dBm per tone")

    with bench_class(setup, "twotone", lower, upper) as bench:
        result, measured, _, _ = converge(bench, lower, upper, duration, target)
        ngspice_cpu = bench.session.cpu_seconds()

    return {
        "imd3_dbc": result.worse_dbc,
        "asym_db": result.asymmetry_db,
        "imd3_lower_dbc": result.lower_dbc,
        "imd3_upper_dbc": result.upper_dbc,
        "pout_tone_dbm": result.tone_dbm,
        "pav_tone_dbm": measured,
        "transients": bench.count,
        "cpu_transient_max_s": max(bench.cpu_seconds),
        "cpu_s": ngspice_cpu + time.process_time() - started,
    }


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}", flush=True)


def keep(path, setup, view, target, spacing, figures, make_target="twotone"):
    """Put this run's row into a record of two-tone runs, in place of an earlier run of the same case."""
    command = f"make {make_target} CORNER={setup.corner} POUT={target:g} SPACING={spacing / 1e6:g}e6 VIEW={view}"
    case = {"view": view, "corner": setup.corner, "pout_target_dbm": target, "spacing_hz": spacing}
    rows = []
    if path.is_file():
        _, rows = records.read(path)
        rows = [row for row in rows if (row["view"], row["corner"], float(row["pout_target_dbm"]), float(row["spacing_hz"]))
                != (view, setup.corner, target, spacing)]
    rows.append({**case, **{name: figures[name] for name in RECORD[4:-2]}, "circuit": records.revision(setup.root), "command": command})
    order = {"schematic": 0, "extracted": 1}
    rows.sort(key=lambda row: (order.get(row["view"], 2), row["corner"], float(row["pout_target_dbm"])))
    records.write(path, f"make {make_target} CORNER=.. POUT=.. SPACING=.. VIEW=.. (python3 -m nipdrive.twotone --record), a row a run",
                  RECORD, rows, view="schematic transistors or the extracted core, as the view column says")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nipdrive.twotone", description="Both IMD3 sidebands at a set output per tone.")
    parser.add_argument("--corner", help="run outside signoff at this corner, in build/nipdrive/twotone/CORNER")
    parser.add_argument("--view", choices=kit.VIEWS, default="schematic", help="view of the drawn core outside signoff")
    parser.add_argument("--pout", type=float, default=TARGET_DBM, help="output per tone, dBm")
    parser.add_argument("--spacing", type=float, default=SPACING_HZ, help="tone spacing, Hz")
    parser.add_argument("--record", type=Path, help="CSV of two-tone runs that this run's row goes into (with --corner)")
    parser.add_argument("--make-target", default="twotone", help="make target that the record's rows name")
    options = parser.parse_args(argv)
    try:
        if options.record and not options.corner:
            raise ValueError("--record needs --corner")
        setup = kit.standalone("twotone", options.corner, view=options.view) if options.corner else kit.from_signoff()
        figures = measure(setup, options.pout, options.spacing)
        report(figures)
        if options.record:
            keep(setup.root / options.record, setup, options.view, options.pout, options.spacing, figures, options.make_target)
    except (kit.SetupError, SimulationError, MeasurementError, ValueError, KeyError) as error:
        fail(str(error))


if __name__ == "__main__":
    main()
