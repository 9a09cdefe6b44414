import pytest

from nipdrive import overdrive
from nipdrive.bench import MeasurementError

STEPS = [(-6.0, 1.90), (-4.0, 1.95), (-2.0, 2.01), (0.0, 2.05)]


def test_limit_inputs_interpolate_the_crossing():
    print("overdrive: largest input within 1.98 V and where the peak reaches it")
    assert overdrive.limit_inputs(STEPS, 1.98) == pytest.approx((-4.0, -3.0, -2.0))
    assert overdrive.limit_inputs(list(reversed(STEPS)), 1.98) == pytest.approx((-4.0, -3.0, -2.0))


def test_limit_inputs_at_the_ends_of_the_sweep():
    assert overdrive.limit_inputs(STEPS, 2.10) == (0.0, None, None)
    assert overdrive.limit_inputs(STEPS, 1.80) == (None, None, -6.0)
    with pytest.raises(MeasurementError):
        overdrive.limit_inputs([], 1.98)


def limits(name, within, reaches):
    return {"corner": name, "ip1db_dbm": within - 1, "largest_within_dbm": within, "reaches_limit_dbm": reaches,
            "first_over_dbm": None if reaches is None else reaches + 1, "status": "ok"}


def test_overall_takes_the_least_corner_in_both_orders():
    corners = [limits("ff_cold", 2.0, 3.0), limits("ss_cold", 0.0, 1.0), limits("ss_cold_hv", 4.0, None)]

    for order in (corners, list(reversed(corners))):
        every = overdrive.overall(order)
        assert every["largest_within_dbm"] == 0.0
        assert every["reaches_limit_dbm"] == 1.0
        assert every["ip1db_dbm"] == -1.0


def test_overall_fails_when_a_corner_did_not_run():
    corners = [limits("ff_cold", 2.0, 3.0), {"corner": "ss_cold", "status": "failed: ngspice stopped"}]

    assert overdrive.overall(corners)["status"].startswith("failed")
