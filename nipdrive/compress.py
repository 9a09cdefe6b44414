"""Output 1 dB compression point"""

import argparse
import math
import time
from dataclasses import dataclass

from . import kit, tones
from .bench import (CENTRE_HZ, MeasurementError, ToneBench, dc_power, deck_text, fail, node_saves, peak_gate_voltages, peak_voltage,
                    record, say, transistors)
from .ngspice import SimulationError

DURATION_S = 121 / CENTRE_HZ
SMALL_SIGNAL_DBM = -30.0
FIRST_OUTPUT_DBM = 4.0
STEP_DB = 2.0
MOST_STEPS = 8
BISECTIONS = 3
SEARCHES = ("secant", "stepped")
GUESS_OUTPUT_DBM = 9.0
TOLERANCE_DB = 0.01
MOST_TRANSIENTS = 7
LARGEST_MOVE_DB = 6.0


@dataclass
class Point:
    available_dbm: float
    output_dbm: float
    supply_a: float
    plot: object
    stop: float

    @property
    def gain_db(self):
        return self.output_dbm - self.available_dbm


class Search:
    def __init__(self, bench, vdd):
        self.bench, self.vdd = bench, vdd
        self.small = None
        self.whole_record = False

    def measure(self, available_dbm):
        emf = tones.emf_for_dbm(available_dbm)
        plot, stop = self.bench.transient((emf, 0.0), DURATION_S, whole=self.whole_record)
        output, source, supply = record(plot, stop, DURATION_S, [CENTRE_HZ])
        point = Point(float(tones.available_dbm(source[0])), float(tones.dbm(output[0])), supply, plot, stop)
        compression = f", compression {self.compression(point):.3f} dB" if self.small else ""
        say(f"compress: transient {self.bench.count}, available {point.available_dbm:.3f} dBm, output {point.output_dbm:.3f} dBm, "
            f"gain {point.gain_db:.3f} dB{compression}, supply {1e3 * supply:.3f} mA, {self.bench.cpu_seconds[-1]:.1f} s CPU")
        return point

    def compression(self, point):
        return self.small.gain_db - point.gain_db

    def run(self):
        """Small-signal gain, 2 dB steps to bracket 1 dB of compression, bisection, then the interpolated drive."""
        self.small = self.measure(SMALL_SIGNAL_DBM)

        # Take the first step where the linear output would be +4 dBm
        level = STEP_DB * math.floor((FIRST_OUTPUT_DBM - self.small.gain_db) / STEP_DB)
        below = above = None

        # Step until 1 dB of compression is bracketed
        for _ in range(MOST_STEPS):
            point = self.measure(level)
            if self.compression(point) >= 1.0:
                above = point
                if below:
                    break
                level -= STEP_DB
            else:
                below = point
                if above:
                    break
                level += STEP_DB
        if not (below and above):
            raise MeasurementError(f"{MOST_STEPS} steps of {STEP_DB} dB did not bracket 1 dB of compression")

        # Halve the bracket
        for _ in range(BISECTIONS):
            point = self.measure((below.available_dbm + above.available_dbm) / 2)
            if self.compression(point) >= 1.0:
                above = point
            else:
                below = point

        # Run at the drive where the bracket puts 1 dB, keeping the whole run for the peak voltages
        low, high = self.compression(below), self.compression(above)
        share = (1.0 - low) / (high - low)
        self.whole_record = True
        return self.measure(below.available_dbm + share * (above.available_dbm - below.available_dbm))


def linearised(compression_db):
    """ln(1 - 10^(-c/20)), which a cubic gain curve makes a straight line of slope ln(10)/10 against drive in dBm."""
    if not compression_db > 0:
        raise MeasurementError(f"compression of {compression_db:.4f} dB can't guide the search")
    return math.log(1 - 10 ** (-compression_db / 20))


def next_level(points, target_db=1.0):
    """Drive for the target compression from (available dBm, compression dB) pairs.

    The last two pairs give a secant on the linearised curve. A single pair
    is taken on a cubic curve.
    """
    level, compression = points[-1]
    slope = math.log(10) / 10
    if len(points) > 1:
        before, compression_before = points[-2]
        if abs(level - before) < 1e-3:
            raise MeasurementError(f"two runs at {level:.3f} dBm leave the slope unknown")
        slope = (linearised(compression) - linearised(compression_before)) / (level - before)
        if not slope > 0:
            raise MeasurementError(f"compression goes from {compression_before:.3f} to {compression:.3f} dB "
                                   f"as the drive rises from {before:.3f} to {level:.3f} dBm, so 1 dB can't be found")
    move = (linearised(target_db) - linearised(compression)) / slope
    return level + max(-LARGEST_MOVE_DB, min(LARGEST_MOVE_DB, move))


class SecantSearch(Search):
    """Small-signal gain, then a secant on the linearised compression curve.

    Only the tone and supply vectors are saved until two compressed runs
    guide the secant. From then on each run keeps every transistor node from
    time 0, so the run that lands within TOLERANCE_DB of 1 dB is the final one.
    """

    def __init__(self, bench, vdd, light_saves=None):
        super().__init__(bench, vdd)
        self.light_saves = light_saves
        self.full_saves = bench.saves if bench else None

    def measure(self, available_dbm):
        if self.light_saves:
            self.bench.saves = self.full_saves if self.whole_record else self.light_saves
        return super().measure(available_dbm)

    def run(self):
        self.small = self.measure(SMALL_SIGNAL_DBM)

        # Start where the linear output would be +9 dBm
        level = GUESS_OUTPUT_DBM - self.small.gain_db
        points = []
        for _ in range(MOST_TRANSIENTS - 1):
            point = self.measure(level)
            compression = self.compression(point)
            if self.whole_record and abs(compression - 1.0) <= TOLERANCE_DB:
                return point

            # Step up past a run too weak to guide the secant
            if compression < 0.01:
                level = point.available_dbm + LARGEST_MOVE_DB
                continue
            points.append((point.available_dbm, compression))
            level = next_level(points)
            self.whole_record = len(points) > 1
        raise MeasurementError(f"{MOST_TRANSIENTS} transients did not land within {TOLERANCE_DB} dB of 1 dB of compression")

def measure(setup, search_name="secant"):
    """Run the search in one ngspice session and print the figures."""
    started = time.process_time()
    devices = transistors(setup, deck_text(setup, CENTRE_HZ, CENTRE_HZ))
    say(f"compress: corner {setup.corner}, {setup.vdd:g} V, {setup.temp:g} C, seed {setup.seed or 'none'}, "
        f"{len(devices)} transistors watched for V_DS, V_GD and V_GS, {search_name} search")
    with ToneBench(setup, "compress", CENTRE_HZ, CENTRE_HZ, node_saves(devices)) as bench:
        if search_name == "stepped":
            search = Search(bench, setup.vdd)
        else:
            search = SecantSearch(bench, setup.vdd, "save " + " ".join(bench.watched))
        final = search.run()
        ngspice_cpu = bench.session.cpu_seconds()

    # Take the peaks over the whole final run and the DC power over its record
    peaks = {"vds": peak_voltage(final.plot, devices, ("drain", "source"))} | peak_gate_voltages(final.plot, devices)
    pdc = dc_power(final.plot, final.stop - DURATION_S, final.stop, setup.vdd)
    pae = 100 * (10 ** (final.output_dbm / 10) - 10 ** (final.available_dbm / 10)) * 1e-3 / pdc
    say(f"compress: 1 dB point at {search.compression(final):.3f} dB of compression, bench source {1e3 * setup.vdd * final.supply_a:.3f} mW")
    amplifier = [device for device in devices if device.path.startswith("xdut.")]
    own = {"vds": peak_voltage(final.plot, amplifier, ("drain", "source"))} | peak_gate_voltages(final.plot, amplifier)
    for name, (value, where) in peaks.items():
        own_value, own_where = own[name]
        say(f"compress: largest V_{name[1:].upper()} over the whole run is {value:.4f} V on {where}, "
            f"within the amplifier {own_value:.4f} V on {own_where}")
    cpu = ngspice_cpu + time.process_time() - started

    print(f"op1db_dbm = {final.output_dbm:.4f}")
    print(f"ip1db_dbm = {final.available_dbm:.4f}")
    print(f"gain_small_db = {search.small.gain_db:.4f}")
    for name, (value, _) in peaks.items():
        print(f"{name}_peak_v = {value:.4f}")
    print(f"pdc_mw = {1e3 * pdc:.4f}")
    print(f"pae_pct = {pae:.4f}")
    print(f"transients = {bench.count}")
    print(f"cpu_transient_max_s = {max(bench.cpu_seconds):.2f}")
    print(f"cpu_s = {cpu:.2f}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nipdrive.compress", description="Output P1dB, peak V_DS, V_GD and V_GS, and PAE at 2.42 GHz.")
    parser.add_argument("--corner", help="run outside signoff at this corner, in build/nipdrive/compress/CORNER")
    parser.add_argument("--view", choices=kit.VIEWS, default="schematic", help="view of the drawn core outside signoff")
    parser.add_argument("--search", choices=SEARCHES, default="secant",
                        help="secant on the compression curve, or 2 dB steps and bisection (in build/nipdrive/compress-stepped/CORNER)")
    options = parser.parse_args(argv)
    try:
        name = "compress" if options.search == "secant" else f"compress-{options.search}"
        setup = kit.standalone(name, options.corner, view=options.view) if options.corner else kit.from_signoff()
        measure(setup, options.search)
    except (kit.SetupError, SimulationError, MeasurementError, ValueError, KeyError) as error:
        fail(str(error))


if __name__ == "__main__":
    main()
