import math
from pathlib import Path

import numpy as np
import pytest

from nipdrive import datasheet

CASES = Path(__file__).parent / "cases"
CORNERS = ["tt", "ss_hot", "ff_cold"]
SPECS = [
    {"name": "gain", "figure": "sparam.gain_db", "min": 8, "unit": "dB", "about": "Power gain (S21) at 2.42 GHz, extracted core"},
    {"name": "dc_power", "figure": "idle.power_mw", "max": 25, "unit": "mW", "about": "DC power from vdd", "corners": ["tt"]},
    {"name": "rcg_cdm", "figure": "rcg.r_ohm", "min": 140, "unit": "ohm", "about": "Resistance of R_CG", "samples": 2,
     "corners": ["tt", "ss_hot"]},
    {"name": "model_agreement", "figure": "model.imd3_error_db", "max": 2, "unit": "dB", "about": "IMD3 of the model", "corners": ["tt"]},
]


def cells(line):
    return [cell.strip() for cell in line.strip("|").split("|")]


def test_table_from_a_small_values_file():
    print("datasheet: characteristics table from tests/cases/datasheet_values.csv")
    found = datasheet.values(CASES / "datasheet_values.csv")
    lines = datasheet.table(SPECS, CORNERS, [("extracted", "test run", found)])
    rows = {cells(line)[0]: cells(line) for line in lines[2:]}

    assert rows["gain"][1:9] == ["Power gain (S21) at 2.42 GHz", "3 corners", "14.40", "15.10", "16.60", "dB", "at least 8 dB", "extracted"]
    assert rows["dc_power"][2:6] == ["tt only", "", "20.20", ""]
    assert rows["rcg_cdm"][2].startswith("statistic over 2 mismatch samples")
    assert rows["rcg_cdm"][3:6] == ["199.0", "200.0", "230.0"]
    assert rows["model_agreement"][3:6] == ["", "1.453", ""]
    assert rows["model_agreement"][-2] == "model, loads and transistors extracted"


def test_missing_model_row_fails():
    found = datasheet.values(CASES / "datasheet_values.csv")
    del found["model_agreement"]
    with pytest.raises(datasheet.RecordError, match="model_agreement"):
        datasheet.table(SPECS, CORNERS, [("extracted", "test run", found)])


def test_worst_figures_do_not_depend_on_order():
    for ordered in ({"tt": 15.0, "ss_hot": 9.0, "ff_cold": 17.0}, {"ff_cold": 9.0, "ss_hot": 17.0, "tt": 15.0}):
        low, typical, high, _ = datasheet.summary(SPECS[0], ordered, CORNERS, "case")
        assert (low, typical, high) == (9.0, 15.0, 17.0)


def test_second_view_adds_a_line_and_a_missing_row_fails():
    found = datasheet.values(CASES / "datasheet_values.csv")
    lines = datasheet.table(SPECS[:1], CORNERS, [("extracted", "a", found), ("schematic", "b", found)])
    assert [cells(line)[8] for line in lines[2:]] == ["extracted", "schematic"]

    print("datasheet: a row that the first record lacks must fail")
    with pytest.raises(datasheet.RecordError):
        datasheet.table(SPECS[:1], CORNERS, [("extracted", "a", {})])


def test_missing_corner_or_sample_fails():
    found = datasheet.values(CASES / "datasheet_values.csv")
    with pytest.raises(datasheet.RecordError, match="lacks"):
        datasheet.summary(SPECS[0], found["gain"], CORNERS + ["ss_cold"], "case")
    with pytest.raises(datasheet.RecordError, match="sample 3"):
        datasheet.summary({**SPECS[2], "samples": 3}, found["rcg_cdm"], CORNERS, "case")


def test_garbled_or_short_records_fail(tmp_path):
    print("datasheet: garbled, short and missing records must fail")
    text = (CASES / "datasheet_values.csv").read_text()

    no_comment = tmp_path / "no_comment.csv"
    no_comment.write_text(text.split("\n", 1)[1])
    unparsed = tmp_path / "unparsed.csv"
    unparsed.write_text(text.replace("15.1,dB", "fifteen,dB"))
    short_line = tmp_path / "short_line.csv"
    short_line.write_text(text.replace("ss_hot,14.4,dB,schematic", "ss_hot,14.4"))
    cut = tmp_path / "cut.csv"
    cut.write_text("\n".join(text.split("\n")[:2]) + "\n")

    for path in (no_comment, unparsed, short_line, cut, tmp_path / "missing.csv"):
        with pytest.raises(datasheet.RecordError):
            datasheet.values(path)


def test_short_power_sweep_fails(tmp_path, monkeypatch):
    path = tmp_path / "doc" / "data" / "power_sweep.csv"
    path.parent.mkdir(parents=True)
    path.write_text("# made by: test case, not a simulation\npoint,pav_dbm,pout_dbm,gain_db,compression_db,pdc_mw\n"
                    "1,-30,-15,15,0,20\n2,-28,-13,15,0,20\np1db,-4,10,14,1,\n")
    with pytest.raises(datasheet.RecordError, match="not a whole sweep"):
        datasheet.power_curve(tmp_path)


def test_table_markers(tmp_path):
    text = "# Page\n\nbefore\n" + datasheet.BEGIN + "\nold\n" + datasheet.END + "\nafter\n"
    replaced = datasheet.replace_block(text, ["| a |", "| b |"])
    assert replaced == "# Page\n\nbefore\n" + datasheet.BEGIN + "\n| a |\n| b |\n" + datasheet.END + "\nafter\n"
    assert datasheet.replace_block(replaced, ["| a |", "| b |"]) == replaced

    with pytest.raises(datasheet.RecordError):
        datasheet.replace_block("no markers\n", ["| a |"])
    with pytest.raises(datasheet.RecordError):
        datasheet.replace_block(datasheet.END + datasheet.BEGIN, ["| a |"])


def test_model_imd3_curve_from_a_small_record(tmp_path):
    print("datasheet: IMD3 curves of the model from tests/cases/model_twotone.csv")
    points, circuit = datasheet.imd3_rows(CASES / "model_twotone.csv", "model")

    # Only the tt rows, sorted by output power, lower sideband before upper
    np.testing.assert_allclose(points[:, 0], [-12.02, -6.01, -3.00])
    np.testing.assert_allclose(points[:, 1], [-60.2, -48.0, -42.0])
    np.testing.assert_allclose(points[:, 2], [-60.0, -48.5, -42.3])
    assert circuit == "circuit at 0000000"

    path = tmp_path / "imd3.png"
    datasheet.plot_imd3((points, "circuit at 1111111"), (points, circuit), path)
    from PIL import Image
    assert Image.open(path).size == (700, 450)


def test_missing_model_record_fails(tmp_path):
    with pytest.raises(datasheet.RecordError, match="does not exist"):
        datasheet.imd3_rows(tmp_path / "model_twotone.csv", "model")
    with pytest.raises(datasheet.RecordError, match="too few"):
        datasheet.imd3_rows(CASES / "model_twotone.csv", "schematic")


def test_cg_width_change_between_2000_and_200_ohm(tmp_path):
    comment, points = datasheet.cg_width_points(CASES / "cg_width.csv")

    # The failed 200 ohm case of cg_scale 8 leaves that width out
    np.testing.assert_allclose(points[:, 0], [0.133, 0.532])
    np.testing.assert_allclose(points[:, 1], [0.02, 0.80], atol=1e-9)
    assert math.isclose(points[0, 2], 0.1, abs_tol=1e-9) and math.isnan(points[1, 2])

    datasheet.plot_cg_width(comment, points, tmp_path / "cg_width.png")
    assert (tmp_path / "cg_width.png").stat().st_size > 0


def test_record_of_another_view_is_refused(tmp_path):
    print("datasheet: a values record whose first line names no extracted core must fail")
    folder = tmp_path / "doc" / "data"
    folder.mkdir(parents=True)
    text = (CASES / "datasheet_values.csv").read_text()
    (folder / "signoff_values.csv").write_text(text)
    (folder / "schematic_rows.csv").write_text(text)
    with pytest.raises(datasheet.RecordError, match="extracted core"):
        datasheet.characteristics(tmp_path, CORNERS)


def test_a_row_at_two_temperatures_gives_a_line_each():
    spec = {"name": "off_current", "figure": "offstate.off_current_ua", "max": 5, "unit": "uA", "about": "Off current",
            "at": {"temp": [-40, 125]}}
    found = {"off_current": {"tt temp=-40": 0.01, "ss_hot temp=-40": 0.02, "ff_cold temp=-40": 0.03,
                             "tt temp=125": 0.9, "ss_hot temp=125": 0.5, "ff_cold temp=125": 1.5}}

    lines = datasheet.table([spec], CORNERS, [("extracted", "test run", found)])

    assert [cells(line)[2:6] for line in lines[2:]] == [["3 corners, at -40 C", "0.01000", "0.01000", "0.03000"],
                                                        ["3 corners, at 125 C", "0.5000", "0.9000", "1.500"]]
    del found["off_current"]["ss_hot temp=125"]
    with pytest.raises(datasheet.RecordError, match="ss_hot"):
        datasheet.table([spec], CORNERS, [("extracted", "test run", found)])
