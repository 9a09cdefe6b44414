import math

import numpy as np
import pytest
from scipy.optimize import brentq

from nipdrive import compress, twotone
from nipdrive.bench import peak_vds
from nipdrive.netlist import Transistor

GAIN_DB = 16.0
SATURATED_DBM = 9.0


def soft_limiter(available_dbm, smoothness=2.0):
    """Output power of an amplifier with a Rapp compression curve."""
    linear = 10 ** ((available_dbm + GAIN_DB) / 20)
    limit = 10 ** (SATURATED_DBM / 20)
    output = linear / (1 + (linear / limit) ** (2 * smoothness)) ** (1 / (2 * smoothness))
    return 20 * math.log10(output)


class FakeSearch(compress.Search):
    def __init__(self):
        super().__init__(bench=None, vdd=1.8)
        self.drives = []

    def measure(self, available_dbm):
        self.drives.append(available_dbm)
        return compress.Point(available_dbm, soft_limiter(available_dbm), 0.01, None, 0.0)


def test_compression_search_finds_the_1db_point():
    search = FakeSearch()

    final = search.run()

    small = soft_limiter(compress.SMALL_SIGNAL_DBM) - compress.SMALL_SIGNAL_DBM
    exact = brentq(lambda level: small - (soft_limiter(level) - level) - 1.0, -20, 10)
    assert final.available_dbm == pytest.approx(exact, abs=0.02)
    assert search.compression(final) == pytest.approx(1.0, abs=0.02)
    assert len(search.drives) <= 11
    print(f"{len(search.drives)} drives, OP1dB {final.output_dbm:.3f} dBm")


def test_next_drive_uses_unit_slope_then_the_measured_one():
    assert twotone.next_drive([(-20.0, -5.6)], -6.0) == pytest.approx(-20.4)
    # Output moved 0.8 dB for 1 dB of drive, so 0.2 dB more output needs 0.25 dB more drive
    assert twotone.next_drive([(-20.0, -5.0), (-21.0, -5.8)], -6.0) == pytest.approx(-21.25)


def test_record_duration_holds_whole_cycles():
    assert twotone.record_duration(20e6) == pytest.approx(100e-9)
    assert twotone.record_duration(10e6) == pytest.approx(200e-9)


class FakePlot:
    def __init__(self, time, vectors):
        self.scale, self.vectors = time, vectors

    def __getitem__(self, name):
        return self.vectors[name]


def test_peak_vds_takes_the_largest_magnitude_of_either_sign():
    time = np.linspace(0, 10e-9, 1001)
    plot = FakePlot(time, {
        "top": 1.8 + 0.9 * np.sin(2e9 * time),
        "middle": 0.9 + 0.1 * np.sin(2e9 * time),
        "below": 2.5 * np.ones_like(time),
    })
    devices = [
        Transistor("cascode", "top", "g", "middle", "0"),
        Transistor("input", "middle", "g", "0", "0"),
        Transistor("reversed", "0", "g", "below", "0"),
    ]

    value, where = peak_vds(plot, 10e-9, 5e-9, devices)

    assert where == "reversed"
    assert value == pytest.approx(2.5)
    value, where = peak_vds(plot, 10e-9, 5e-9, devices[:2])
    assert where == "cascode"
    assert value == pytest.approx(1.7, abs=0.01)
