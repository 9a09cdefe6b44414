import pytest

from nipdrive import kit, loadpull
from nipdrive.bench import MeasurementError

LIMIT = 1.98
RATED = -3.43


def test_loads_lie_on_their_vswr_circles():
    print("loadpull: impedances of the 2:1 and 3:1 circles")
    for vswr in loadpull.VSWRS:
        for step in range(1, loadpull.PHASES + 1):
            load = loadpull.Load(vswr, step)
            reflection = (load.impedance - 50) / (load.impedance + 50)
            assert abs(reflection) == pytest.approx((vswr - 1) / (vswr + 1))

    assert loadpull.Load(2.0, 8).impedance == pytest.approx(100.0)
    assert loadpull.Load(2.0, 4).impedance == pytest.approx(25.0)
    assert loadpull.Load(3.0, 2).phase_deg == pytest.approx(270.0)
    assert loadpull.Load(3.0, 8).delay_s == pytest.approx(0.5 / 2.42e9)
    assert sorted(loadpull.Load(2.0, step).phase_deg for step in range(1, 9)) == [45.0 * index for index in range(8)]


def test_the_load_replaces_the_bench_resistor():
    deck = "* bench\nrsource src rf_in 50\nrload rf_out 0 50\n.end\n"

    text = loadpull.with_load(deck, loadpull.Load(3.0, 2))

    assert "rload rf_out 0 50" not in text
    assert "tload rf_out 0 load_end 0 z0=50 td=" in text
    assert "rload load_end 0 150" in text
    with pytest.raises(MeasurementError, match="not one"):
        loadpull.with_load("* bench\nrload rf_out 0 75\n", loadpull.Load(2.0, 1))


def test_rated_input_comes_from_the_datasheet(tmp_path):
    (tmp_path / "doc").mkdir()
    (tmp_path / "doc/datasheet.md").write_text("| Parameter | Rating |\n|---|---|\n| Available input power at rf_in | -3.43 dBm |\n")

    assert loadpull.rated_input(tmp_path) == pytest.approx(-3.43)
    (tmp_path / "doc/datasheet.md").write_text("| Supply vdd | 1.71 to 1.89 V |\n")
    with pytest.raises(kit.SetupError):
        loadpull.rated_input(tmp_path)


def circle(corner, vswr, peaks_at_rated, extra=()):
    """Rows of one circle: the rated drive at every phase, then (phase, drive, dBm, peak) extras."""
    rows = []
    for step, peak in zip(range(1, loadpull.PHASES + 1), peaks_at_rated):
        load = loadpull.Load(vswr, step)
        rows.append({"corner": corner, **load.columns(), "drive": "rated", "available_dbm": RATED, "vds_peak_v": peak,
                     "vds_device": f"xdut.step{step}", "vgd_peak_v": 1.0, "vgd_device": "", "status": "ok"})
    for step, drive, level, peak in extra:
        load = loadpull.Load(vswr, step)
        rows.append({"corner": corner, **load.columns(), "drive": drive, "available_dbm": level, "vds_peak_v": peak,
                     "vds_device": f"xdut.step{step}", "vgd_peak_v": 1.0, "vgd_device": "", "status": "ok"})
    return rows


def test_rating_takes_the_worst_phase_and_interpolates_the_limit():
    peaks = [1.80, 1.85, 2.10, 1.90, 1.70, 1.60, 1.65, 1.75]
    extra = [(3, "p1db", -6.0, 1.90), (3, "bisection 1", -4.715, 2.00), (3, "bisection 2", -5.3575, 1.96)]
    rows = circle("ss_cold", 2.0, peaks, extra) + circle("ss_cold", 3.0, [1.5] * 8)

    found = {(entry["corner"], entry["vswr"]): entry for entry in loadpull.rating(rows, RATED, LIMIT)}

    mismatched = found[("ss_cold", 2.0)]
    assert mismatched["worst_phase_deg"] == pytest.approx(225.0)
    assert mismatched["peak_device"] == "xdut.step3"
    assert mismatched["largest_within_dbm"] == pytest.approx(-5.3575)
    assert mismatched["smallest_over_dbm"] == pytest.approx(-4.715)
    assert mismatched["reaches_limit_dbm"] == pytest.approx(-5.3575 + 0.5 * 0.6425)
    assert mismatched["derating_db"] == pytest.approx(RATED + 5.3575)
    assert found[("ss_cold", 3.0)]["derating_db"] == 0.0
    assert found[("every", 2.0)]["largest_within_dbm"] == pytest.approx(-5.3575)


def test_a_failed_case_leaves_its_circle_unrated():
    rows = circle("ff_cold", 2.0, [1.5] * 8) + circle("ff_cold", 3.0, [1.5] * 8)
    rows[2] = {**rows[2], "status": "failed: ngspice stopped"}

    found = {(entry["corner"], entry["vswr"]): entry for entry in loadpull.rating(rows, RATED, LIMIT)}

    assert found[("ff_cold", 2.0)]["status"].startswith("failed")
    assert found[("every", 2.0)]["status"].startswith("failed")
    assert found[("ff_cold", 3.0)]["status"] == "ok"


def test_drives_that_do_not_bracket_the_limit_fail():
    rows = circle("ss_cold_hv", 2.0, [2.2] * 8, [(1, "p1db", -5.0, 2.05)]) + circle("ss_cold_hv", 3.0, [1.5] * 8)

    found = {(entry["corner"], entry["vswr"]): entry for entry in loadpull.rating(rows, RATED, LIMIT)}

    assert found[("ss_cold_hv", 2.0)]["status"].startswith("failed: the drives")


def test_the_vds_criterion_leaves_out_the_gate_drain_peak():
    rows = circle("ff_cold", 2.0, [1.90] * 8) + circle("ff_cold", 3.0, [1.5] * 8)
    rows[5] = {**rows[5], "vgd_peak_v": 1.99, "vgd_device": "xdut.inverter"}

    both = {(entry["corner"], entry["vswr"]): entry for entry in loadpull.rating(rows, RATED, LIMIT, "vds and vgd")}
    alone = {(entry["corner"], entry["vswr"]): entry for entry in loadpull.rating(rows, RATED, LIMIT, "vds")}

    assert both[("ff_cold", 2.0)]["peak_device"] == "xdut.inverter"
    assert both[("ff_cold", 2.0)]["status"].startswith("failed: the drives")
    assert alone[("ff_cold", 2.0)]["peak_at_rated_v"] == pytest.approx(1.90)
    assert alone[("ff_cold", 2.0)]["derating_db"] == 0.0


def test_rating_from_a_written_record(tmp_path):
    from nipdrive import records

    print("loadpull: rate again from a record")
    rows = circle("ss_cold", 2.0, [1.80] * 8) + circle("ss_cold", 3.0, [1.85] * 8)
    rows.append({"corner": "ss_cold", **loadpull.MATCHED, "drive": "rated", "available_dbm": RATED, "vds_peak_v": 1.7,
                 "vds_device": "xdut.cg", "vgd_peak_v": 1.2, "vgd_device": "xdut.cg", "status": "ok"})
    path = tmp_path / "loadpull.csv"
    records.write(path, "make loadpull", loadpull.COLUMNS, rows, circuit="circuit at abc1234", view="extracted core")

    found, circuit = loadpull.from_record(path)

    assert circuit == "circuit at abc1234"
    assert [entry["status"] for entry in loadpull.rating(found, RATED, LIMIT, "vds")] == ["ok"] * 6
    with pytest.raises(ValueError):
        path.write_text("corner,vswr\n")
        loadpull.from_record(path)
