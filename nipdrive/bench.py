"""Tone bench around the whole amplifier"""

import math
import sys
from string import Template

import numpy as np

from . import netlist, rawfile, tones
from .ngspice import Session

CENTRE_HZ = 2.42e9
STEP_S = 1e-12
SETTLE_S = 20e-9
TEMPLATE = "benches/tone_bench.sp"

# Zero-volt sources of the tone bench in the amplifier's vdd and iref pins
PIN_CURRENTS = ("i(vmeas_vdd)", "i(vmeas_iref)")

# A bulk may sit this far past a diffusion, on average, before the device type is in doubt
BULK_TOLERANCE_V = 0.05

AMPLIFIER = """* Amplifier with its supply and reference current
xdut rf_in rf_out iref enable vdd 0 nipdrive
renable sup enable 1k
xsupply sup vdd 0 bench_supply
vsup sup 0 dc {vdd}
xiref iref gd vdd iref_mirror
iset gd 0 dc 500u
"""


class MeasurementError(RuntimeError):
    """A figure that can't be made from the runs."""


def say(text):
    """Progress for the log; never in the form name = number, which signoff would read as a figure."""
    print(text, flush=True)


def fail(text):
    print(f"nipdrive: {text}", file=sys.stderr, flush=True)
    raise SystemExit(1)


def deck_text(setup, f1, f2):
    template = Template((setup.root / TEMPLATE).read_text())
    upper = "\n".join(f'.include "{path}"' for path in setup.upper_levels)
    return template.substitute(HEADER=setup.header, NETLIST=setup.netlist, UPPER=upper, F1=repr(f1), F2=repr(f2))


def transistors(setup, deck):
    """Every MOS of the simulated netlist below the deck's top level, bench mirror and dummies included.

    The netlist comes first, so an extracted cell stands in for its schematic.
    """
    texts = [setup.netlist.read_text(), *(path.read_text() for path in setup.upper_levels), deck]
    found = netlist.transistors(texts)
    if not found:
        raise MeasurementError(f"no transistor found in {setup.netlist} and the upper levels")
    return found


class ToneBench:
    """One ngspice session on the tone deck; each transient alters the tone amplitudes and runs again.

    Every analysis starts with reset. Without it, an operating point that
    follows a transient in the same session is wrong once coupled inductors
    are in the circuit (the baluns): the drains fall to 0 V. A reset keeps
    the mismatch sample but drops the save list and every alter, so both are
    given again after it.
    """

    settle = SETTLE_S
    watched = ("v(rf_out)", "v(src)", "i(vsup)", *PIN_CURRENTS)

    def __init__(self, setup, name, f1, f2, saves=()):
        self.setup, self.name, self.frequencies = setup, name, (f1, f2)
        deck = setup.folder / f"{name}.sp"
        self.text = self.deck_text(f1, f2)
        deck.write_text(self.text)
        self.session = Session(deck, setup.folder, setup.environment)
        self.session.command("set num_threads=1")
        self.saves = "save " + " ".join([*self.watched, *saves])
        self.count = 0
        self.cpu_seconds = []

    def deck_text(self, f1, f2):
        return deck_text(self.setup, f1, f2)

    def restart(self):
        """Reset the circuit, which also forgets the save list, and ask for the vectors again."""
        self.session.command("reset")
        self.session.command(self.saves)

    def close(self):
        self.session.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()

    def ac_gain_db(self, frequencies):
        """Transducer gain at each frequency from an AC run with 1 V of EMF on vtone1."""
        low, high = min(frequencies), max(frequencies)
        self.restart()
        # ngspice's lin sweep of two points leaves out the stop frequency, so sweep three
        self.session.command(f"ac lin 3 {low!r} {high!r}")
        path = self.setup.folder / f"{self.name}_ac.raw"
        self.session.command(f"write {path.name}")
        self.session.command("destroy all")
        plot = rawfile.read_plot(path, "ac")
        found = []
        for frequency in frequencies:
            index = int(np.argmin(np.abs(plot.scale.real - frequency)))
            if abs(plot.scale[index].real - frequency) > 1.0:
                raise MeasurementError(f"the AC run has no point at {frequency:.6g} Hz")
            found.append(20 * math.log10(2 * abs(plot["rf_out"][index])))
        return found

    def transient(self, emf, duration, whole=False):
        """Run with these peak EMFs on the two tones and return the plot and the record's end.

        The plot holds the settled record, or the whole run from time 0 with whole.
        """
        self.count += 1
        self.restart()
        for source, amplitude, frequency in zip(("vtone1", "vtone2"), emf, self.frequencies):
            self.session.command(f"alter {source} sin = [ 0 {amplitude!r} {frequency!r} ]")
        stop = self.settle + duration
        start = 0.0 if whole else self.settle - 0.5e-9
        _, cpu, _ = self.session.timed(f"tran {STEP_S!r} {stop!r} {start!r} {STEP_S!r}")
        self.cpu_seconds.append(cpu)
        path = self.setup.folder / f"{self.name}_{self.count}.raw"
        self.session.command(f"write {path.name}")
        self.session.command("destroy all")
        return rawfile.read_plot(path, "transient"), stop


def record(plot, stop, duration, frequencies):
    """Phasors of the output and the source EMF, and the mean supply current, over the record."""
    time = plot.scale
    output = tones.phasors(time, plot["rf_out"], stop, duration, frequencies)
    source = tones.phasors(time, plot["src"], stop, duration, frequencies)
    supply = -float(np.mean(tones.uniform(time, plot["i(vsup)"], stop - duration, stop, 8192)))
    return output, source, supply


def dc_power(plot, start, stop, volts):
    """DC power into the amplifier's vdd and iref pins over start to stop, at the bench source voltage.

    The bench mirror's diode runs from the same source and carries the whole
    reference current, so the bench source current would count it as well.
    """
    currents = [float(np.mean(tones.uniform(plot.scale, plot[name], start, stop, 8192))) for name in PIN_CURRENTS]
    for name, current in zip(PIN_CURRENTS, currents):
        if not current > 0:
            raise MeasurementError(f"{name} averages {current:.4g} A, but current must flow into the amplifier")
    return volts * sum(currents)


def voltages(plot, start=None, stop=None):
    """A function that gives a node's voltage from start to stop, the whole plot by default, and checks it."""
    time = np.asarray(plot.scale, float)
    window = np.ones(len(time), bool)
    if start is not None:
        window &= time >= start
    if stop is not None:
        window &= time <= stop
    if not window.any():
        raise MeasurementError("the record holds no time point")

    def voltage(node):
        if node in netlist.GROUND:
            return np.zeros(window.sum())
        values = np.asarray(plot[node])
        if values.shape != time.shape:
            raise MeasurementError(f"{node} has {values.size} points against {time.size} time points")
        if np.iscomplexobj(values) or not np.all(np.isfinite(values)):
            raise MeasurementError(f"{node} holds a complex or non-finite value")
        return values[window]

    return voltage


def peak_voltage(plot, devices, terminals, start=None, stop=None):
    """Largest |V(first) - V(second)| of any device from start to stop, the whole plot by default, and that device.

    terminals names two Transistor fields, ("drain", "source") for V_DS.
    """
    if not devices:
        raise MeasurementError("no transistor to watch")
    voltage = voltages(plot, start, stop)
    first, second = terminals
    peaks = {device.path: float(np.max(np.abs(voltage(getattr(device, first)) - voltage(getattr(device, second)))))
             for device in devices}
    worst = max(peaks, key=peaks.get)
    return peaks[worst], worst


def peak_gate_voltages(plot, devices, start=None, stop=None):
    """Largest |V_GD| and |V_GS| of any device, each with its device, as {"vgd": (volts, path), "vgs": ...}.

    Magic names the diffusions of an extracted device in no set order, so the
    source is taken at each time point as the lower diffusion of an n-type
    device and the higher one of a p-type device. The type follows from the
    bulk, which sits at or below both diffusions of an n-type device and at or
    above both of a p-type one.
    """
    if not devices:
        raise MeasurementError("no transistor to watch")
    voltage = voltages(plot, start, stop)
    peaks = {"vgd": {}, "vgs": {}}
    for device in devices:
        gate, bulk = voltage(device.gate), voltage(device.bulk)
        first, second = voltage(device.drain), voltage(device.source)
        low, high = np.minimum(first, second), np.maximum(first, second)
        if np.mean(bulk) <= np.mean(low) + BULK_TOLERANCE_V:
            source, drain = low, high
        elif np.mean(bulk) >= np.mean(high) - BULK_TOLERANCE_V:
            source, drain = high, low
        else:
            raise MeasurementError(f"the bulk of {device.path} lies between its diffusions, so its type is unknown")
        peaks["vgd"][device.path] = float(np.max(np.abs(gate - drain)))
        peaks["vgs"][device.path] = float(np.max(np.abs(gate - source)))
    return {name: (found[max(found, key=found.get)], max(found, key=found.get)) for name, found in peaks.items()}


def peak_vds(plot, stop, duration, devices):
    """Largest |V_DS| over the record that ends at stop, and the device that has it."""
    return peak_voltage(plot, devices, ("drain", "source"), stop - duration, stop)


def node_saves(devices):
    nodes = sorted({node for device in devices for node in (device.drain, device.gate, device.source, device.bulk)} - netlist.GROUND)
    return [f"v({node})" for node in nodes]
