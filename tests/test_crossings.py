from pathlib import Path

import pytest

from nipdrive import crossings, kit
from nipdrive.bench import MeasurementError

ROOT = Path(__file__).parent.parent

LOG = """Circuit: * bench
gain_db             =  1.431000e+01
core_before         =  1.100000e-02 from=  1.900000e-06 to=  2.000000e-06
No. of Data Rows : 85
s11_max_db = -1.200000e+01
s11_max_db = -1.150000e+01
Total analysis time (seconds) = 0.5
"""


def test_figures_of_a_log_keep_the_last_value():
    print("crossings: read name = value lines of an ngspice log")
    found = crossings.figures(LOG)

    assert found == {"gain_db": 14.31, "core_before": 0.011, "s11_max_db": -11.5}


def test_failed_measure_and_garbled_value_are_not_figures():
    with pytest.raises(MeasurementError):
        crossings.figures("ugf_hz = failed\n")
    with pytest.raises(MeasurementError):
        crossings.figures("Error: measure  ugf_hz  : out of interval\n")
    assert crossings.figures("gain_db = abc\n") == {}


def setup_in(tmp_path):
    return kit.Setup(ROOT, tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", "x", 1.8, 27.0)


def test_deck_runs_with_models_and_cells_first(tmp_path):
    print("crossings: the deck's own includes give way to the netlist and the upper levels")
    deck = ("* bench\n.include $ROOT/benches/fixture.spice\n.include $ROOT/benches/amplifier.spice\n"
            ".include $ROOT/circuit/balun.spice\nxdut a b c nipdrive\n.control\necho $ROOT\n.endc\n.end\n")

    text = crossings.deck_text(deck, setup_in(tmp_path))
    lines = text.split("\n")

    assert lines[0] == "* bench"
    assert lines[1] == f'.include "{tmp_path / "header.spice"}"'
    assert lines[2] == f'.include "{tmp_path / "cells.spice"}"'
    assert "$ROOT" not in text
    assert "amplifier.spice" not in text and "balun.spice" not in text
    assert text.count("fixture.spice") == 1
    assert f"echo {ROOT}" in text


def test_deck_with_a_missing_include_or_no_title_fails(tmp_path):
    with pytest.raises(kit.SetupError):
        crossings.deck_text("* bench\n.include $ROOT/benches/nothere.spice\n.end\n", setup_in(tmp_path))
    with pytest.raises(ValueError):
        crossings.deck_text("xdut a b c nipdrive\n.end\n", setup_in(tmp_path))


LIMITS = [
    {"name": "gain", "figure": "sparam.gain_db", "min": 8, "unit": "dB"},
    {"name": "s11", "figure": "sparam.s11_max_db", "max": -7, "unit": "dB"},
    {"name": "dc_power", "figure": "idle.power_mw", "max": 25, "unit": "mW", "corners": ["tt"]},
]


def test_judge_against_min_and_max_rows():
    assert crossings.judge("sparam", "gain_db", 8.0, LIMITS) == [("gain", "min 8 dB", "every", "meets")]
    assert crossings.judge("sparam", "gain_db", 7.99, LIMITS)[0][3] == "misses"
    assert crossings.judge("sparam", "s11_max_db", -6.5, LIMITS)[0][3] == "misses"
    assert crossings.judge("sparam", "s11_max_db", -12.0, LIMITS)[0][3] == "meets"
    assert crossings.judge("idle", "power_mw", 26.0, LIMITS) == [("dc_power", "max 25 mW", "tt", "misses")]
    assert crossings.judge("sparam", "k_min_ghz", 2.1, LIMITS) == [("", "", "", "")]


def test_every_crossing_is_a_corner_the_kit_takes(tmp_path):
    assert set(crossings.CROSSINGS) >= {"ff_hot_lv", "ff_hot_hv", "ss_cold_hv_high", "tt_high", "tt_low", "sf", "fs"}
    assert crossings.CROSSINGS["ff_hot_lv"] == {"process": "ff", "vdd": 1.71, "temp": 125}
    assert [name for name, _, _ in crossings.benches(ROOT)][:2] == ["sparam", "carrier"]


def test_off_current_crossings_are_hot_skewed_silicon_at_both_supplies():
    print("crossings: sf and fs at 125 C at 1.71 and 1.89 V, left out of the default run")
    for process in ("sf", "fs"):
        assert crossings.CROSSINGS[f"{process}_hot_lv"] == {"process": process, "vdd": 1.71, "temp": 125}
        assert crossings.CROSSINGS[f"{process}_hot_hv"] == {"process": process, "vdd": 1.89, "temp": 125}
    assert not {name for name in crossings.DEFAULT_CROSSINGS if "_hot_" in name and name[:2] in ("sf", "fs")}
    assert set(crossings.DEFAULT_CROSSINGS) <= set(crossings.CROSSINGS)
