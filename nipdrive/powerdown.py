"""Enable edges and device peaks from the powerdown bench's records"""

import argparse
import os
import re
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

from . import netlist, rawfile, tones
from .bench import CENTRE_HZ, MeasurementError, fail, peak_gate_voltages, peak_voltage, say
from .ngspice import OP_FALLBACK

TURN_RAW = "powerdown_turn.raw"
RISE_RAW = "powerdown_rise.raw"
FALL_RAW = "powerdown_fall.raw"
DECK = "run.sp"
CELLS = "cells.spice"

TURN_DBM = -14.0
RATED_DBM = -3.43
POWER_TOLERANCE_DB = 0.01

# Timing of benches/powerdown.sp: the tone starts at 10 ns in the first run and at 2 ns in the rated ones
TURN_TONE_S = 10e-9
RATED_TONE_S = 2e-9
TONE_SETTLE_S = 10e-9

# Ten cycles a window, so the level is read every 4.13 ns
WINDOW_S = 10 / CENTRE_HZ
ON_BAND_DB = 0.5
OFF_DROP_DB = 30.0

# The last 40 ns of the first run's on segment, and the last 20 ns before the rated falling edge, give
# the settled levels, which they must hold within 0.05 dB
FINAL_SPAN_S = 40e-9
RATED_SPAN_S = 20e-9
FINAL_SPREAD_DB = 0.05

# Time that a run must end with its output inside the band it is timed to
HOLD_S = 10e-9

# Peaks are read on a 1 ps grid through a cubic spline of the simulator's points
PEAK_GRID_S = 1e-12

ANALYSIS_TIME = re.compile(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)")


def edges(time, enable, vdd):
    """Each crossing of vdd / 2 by the enable pin, as ("up" or "down", time)."""
    time, enable = np.asarray(time, float), np.asarray(enable, float)
    above = enable > vdd / 2
    found = []
    for index in np.flatnonzero(above[1:] != above[:-1]):
        t0, t1, v0, v1 = time[index], time[index + 1], enable[index], enable[index + 1]
        found.append(("down" if above[index] else "up", float(t0 + (vdd / 2 - v0) * (t1 - t0) / (v1 - v0))))
    return found


def expect_edges(time, enable, vdd, wanted, run):
    found = edges(time, enable, vdd)
    if [direction for direction, _ in found] != wanted:
        raise MeasurementError(f"enable crosses {vdd / 2:.3f} V as {[d for d, _ in found]} in the {run} run, not {wanted}")
    return [when for _, when in found]


def window_levels(time, values, start, stop):
    """Start times and levels in dBm of back-to-back coherent windows from start, whole windows only up to stop."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    count = int(np.floor((stop - start) / WINDOW_S + 1e-9))
    if count < 1:
        raise MeasurementError(f"no whole {WINDOW_S * 1e9:.2f} ns window fits between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    starts, levels = start + WINDOW_S * np.arange(count), []
    for begin in starts:
        # Hand the spline only the points near the window, which keeps it quick
        keep = (time >= begin - 0.5e-9) & (time <= begin + WINDOW_S + 0.5e-9)
        amplitude = tones.phasors(time[keep], values[keep], begin + WINDOW_S, WINDOW_S, [CENTRE_HZ])[0]
        levels.append(float(tones.dbm(amplitude)))
    return starts, np.array(levels)


def steady_level(starts, levels, span_start, spread=FINAL_SPREAD_DB):
    """Mean level of the windows that start at or after span_start, which must agree within spread."""
    span = levels[starts >= span_start - 1e-15]
    if len(span) < 2:
        raise MeasurementError("fewer than two windows to take a settled level from")
    moved = float(np.max(span) - np.min(span))
    if moved > spread:
        raise MeasurementError(f"the output still moves by {moved:.3f} dB over its last {len(span)} windows, so it has no settled level")
    return float(np.mean(span))


def time_to_band(starts, levels, edge, target, stop, inside):
    """Time from edge to the end of the first window of the run of windows that stays in the band.

    inside(levels) is true where a window lies in the band. A window's level
    is its mean, so the output enters the band within that window or before
    it, and the time is an upper bound at most two windows late. The run must
    end with HOLD_S of windows inside, or the time can't be known.
    """
    wrong = np.flatnonzero(~inside(levels))
    end = starts[wrong[-1]] + 2 * WINDOW_S if len(wrong) else starts[0] + WINDOW_S
    if stop - end < HOLD_S - 1e-15:
        raise MeasurementError(f"the output is not within its band for the last {HOLD_S * 1e9:.0f} ns of the run "
                               f"(last window {levels[-1] - target:+.2f} dB from {target:.3f} dBm)")
    return float(end - edge)


def turn_on(time, output, rise, stop, final=None):
    """Time from the rising edge until the output stays within ON_BAND_DB of its final level, and that level.

    The final level is that of the last FINAL_SPAN_S before stop unless it is
    given.
    """
    _, before = window_levels(time, output, rise - 2 * WINDOW_S, rise)
    starts, levels = window_levels(time, output, rise, stop)
    end = rise + len(levels) * WINDOW_S
    band = ON_BAND_DB
    if final is None:
        final = steady_level(starts, levels, end - FINAL_SPAN_S)

        # Narrow the band by what the output still moves at the end, which it may yet move
        span = levels[starts >= end - FINAL_SPAN_S - 1e-15]
        band -= float(np.max(span) - np.min(span))
    if final - np.max(before) < OFF_DROP_DB:
        raise MeasurementError(f"the output rises by only {final - np.max(before):.1f} dB at enable, "
                               f"less than the {OFF_DROP_DB:.0f} dB of a turn-off, so there is no turn-on to time")
    settle = time_to_band(starts, levels, rise, final, end, lambda found: np.abs(found - final) <= band)
    return settle, final


def turn_off(time, output, fall, stop, on_level):
    """Time from the falling edge until the output stays OFF_DROP_DB under on_level, and the last level."""
    starts, levels = window_levels(time, output, fall, stop)
    end = fall + len(levels) * WINDOW_S
    floor = on_level - OFF_DROP_DB
    return time_to_band(starts, levels, fall, on_level, end, lambda found: found <= floor), float(levels[-1])


def available_dbm(time, source, start, stop):
    """Available power of the tone source over whole windows from start to stop, which must be steady."""
    _, levels = window_levels(time, source, start, stop)
    levels = levels - 10 * np.log10(4.0)
    if np.max(levels) - np.min(levels) > POWER_TOLERANCE_DB:
        raise MeasurementError(f"the tone source moves from {np.min(levels):.3f} to {np.max(levels):.3f} dBm")
    return float(np.mean(levels))


def check_power(plot, start, stop, wanted, run):
    measured = available_dbm(plot.scale, plot["src"], start, stop)
    if abs(measured - wanted) > POWER_TOLERANCE_DB:
        raise MeasurementError(f"the {run} run has {measured:.3f} dBm available, not {wanted:.2f} dBm")


def devices(folder):
    """Every MOS of the simulated netlist, core, dummies and bench mirror included, from the run's own deck.

    The upper levels come from the files that the deck includes beside its
    cells, because a deck run outside signoff includes them rather than
    holding them.
    """
    deck = re.sub(r"(?ims)^\.control\b.*?^\.endc\b", "", (folder / DECK).read_text())
    included = [Path(name) for name in re.findall(r'^\.include\s+"?([^"\s]+)"?', deck, re.M | re.I)]
    kit_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")).resolve()
    upper = [path.read_text() for path in included
             if path.name not in ("header.spice", CELLS) and path.is_file() and not path.resolve().is_relative_to(kit_root)]
    found = netlist.transistors([(folder / CELLS).read_text(), *upper, deck])
    if not found:
        raise MeasurementError(f"no transistor found in {folder / CELLS} and {folder / DECK}")
    return found


class Resampled:
    """Node voltages of a plot from start to stop on a uniform grid, each from a cubic spline through the simulator's points.

    A crest between two 5 ps points would otherwise read up to 0.07% of the
    swing low.
    """

    def __init__(self, plot, start, stop):
        time = np.asarray(plot.scale, float)
        self.keep = (time >= start - 0.1e-9) & (time <= stop + 0.1e-9)
        self.time = time[self.keep]
        # Drop repeated time points, which ngspice writes at breakpoints
        self.unique = np.concatenate([np.diff(self.time) > 0, [True]])
        self.plot, self.cache = plot, {}
        self.scale = np.arange(start, stop, PEAK_GRID_S)
        if len(self.scale) < 2 or self.unique.sum() < 4:
            raise MeasurementError(f"the record holds too few points from {start * 1e9:.2f} to {stop * 1e9:.2f} ns")

    def __getitem__(self, node):
        if node not in self.cache:
            values = np.asarray(self.plot[node])[self.keep]
            self.cache[node] = CubicSpline(self.time[self.unique], values[self.unique])(self.scale)
        return self.cache[node]


def phase_peaks(fine, watched):
    """Largest V_DS, V_GD and V_GS of a resampled record, each as (volts, device)."""
    return {"vds": peak_voltage(fine, watched, ("drain", "source"))} | peak_gate_voltages(fine, watched)


def check_record(path):
    """Refuse a record older than the deck or from a run whose operating point fell back to a transient."""
    folder = path.parent
    deck = folder / DECK
    if not path.is_file():
        raise MeasurementError(f"{path} is missing, so the deck did not finish")
    if deck.is_file() and path.stat().st_mtime < deck.stat().st_mtime:
        raise MeasurementError(f"{path} is older than {deck}, so the deck did not write it this time")
    log = folder / "run.log"
    if log.is_file() and (found := OP_FALLBACK.search(log.read_text(errors="replace"))):
        raise MeasurementError(f"an operating point of the deck failed ({found[0]}), so a node floats or is shorted (see {log})")


def analysis_seconds(folder):
    log = folder / "run.log"
    times = [float(value) for value in ANALYSIS_TIME.findall(log.read_text(errors="replace"))] if log.is_file() else []
    if len(times) != 3:
        raise MeasurementError(f"{log} gives {len(times)} analysis times, not one for each of the three runs")
    return sum(times)


def read(folder, name):
    say(f"powerdown: reading {folder / name}")
    return rawfile.read_plot(folder / name, "transient")


def measure(folder, vdd):
    for name in (TURN_RAW, RISE_RAW, FALL_RAW):
        check_record(folder / name)

    # Time both edges at -14 dBm
    turn = read(folder, TURN_RAW)
    time, output = np.asarray(turn.scale, float), np.asarray(turn["rf_out"], float)
    rise, fall = expect_edges(time, turn["enable"], vdd, ["up", "down"], "-14 dBm")
    check_power(turn, TURN_TONE_S + TONE_SETTLE_S, rise, TURN_DBM, "-14 dBm")
    on_time, on_level = turn_on(time, output, rise, fall)
    off_time, off_level = turn_off(time, output, fall, float(time[-1]), on_level)
    say(f"powerdown: enable up at {rise * 1e9:.2f} ns and down at {fall * 1e9:.2f} ns, "
        f"on at {on_level:.3f} dBm, off at {off_level:.3f} dBm")

    # Take the on level at the rated input from the falling-edge run, which starts enabled
    falling = read(folder, FALL_RAW)
    fall_time = np.asarray(falling.scale, float)
    (rated_fall,) = expect_edges(fall_time, falling["enable"], vdd, ["down"], "rated falling-edge")
    check_power(falling, RATED_TONE_S + TONE_SETTLE_S, rated_fall, RATED_DBM, "rated falling-edge")
    starts, levels = window_levels(fall_time, falling["rf_out"], RATED_TONE_S + TONE_SETTLE_S, rated_fall)
    rated_level = steady_level(starts, levels, rated_fall - RATED_SPAN_S)

    # Time the rated turn-on against it
    rising = read(folder, RISE_RAW)
    rise_time = np.asarray(rising.scale, float)
    (rated_rise,) = expect_edges(rise_time, rising["enable"], vdd, ["up"], "rated rising-edge")
    check_power(rising, RATED_TONE_S + TONE_SETTLE_S, rated_rise, RATED_DBM, "rated rising-edge")
    settle, _ = turn_on(rise_time, np.asarray(rising["rf_out"], float), rated_rise, float(rise_time[-1]), rated_level)

    # Take the peaks in each phase at the rated input
    watched = devices(folder)
    amplifier = [device for device in watched if device.path.startswith("xdut.")]
    phases = {
        "power-down": (rising, RATED_TONE_S + TONE_SETTLE_S, rated_rise),
        "rising edge": (rising, rated_rise, float(rise_time[-1])),
        "on state": (falling, RATED_TONE_S + TONE_SETTLE_S, rated_fall),
        "falling edge": (falling, rated_fall, float(fall_time[-1])),
    }
    worst = {}
    for phase, (plot, start, end) in phases.items():
        fine = Resampled(plot, start, end)
        peaks = phase_peaks(fine, watched)
        own = phase_peaks(fine, amplifier)
        for name, (value, where) in peaks.items():
            say(f"powerdown: {phase} from {start * 1e9:.1f} to {end * 1e9:.1f} ns, largest V_{name[1:].upper()} "
                f"{value:.4f} V on {where}, within the amplifier {own[name][0]:.4f} V on {own[name][1]}")
            if name not in worst or value > worst[name][0]:
                worst[name] = (value, where, phase)
    nodes = {device.path: device for device in watched}
    for name, (value, where, phase) in worst.items():
        device = nodes[where]
        say(f"powerdown: V_{name[1:].upper()} peaks at {value:.4f} V on {where} (d {device.drain}, g {device.gate}, "
            f"s {device.source}, b {device.bulk}) in the {phase}")
    say(f"powerdown: rated output {rated_level:.3f} dBm, within 0.5 dB of it {settle * 1e9:.1f} ns after enable, "
        f"{len(watched)} transistors watched")

    print(f"turn_on_ns = {on_time * 1e9:.2f}")
    print(f"turn_off_ns = {off_time * 1e9:.2f}")
    print(f"isolation_db = {on_level - off_level:.3f}")
    print(f"rated_settle_ns = {settle * 1e9:.2f}")
    for name, (value, _, _) in worst.items():
        print(f"{name}_peak_v = {value:.4f}")
    print(f"cpu_s = {analysis_seconds(folder):.2f}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nipdrive.powerdown",
                                     description="Turn-on and turn-off times and device peaks of the powerdown bench.")
    parser.add_argument("folder", nargs="?", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, help="supply of the run (default: $SIGNOFF_VDD)")
    options = parser.parse_args(argv)
    try:
        folder = options.folder or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise ValueError(f"give a run folder, or set SIGNOFF_DIR to the folder that holds {TURN_RAW}")
        vdd = options.vdd if options.vdd is not None else float(os.environ.get("SIGNOFF_VDD", "nan"))
        if not np.isfinite(vdd) or vdd <= 0:
            raise ValueError("give the supply with --vdd, or set SIGNOFF_VDD")
        measure(Path(folder), vdd)
    except (OSError, ValueError, KeyError, MeasurementError, netlist.NetlistError) as error:
        fail(str(error))


if __name__ == "__main__":
    main()
