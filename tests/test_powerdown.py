import numpy as np
import pytest

from nipdrive import powerdown
from nipdrive.bench import MeasurementError
from nipdrive.netlist import Transistor

FREQUENCY = 2.42e9
STEP = 5e-12
RISE = 30e-9
FALL = 230e-9
STOP = 270e-9


def tone(time, envelope):
    return envelope * np.sin(2 * np.pi * FREQUENCY * time + 0.3)


def ramp_on(time, ramp=50e-9, low=0.01):
    """Amplitude that rises linearly from low to 1 V over ramp after RISE, then holds."""
    share = np.clip((time - RISE) / ramp, 0, 1)
    return low + (1 - low) * share


def test_turn_on_of_a_linear_ramp():
    print("powerdown: turn-on of a 50 ns linear ramp, 0.5 dB under 1 V at 47.2 ns")
    time = np.arange(0, STOP, STEP)
    output = tone(time, ramp_on(time))

    settle, final = powerdown.turn_on(time, output, RISE, FALL)

    # 0.5 dB under 1 V is 0.9441 V, which the ramp reaches 47.17 ns after RISE
    assert final == pytest.approx(10.0, abs=0.01)
    assert 47.17e-9 <= settle <= 47.17e-9 + 2 * powerdown.WINDOW_S


def test_turn_on_that_never_settles_fails():
    print("powerdown: an output still ramping when the on segment ends has no final level")
    time = np.arange(0, STOP, STEP)
    output = tone(time, ramp_on(time, ramp=400e-9))

    with pytest.raises(MeasurementError, match="settled"):
        powerdown.turn_on(time, output, RISE, FALL)


def test_turn_on_without_a_rise_fails():
    print("powerdown: an amplifier that stays off has no turn-on to time")
    time = np.arange(0, STOP, STEP)
    output = tone(time, np.full_like(time, 0.01))

    with pytest.raises(MeasurementError, match="no turn-on"):
        powerdown.turn_on(time, output, RISE, FALL)


def test_turn_off_of_an_exponential_decay():
    print("powerdown: turn-off of a 10 ns decay, 30 dB down after 34.5 ns")
    time = np.arange(0, 320e-9, STEP)
    envelope = np.where(time < FALL, 1.0, np.exp(-(time - FALL) / 10e-9) + 1e-3)
    output = tone(time, envelope)

    took, last = powerdown.turn_off(time, output, FALL, 320e-9, 10.0)

    # 30 dB is a factor of 31.6, or 3.45 time constants; the 1 mV floor moves it by under 0.4 ns
    assert 34.5e-9 <= took <= 34.9e-9 + 2 * powerdown.WINDOW_S
    # The last window holds the 1 mV floor and 0.2 mV of tail, about -48.4 dBm
    assert last == pytest.approx(-48.4, abs=0.3)


def test_turn_off_that_stops_short_fails():
    print("powerdown: an output only 20 dB down at the end of the run fails")
    time = np.arange(0, STOP, STEP)
    output = tone(time, np.where(time < FALL, 1.0, 0.1))

    with pytest.raises(MeasurementError, match="not within"):
        powerdown.turn_off(time, output, FALL, STOP, 10.0)


def test_edges_are_timed_at_half_supply():
    print("powerdown: enable edges at vdd / 2, and a swapped pair refused")
    time = np.linspace(0, 100e-9, 10001)
    enable = np.interp(time, [0, 20e-9, 21e-9, 60e-9, 61e-9, 100e-9], [0, 0, 1.8, 1.8, 0, 0])

    rise, fall = powerdown.expect_edges(time, enable, 1.8, ["up", "down"], "test")

    assert rise == pytest.approx(20.5e-9, abs=1e-13)
    assert fall == pytest.approx(60.5e-9, abs=1e-13)
    with pytest.raises(MeasurementError, match="not"):
        powerdown.expect_edges(time, 1.8 - enable, 1.8, ["up", "down"], "test")


class FakePlot:
    def __init__(self, time, vectors):
        self.scale, self.vectors = time, vectors

    def __getitem__(self, name):
        return self.vectors[name]


def test_peaks_read_between_coarse_points():
    print("powerdown: a 1 V sine about 1 V read at its crest between 10 ps points")
    time = np.arange(0, 20e-9, 10e-12)
    drain = 1.0 + np.sin(2 * np.pi * FREQUENCY * time + 0.7)
    plot = FakePlot(time, {"d": drain, "g": np.full_like(time, 0.5), "s": np.zeros_like(time)})
    device = Transistor("m1", "d", "g", "s", "0")

    peaks = powerdown.phase_peaks(powerdown.Resampled(plot, 5e-9, 15e-9), [device])

    assert peaks["vds"] == (pytest.approx(2.0, abs=1e-4), "m1")
    assert peaks["vgd"][0] == pytest.approx(1.5, abs=1e-4)
    assert peaks["vgs"][0] == pytest.approx(0.5, abs=1e-4)


def test_missing_records_fail(tmp_path):
    print("powerdown: a run folder without its records fails")
    (tmp_path / "run.sp").write_text("* deck\n")

    with pytest.raises(SystemExit) as stop:
        powerdown.main([str(tmp_path), "--vdd", "1.8"])
    assert stop.value.code == 1


def test_cut_record_fails(tmp_path, write_raw):
    print("powerdown: a record cut short fails")
    time = np.arange(0, STOP, STEP)
    path = write_raw("powerdown_turn.raw", ["time", "v(rf_out)", "v(src)", "v(enable)"], [time, time, time, time])
    path.write_bytes(path.read_bytes()[:-1000])
    for name in (powerdown.RISE_RAW, powerdown.FALL_RAW):
        (path.parent / name).write_bytes(path.read_bytes())

    with pytest.raises(SystemExit) as stop:
        powerdown.main([str(path.parent), "--vdd", "1.8"])
    assert stop.value.code == 1


def test_devices_follow_the_upper_levels_that_the_deck_includes(tmp_path):
    upper = tmp_path / "top.spice"
    upper.write_text(".subckt top a b\nxcore a b core\n.ends top\n")
    (tmp_path / "cells.spice").write_text(".subckt core d s\nxm d d s s sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends core\n")
    (tmp_path / "run.sp").write_text(f'* bench\n.include "{upper}"\nxdut n1 0 top\n.end\n')

    found = powerdown.devices(tmp_path)

    assert [device.path for device in found] == ["xdut.xcore.xm"]


def test_devices_without_the_upper_level_fail(tmp_path):
    (tmp_path / "cells.spice").write_text(".subckt core d s\nxm d d s s sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends core\n")
    (tmp_path / "run.sp").write_text('* bench\n.include "missing.spice"\nxdut n1 0 top\n.end\n')

    with pytest.raises(Exception, match="top"):
        powerdown.devices(tmp_path)
