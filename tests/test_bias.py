import numpy as np
import pytest

from nipdrive import compress, mismatch, vcgsweep
from nipdrive.bench import PIN_CURRENTS
from nipdrive.netlist import Transistor
from nipdrive.rawfile import MissingVector, Plot

HZ = 2.42e9


def plot_of(vectors, stop=70e-9):
    """A transient plot whose vectors carry a carrier ripple of whole cycles over the record."""
    time = np.linspace(0, stop, 70001)
    ripple = np.sin(2 * np.pi * HZ * time)
    names = ["time", *vectors]
    values = {"time": time} | {name: level + 0.1 * abs(level) * ripple for name, level in vectors.items()}
    return Plot("bench", "Transient Analysis", "real", names, ["time"] + ["voltage"] * len(vectors), values)


BIAS = {mismatch.SIDE_P: -5.5e-3, mismatch.SIDE_N: 5.0e-3, PIN_CURRENTS[0]: 11e-3, PIN_CURRENTS[1]: 0.5e-3,
        mismatch.REPLICA: 0.90, mismatch.CORE_P: 0.91, mismatch.CORE_N: 0.93}


def test_bias_figures_of_a_known_record():
    print("bias: side currents over iref, replica error sign and DC power")
    point = compress.Point(-30.0, -15.0, 12e-3, plot_of(BIAS), 70e-9)

    found = mismatch.bias_figures(point, 1.8)

    assert found["iref_ua"] == pytest.approx(500.0, rel=1e-4)
    assert found["idle_p_ma"] == pytest.approx(5.5, rel=1e-4)
    assert found["ratio_p"] == pytest.approx(11.0, rel=1e-4)
    assert found["ratio_n"] == pytest.approx(10.0, rel=1e-4)
    assert found["vds_error_mv"] == pytest.approx(-20.0, abs=0.01)
    assert found["pdc_idle_mw"] == pytest.approx(1.8 * 11.5, rel=1e-4)


def test_bias_figures_need_every_probe():
    vectors = dict(BIAS)
    del vectors[mismatch.SIDE_N]
    point = compress.Point(-30.0, -15.0, 12e-3, plot_of(vectors), 70e-9)

    with pytest.raises(MissingVector):
        mismatch.bias_figures(point, 1.8)


def test_spread_over_the_samples_that_ran():
    rows = [{"status": "ok", "op1db_dbm": value} for value in (1.0, 2.0, 3.0, 4.0)] + [{"status": "failed: x"}]

    assert mismatch.spread(rows, "op1db_dbm") == pytest.approx((2.5, 1.2909944, 1.0, 4.0))
    assert mismatch.spread(list(reversed(rows)), "op1db_dbm") == pytest.approx((2.5, 1.2909944, 1.0, 4.0))
    with pytest.raises(mismatch.MeasurementError):
        mismatch.spread(rows[:1], "op1db_dbm")


CG_BIAS = """.subckt cg_bias cg_ref cg_gate vdd vss
xfilter vdd cg_ref sky130_fd_pr__res_generic_po w=10 l=2
xdecouple cg_ref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=10
.ends cg_bias
.subckt other vdd cg_ref
xfilter vdd cg_ref sky130_fd_pr__res_generic_po w=10 l=2
.ends other
"""


def test_vcg_source_feeds_only_the_filter_top():
    print("vcg-sweep: the filter's top moves to a source of its own")
    text = vcgsweep.with_reference(CG_BIAS, 1.6065)

    assert "xfilter vcg_top cg_ref sky130_fd_pr__res_generic_po w=10 l=2" in text
    assert "vcg_top vcg_top vss dc 1.6065" in text
    assert text.count("xfilter vdd cg_ref") == 1


def test_vcg_without_the_filter_fails():
    with pytest.raises(ValueError):
        vcgsweep.with_reference(CG_BIAS.replace("xfilter vdd", "xfilter vdd2"), 1.6)


def test_peaks_leave_the_bench_mirror_out():
    time = np.linspace(0, 10e-9, 1001)
    plot = Plot("bench", "Transient Analysis", "real", ["time", "v(d1)", "v(d2)", "v(g)"], ["time", "voltage", "voltage", "voltage"],
                {"time": time, "v(d1)": 1.8 + 0.2 * np.sin(2e9 * time), "v(d2)": np.full_like(time, 2.5), "v(g)": np.full_like(time, 1.0)})
    devices = [Transistor("xdut.xcg", "d1", "g", "0", "0"), Transistor("xiref.xdiode", "d2", "g", "0", "0")]

    found = vcgsweep.peaks(plot, devices)

    assert found["vds_device"] == "xdut.xcg"
    assert found["vds_peak_v"] == pytest.approx(2.0, abs=1e-3)
    assert found["vgd_peak_v"] == pytest.approx(1.0, abs=1e-3)
    rows = vcgsweep.device_peaks(plot, devices)
    assert [row["vds_peak_v"] for row in rows] == pytest.approx([2.0, 2.5], abs=1e-3)
