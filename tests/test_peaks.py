import numpy as np
import pytest

from nipdrive import compress
from nipdrive.bench import MeasurementError, dc_power, peak_gate_voltages, peak_voltage
from nipdrive.netlist import Transistor

OMEGA = 2 * np.pi * 1e9


class FakePlot:
    def __init__(self, time, vectors):
        self.scale, self.vectors = time, vectors

    def __getitem__(self, name):
        return self.vectors[name]


def cascode_plot():
    """A CG whose drain swings 0.9 V about 1.8 V while its gate sits at 1.8 V and its source swings 0.2 V about 0.9 V.

    V_GD peaks at -0.9 V and V_GS at 0.9 + 0.2 = 1.1 V, so a swapped terminal
    or a lost sign moves the answer. A 0.5 V spike on the drain at 1.25 ns, a
    crest, lies before the 5 to 10 ns window.
    """
    time = np.linspace(0, 10e-9, 10001)
    drain = 1.8 + 0.9 * np.sin(OMEGA * time) + 0.5 * (np.abs(time - 1.25e-9) < 1e-13)
    return FakePlot(time, {
        "drain": drain,
        "gate": np.full_like(time, 1.8),
        "source": 0.9 - 0.2 * np.sin(OMEGA * time),
    })


CG = Transistor("cg", "drain", "gate", "source", "0")
CS = Transistor("cs", "source", "gate_cs", "0", "0")


def test_peak_gate_voltages_of_a_cascode():
    print("peaks: V_GD and V_GS of a cascode with a known swing")
    plot = cascode_plot()

    vgd, where = peak_voltage(plot, [CG], ("gate", "drain"), 5e-9, 10e-9)
    vgs, _ = peak_voltage(plot, [CG], ("gate", "source"), 5e-9, 10e-9)

    assert where == "cg"
    assert vgd == pytest.approx(0.9, abs=1e-3)
    assert vgs == pytest.approx(1.1, abs=1e-3)


def test_peak_voltage_takes_the_whole_run_by_default():
    print("peaks: an early spike counts over the whole run and not in a late window")
    plot = cascode_plot()

    whole, _ = peak_voltage(plot, [CG], ("drain", "source"))
    late, _ = peak_voltage(plot, [CG], ("drain", "source"), 5e-9, 10e-9)

    assert late == pytest.approx(2.0, abs=1e-3)
    assert whole == pytest.approx(2.5, abs=1e-3)


def test_peak_voltage_names_the_worst_device_in_either_order():
    print("peaks: the worst of two devices, listed both ways")
    plot = cascode_plot()
    plot.vectors["gate_cs"] = 0.8 - 0.5 * np.sin(OMEGA * plot.scale)

    for devices in ([CG, CS], [CS, CG]):
        vds, where = peak_voltage(plot, devices, ("drain", "source"), 5e-9, 10e-9)
        assert (where, vds) == ("cg", pytest.approx(2.0, abs=1e-3))
        vgs, where = peak_voltage(plot, devices, ("gate", "source"), 5e-9, 10e-9)
        assert (where, vgs) == ("cs", pytest.approx(1.3, abs=1e-3))
        vgd, where = peak_voltage(plot, devices, ("gate", "drain"), 5e-9, 10e-9)
        assert (where, vgd) == ("cg", pytest.approx(0.9, abs=1e-3))

    # The CS gate-drain voltage runs from -0.4 to +0.2 V, so its magnitude counts
    vgd, _ = peak_voltage(plot, [CS], ("gate", "drain"), 5e-9, 10e-9)
    assert vgd == pytest.approx(0.4, abs=1e-3)


def test_peak_voltage_refuses_bad_input():
    print("peaks: no device, a missing node, a short vector, a NaN and an empty window each fail")
    plot = cascode_plot()

    with pytest.raises(MeasurementError):
        peak_voltage(plot, [], ("drain", "source"))
    with pytest.raises(KeyError):
        peak_voltage(plot, [CS], ("gate", "source"))
    plot.vectors["drain"] = plot.vectors["drain"][:-1]
    with pytest.raises(MeasurementError, match="points"):
        peak_voltage(plot, [CG], ("drain", "source"))
    plot.vectors["drain"] = np.full_like(plot.scale, np.nan)
    with pytest.raises(MeasurementError, match="non-finite"):
        peak_voltage(plot, [CG], ("drain", "source"))
    with pytest.raises(MeasurementError, match="no time point"):
        peak_voltage(cascode_plot(), [CG], ("drain", "source"), 11e-9, 12e-9)


def test_gate_peaks_ignore_the_order_of_the_diffusions():
    print("peaks: V_GD and V_GS of an n-type CG named both ways round, as an extracted cell may")
    plot = cascode_plot()
    reversed_cg = Transistor("cg_reversed", "source", "gate", "drain", "0")

    for device in (CG, reversed_cg):
        peaks = peak_gate_voltages(plot, [device], 5e-9, 10e-9)
        assert peaks["vgd"] == (pytest.approx(0.9, abs=1e-3), device.path)
        assert peaks["vgs"] == (pytest.approx(1.1, abs=1e-3), device.path)


def test_gate_peaks_of_a_p_type_device():
    print("peaks: a p-type diode on vdd, whose source is its higher diffusion")
    time = np.linspace(0, 10e-9, 1001)
    plot = FakePlot(time, {"vdd": np.full_like(time, 1.8), "gd": np.full_like(time, 0.7)})
    diode = Transistor("diode", "gd", "gd", "vdd", "vdd")
    mirror = Transistor("mirror", "vdd", "gd", "0", "vdd")

    peaks = peak_gate_voltages(plot, [diode], 0, 10e-9)

    assert peaks["vgs"] == (pytest.approx(1.1), "diode")
    assert peaks["vgd"] == (pytest.approx(0.0), "diode")
    peaks = peak_gate_voltages(plot, [diode, mirror], 0, 10e-9)
    assert peaks["vgs"] == (pytest.approx(1.1), "diode")
    assert peaks["vgd"] == (pytest.approx(0.7), "mirror")


def test_gate_peaks_refuse_an_unknown_type_or_a_missing_bulk():
    print("peaks: a bulk between the diffusions and a missing bulk vector each fail")
    plot = cascode_plot()
    plot.vectors["middle"] = np.full_like(plot.scale, 1.4)

    with pytest.raises(MeasurementError, match="type"):
        peak_gate_voltages(plot, [Transistor("odd", "drain", "gate", "source", "middle")])
    with pytest.raises(KeyError):
        peak_gate_voltages(plot, [Transistor("open", "drain", "gate", "source", "nowhere")])
    with pytest.raises(MeasurementError):
        peak_gate_voltages(plot, [])


def pin_plot(vdd_a, iref_a):
    time = np.linspace(0, 10e-9, 4001)
    return FakePlot(time, {
        "i(vmeas_vdd)": vdd_a + 3e-3 * np.sin(OMEGA * time),
        "i(vmeas_iref)": np.full_like(time, iref_a),
    })


def test_dc_power_counts_the_vdd_and_iref_pins():
    print("dc power: 11 mA and 0.5 mA at 1.8 V, with a ripple of whole cycles")
    assert dc_power(pin_plot(11e-3, 0.5e-3), 0, 10e-9, 1.8) == pytest.approx(1.8 * 11.5e-3, rel=1e-4)


def test_dc_power_refuses_current_out_of_a_pin():
    print("dc power: a reversed pin current and a missing pin each fail")
    with pytest.raises(MeasurementError, match="vmeas_iref"):
        dc_power(pin_plot(11e-3, -0.5e-3), 0, 10e-9, 1.8)
    with pytest.raises(MeasurementError, match="vmeas_vdd"):
        dc_power(pin_plot(-11e-3, 0.5e-3), 0, 10e-9, 1.8)
    plot = pin_plot(11e-3, 0.5e-3)
    del plot.vectors["i(vmeas_iref)"]
    with pytest.raises(KeyError):
        dc_power(plot, 0, 10e-9, 1.8)


class RecordingSearch(compress.Search):
    def __init__(self):
        super().__init__(bench=None, vdd=1.8)
        self.runs = []

    def measure(self, available_dbm):
        self.runs.append(self.whole_record)
        gain = 16.0 - max(0.0, available_dbm + 14.0) * 0.3
        return compress.Point(available_dbm, available_dbm + gain, 0.01, None, 0.0)


def test_only_the_final_compression_run_keeps_the_whole_record():
    print("compress: the whole record is kept for the final run alone")
    search = RecordingSearch()
    search.run()
    assert search.runs[-1] is True
    assert not any(search.runs[:-1])
