import pytest

from nipdrive import powersweep
from nipdrive.bench import MeasurementError


def row(available, output, compression):
    return {"point": 0, "pav_dbm": available, "pout_dbm": output, "gain_db": output - available, "compression_db": compression}


def test_p1db_is_interpolated_between_the_bracketing_levels():
    print("power-sweep: P1dB halfway between 0.5 and 1.5 dB of compression")
    rows = [row(-10, 5, 0.2), row(-6, 8.5, 0.5), row(-4, 9.5, 1.5), row(-2, 10, 3.0)]
    point = powersweep.p1db(rows)
    assert point["point"] == "p1db"
    assert point["pav_dbm"] == pytest.approx(-5.0)
    assert point["pout_dbm"] == pytest.approx(9.0)
    assert point["gain_db"] == pytest.approx(14.0)


def test_first_crossing_counts():
    rows = [row(-8, 6, 0.9), row(-7, 7, 1.1), row(-6, 8, 0.95), row(-5, 8.5, 2.0)]
    assert powersweep.p1db(rows)["pav_dbm"] == pytest.approx(-7.5)


def test_sweep_that_never_compresses_fails():
    with pytest.raises(MeasurementError):
        powersweep.p1db([row(-30, -15, 0.0), row(-28, -13, 0.2)])


def test_steps_are_finer_near_compression():
    assert powersweep.next_level(-30, 0.01) == -28
    assert powersweep.next_level(-10, 0.4) == -9.5
    assert powersweep.next_level(-4, 1.6) == -2
