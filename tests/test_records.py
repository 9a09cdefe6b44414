import math
import subprocess
from pathlib import Path

import pytest

from nipdrive import kit, records
from nipdrive.ngspice import SimulationError

ROOT = Path(__file__).parent.parent


def test_record_keeps_its_command_line_and_rows(tmp_path):
    print("records: write and read back a record with a failed row")
    path = tmp_path / "sweep.csv"
    rows = [{"case": "a", "value": 1.23456, "status": "ok"}, {"case": "b", "status": "failed: no point"}]

    records.write(path, "make sweep (python3 -m nipdrive.sweep)", ("case", "value", "status"), rows, "tt", "circuit at 05ef329")
    comment, found = records.read(path)

    assert comment == "# made by: make sweep (python3 -m nipdrive.sweep), schematic transistors, circuit at 05ef329, tt"
    assert found[0] == {"case": "a", "value": "1.2346", "status": "ok"}
    assert found[1] == {"case": "b", "value": "", "status": "failed: no point"}


def test_row_with_an_unknown_column_is_refused(tmp_path):
    with pytest.raises(ValueError):
        records.write(tmp_path / "bad.csv", "make bad", ("case",), [{"case": "a", "extra": 1}])


def test_record_without_its_command_line_or_rows_is_refused(tmp_path):
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("case,value\na,1\n")
    empty = tmp_path / "empty.csv"
    empty.write_text("# made by: make empty, schematic transistors\ncase,value\n")

    with pytest.raises(ValueError):
        records.read(garbled)
    with pytest.raises(ValueError):
        records.read(empty)
    with pytest.raises(FileNotFoundError):
        records.read(tmp_path / "missing.csv")


def test_revision_names_a_commit():
    assert records.revision(ROOT).startswith("circuit at ")
    assert records.revision(ROOT.parent / "nokit_folder") == "circuit of no known commit"


def test_cells_of_small_and_missing_values():
    assert records.cell(1.5e-6) == "1.5e-06"
    assert records.cell(-12.34567) == "-12.3457"
    assert records.cell(math.nan) == "nan"
    assert records.cell(math.inf) == "inf"
    assert records.cell(-math.inf) == "-inf"
    assert records.cell(None) == ""


def test_failed_case_becomes_a_row():
    print("records: a simulation error marks the case failed and keeps it")

    def broken():
        raise SimulationError("ngspice stopped")

    failed = records.attempt("test", {"seed": 3}, broken)
    passed = records.attempt("test", {"seed": 4}, lambda: {"op1db_dbm": 8.0})

    assert failed == {"seed": 3, "status": "failed: ngspice stopped"}
    assert passed == {"seed": 4, "op1db_dbm": 8.0, "status": "ok"}


def test_mismatch_header_draws_the_seeded_sample():
    print("kit: a seed selects the _mm section and its own folder")
    setup = kit.standalone("pytest/kit", "tt", root=ROOT, seed=7)
    header = setup.header.read_text()

    assert setup.seed == "7"
    assert setup.folder.name == "seed_7"
    assert ".param MC_MM_SWITCH=1" in header
    assert ".option seed=7" in header
    assert ".param MC_MM_SWITCH=1" not in kit.standalone("pytest/kit", "tt", root=ROOT).header.read_text()


def test_corner_of_its_own_and_bad_inputs():
    setup = kit.standalone("pytest/kit", "tt_high", root=ROOT, corner={"process": "tt", "vdd": 1.8, "temp": 27, "res": "high", "cap": "high"})
    assert "res_high__cap_high" in setup.header.read_text()
    assert setup.iref is None

    with pytest.raises(kit.SetupError):
        kit.standalone("pytest/kit", "tt", root=ROOT, seed=0)
    with pytest.raises(kit.SetupError):
        kit.standalone("pytest/kit", "odd", root=ROOT, corner={"process": "tt", "vdd": 1.8})
    with pytest.raises(kit.SetupError):
        kit.standalone("pytest/kit", "odd", root=ROOT, corner={"process": "tt", "vdd": 1.8, "temp": 27, "res": "medium"})
    with pytest.raises(kit.SetupError):
        kit.standalone("pytest/kit", "nokit_corner", root=ROOT)


def test_two_tone_record_replaces_a_case_and_keeps_the_other_view(tmp_path):
    from nipdrive import twotone

    print("records: two-tone rows by view and corner")
    setup = kit.Setup(ROOT, tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", "tt", 1.8, 27.0, upper_levels=[])
    figures = {name: -50.0 for name in twotone.RECORD[4:-2]}
    path = tmp_path / "twotone.csv"

    twotone.keep(path, setup, "extracted", -6.0, 20e6, figures)
    twotone.keep(path, setup, "schematic", -6.0, 20e6, figures | {"imd3_dbc": -49.0})
    twotone.keep(path, setup, "extracted", -6.0, 20e6, figures | {"imd3_dbc": -48.0})
    _, rows = records.read(path)

    assert [(row["view"], row["imd3_dbc"]) for row in rows] == [("schematic", "-49.0000"), ("extracted", "-48.0000")]
    assert rows[1]["command"] == "make twotone CORNER=tt POUT=-6 SPACING=20e6 VIEW=extracted"


def test_two_tone_record_names_its_make_target(tmp_path):
    from nipdrive import twotone

    print("records: two-tone rows name the target that recorded them")
    setup = kit.Setup(ROOT, tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", "tt", 1.8, 27.0, upper_levels=[])
    path = tmp_path / "twotone.csv"

    twotone.keep(path, setup, "schematic", -6.0, 20e6, {name: -50.0 for name in twotone.RECORD[4:-2]}, "twotone-record")
    comment, rows = records.read(path)

    assert comment.startswith("# made by: make twotone-record CORNER=..")
    assert rows[0]["command"] == "make twotone-record CORNER=tt POUT=-6 SPACING=20e6 VIEW=schematic"


def test_first_command_writes_no_record():
    print("records: make twotone keeps its row under build/")
    done = subprocess.run(["make", "-n", "twotone", "CORNER=tt", "POUT=-6", "SPACING=20e6"], cwd=ROOT, capture_output=True, text=True)

    assert done.returncode == 0, done.stderr
    assert "--record build/nipdrive/twotone.csv" in done.stdout
    assert "doc/data" not in done.stdout
