"""Coherent tone measurement"""

import math
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import CubicSpline

LOAD_OHM = 50.0
SOURCE_OHM = 50.0


def uniform(time, values, start, stop, count):
    """count samples on the grid start + k (stop - start) / count, k = 0 .. count - 1.

    ngspice steps are not uniform, so the transient runs with a fixed TMAX and
    each record is resampled here by a cubic spline through the simulator's own
    points. At 1 ps steps and 2.4 GHz the spline error is far below -100 dBc.
    """
    time, values = np.asarray(time, float), np.asarray(values, float)
    if len(time) != len(values):
        raise ValueError(f"{len(time)} time points against {len(values)} values")
    if len(time) < 4 or start < time[0] - 1e-15 or stop > time[-1] + 1e-15:
        raise ValueError(f"the record {start:.4g} to {stop:.4g} s is not inside the run ({time[0]:.4g} to {time[-1]:.4g} s)")

    # Drop repeated time points, which ngspice writes at breakpoints
    keep = np.concatenate([np.diff(time) > 0, [True]])
    spline = CubicSpline(time[keep], values[keep])
    return spline(start + np.arange(count) * (stop - start) / count)


def bins(duration, frequencies):
    """The DFT bin of each frequency in a record of this duration, which must hold whole cycles of each."""
    found = []
    for frequency in frequencies:
        cycles = frequency * duration
        if abs(cycles - round(cycles)) > 1e-6 * max(1.0, cycles):
            raise ValueError(f"{frequency:.6g} Hz has {cycles:.6f} cycles in {duration:.6g} s, so the record is not coherent")
        found.append(int(round(cycles)))
    return found


def phasors(time, values, stop, duration, frequencies):
    """Complex peak amplitude of each frequency in the record that ends at stop and lasts duration."""
    indices = bins(duration, frequencies)
    count = 1 << math.ceil(math.log2(32 * max(max(indices), 1)))
    samples = uniform(time, values, stop - duration, stop, count)
    spectrum = np.fft.rfft(samples) / count
    return np.array([spectrum[0].real if index == 0 else 2 * spectrum[index] for index in indices])


def dbm(amplitude, resistance=LOAD_OHM):
    """Power in dBm of a sine of this peak amplitude (volts) across a resistance."""
    watts = np.abs(amplitude) ** 2 / (2 * resistance)
    with np.errstate(divide="ignore"):
        return 10 * np.log10(watts / 1e-3)


def available_dbm(emf_amplitude, resistance=SOURCE_OHM):
    """Available power of a source of this peak EMF behind a resistance."""
    return dbm(emf_amplitude, 4 * resistance)


def emf_for_dbm(power_dbm, resistance=SOURCE_OHM):
    """Peak EMF that makes this available power behind a resistance."""
    return math.sqrt(8 * resistance * 1e-3 * 10 ** (power_dbm / 10))


@dataclass
class TwoTone:
    """IMD3 of a two-tone record, each sideband in dBc against the mean tone power in dBm."""

    tone_lower_dbm: float
    tone_upper_dbm: float
    lower_dbm: float
    upper_dbm: float

    @property
    def tone_dbm(self):
        return (self.tone_lower_dbm + self.tone_upper_dbm) / 2

    @property
    def lower_dbc(self):
        return self.lower_dbm - self.tone_dbm

    @property
    def upper_dbc(self):
        return self.upper_dbm - self.tone_dbm

    @property
    def worse_dbc(self):
        return max(self.lower_dbc, self.upper_dbc)

    @property
    def asymmetry_db(self):
        return abs(self.lower_dbc - self.upper_dbc)


def two_tone(time, values, stop, duration, f1, f2, resistance=LOAD_OHM):
    """Tone and IMD3 powers at 2 f1 - f2 and 2 f2 - f1 of the voltage across a resistance."""
    if not f1 < f2:
        raise ValueError(f"the lower tone {f1:.6g} Hz must lie below the upper tone {f2:.6g} Hz")
    tones = phasors(time, values, stop, duration, [f1, f2, 2 * f1 - f2, 2 * f2 - f1])
    powers = [float(power) for power in dbm(tones, resistance)]
    if not all(math.isfinite(power) for power in powers[:2]):
        raise ValueError("a tone is missing from the record")
    return TwoTone(*powers)
