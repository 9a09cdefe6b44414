import math

import pytest
from scipy.optimize import brentq

from nipdrive import compress, compresscompare
from nipdrive.bench import MeasurementError

GAIN_DB = 15.0


def rapp(available_dbm, saturated_dbm=11.0, smoothness=1.5):
    """Output power of an amplifier with a Rapp compression curve."""
    linear = 10 ** ((available_dbm + GAIN_DB) / 20)
    limit = 10 ** (saturated_dbm / 20)
    return 20 * math.log10(linear / (1 + (linear / limit) ** (2 * smoothness)) ** (1 / (2 * smoothness)))


def cubic(available_dbm, coefficient=0.05):
    """Output power of v + a v^3 with a < 0 on the 0 dBm amplitude scale."""
    amplitude = 10 ** (available_dbm / 20)
    return GAIN_DB + 20 * math.log10(amplitude * (1 - coefficient * amplitude ** 2))


class FakeSecant(compress.SecantSearch):
    def __init__(self, curve):
        super().__init__(bench=None, vdd=1.8)
        self.curve, self.drives, self.whole = curve, [], []

    def measure(self, available_dbm):
        self.drives.append(available_dbm)
        self.whole.append(self.whole_record)
        return compress.Point(available_dbm, self.curve(available_dbm), 0.01, None, 0.0)


def exact_point(curve):
    small = curve(compress.SMALL_SIGNAL_DBM) - compress.SMALL_SIGNAL_DBM
    return brentq(lambda level: small - (curve(level) - level) - 1.0, -40, 10)


@pytest.mark.parametrize("smoothness", [1.0, 1.5, 2.0, 3.0])
def test_secant_lands_on_the_1db_point_of_a_rapp_curve(smoothness):
    curve = lambda level: rapp(level, smoothness=smoothness)
    search = FakeSecant(curve)

    final = search.run()

    print(f"smoothness {smoothness}: {len(search.drives)} drives, {', '.join(f'{level:.3f}' for level in search.drives)} dBm")
    assert search.compression(final) == pytest.approx(1.0, abs=compress.TOLERANCE_DB)
    assert final.available_dbm == pytest.approx(exact_point(curve), abs=0.05)
    assert search.whole[-1] and not any(search.whole[:3])
    assert len(search.drives) <= 6


def test_one_point_of_a_cubic_curve_gives_the_1db_drive():
    curve = lambda level: cubic(level)
    compression = (curve(-30) + 30) - (curve(-2) + 2)

    level = compress.next_level([(-2.0, compression)])

    assert level == pytest.approx(exact_point(curve), abs=0.01)


def test_a_curve_that_never_compresses_fails():
    search = FakeSecant(lambda level: level + GAIN_DB)

    with pytest.raises(MeasurementError, match="did not land"):
        search.run()


def test_compression_that_falls_with_drive_fails():
    with pytest.raises(MeasurementError, match="can't be found"):
        compress.next_level([(-8.0, 0.8), (-6.0, 0.5)])


def test_no_compression_cannot_guide_the_secant():
    with pytest.raises(MeasurementError):
        compress.linearised(0.0)


def test_compare_reads_every_printed_figure():
    text = "compress: transient 1, available -30.000 dBm\n" + "".join(f"{name} = 1.5\n" for name in compresscompare.FIGURES)

    assert compresscompare.figures(text)["cpu_s"] == 1.5
    with pytest.raises(MeasurementError, match="vds_peak_v"):
        compresscompare.figures(text.replace("vds_peak_v = 1.5\n", ""))


def test_compare_judges_the_secant_against_the_stepped_run():
    rows = [
        {"corner": "tt", "search": "stepped", "op1db_dbm": 9.75, "vds_peak_v": 1.718, "cpu_s": 600.0, "status": "ok"},
        {"corner": "tt", "search": "secant", "op1db_dbm": 9.76, "vds_peak_v": 1.720, "cpu_s": 250.0, "status": "ok"},
        {"corner": "ss_cold_hv", "search": "stepped", "op1db_dbm": 8.0, "vds_peak_v": 1.868, "cpu_s": 627.0, "status": "ok"},
        {"corner": "ss_cold_hv", "search": "secant", "status": "failed: ngspice stopped"},
    ]

    misses, longest = compresscompare.judge(rows)

    assert rows[1]["vds_change_mv"] == pytest.approx(2.0)
    assert longest == {"stepped": 627.0, "secant": 250.0}
    assert misses == ["ss_cold_hv has no pair of finished runs"]
