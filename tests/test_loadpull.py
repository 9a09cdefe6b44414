import math
import pathlib
import types

import pytest

from nipdrive import kit, loadpull
from nipdrive.bench import MeasurementError

LIMIT = 1.98
RATED = -3.43
PHASES = loadpull.PHASES


def test_loads_lie_on_their_vswr_circles():
    print("loadpull: impedances of the 2:1, 3:1 and open circles")
    for vswr in loadpull.VSWRS:
        for step in range(1, loadpull.PHASES):
            load = loadpull.Load(vswr, step)
            reflection = (load.impedance - 50) / (load.impedance + 50)
            assert abs(reflection) == pytest.approx(1.0 if math.isinf(vswr) else (vswr - 1) / (vswr + 1))

    assert loadpull.Load(2.0, PHASES).impedance == pytest.approx(100.0)
    assert loadpull.Load(2.0, PHASES // 2).impedance == pytest.approx(25.0)
    assert loadpull.Load(3.0, PHASES // 4).phase_deg == pytest.approx(270.0)
    assert loadpull.Load(3.0, PHASES).delay_s == pytest.approx(0.5 / 2.42e9)
    phases = sorted(loadpull.Load(2.0, step).phase_deg for step in range(1, PHASES + 1))
    assert phases == pytest.approx([360.0 / PHASES * index for index in range(PHASES)])


def test_the_open_circle_holds_the_open_and_the_short():
    print("loadpull: the open end behind a half wave is an open, behind a quarter wave a short")
    assert loadpull.Load(math.inf, PHASES).impedance.real == math.inf
    assert loadpull.Load(math.inf, PHASES).phase_deg == 0.0
    assert abs(loadpull.Load(math.inf, PHASES // 2).impedance) < 1e-9
    assert loadpull.Load(math.inf, PHASES // 2).phase_deg == pytest.approx(180.0)
    assert loadpull.Load(math.inf, PHASES // 4).impedance == pytest.approx(-50j)
    assert loadpull.Load(math.inf, 3 * PHASES // 4).impedance == pytest.approx(50j)
    assert loadpull.Load(math.inf, 3 * PHASES // 8).label() == "open circle at 225 degrees"


def test_the_load_replaces_the_bench_resistor():
    deck = "* bench\nrsource src rf_in 50\nrload rf_out 0 50\n.end\n"

    text = loadpull.with_load(deck, loadpull.Load(3.0, 2))

    assert "rload rf_out 0 50" not in text
    assert "tload rf_out 0 load_end 0 z0=50 td=" in text
    assert "rload load_end 0 150" in text
    assert "rload load_end 0 1e+09" in loadpull.with_load(deck, loadpull.Load(math.inf, PHASES))
    with pytest.raises(MeasurementError, match="not one"):
        loadpull.with_load("* bench\nrload rf_out 0 75\n", loadpull.Load(2.0, 1))


def test_enable_low_pulls_the_register_line_to_vss():
    deck = (pathlib.Path(__file__).parents[1] / "benches" / "tone_bench.sp").read_text()

    text = loadpull.with_enable_low(deck)

    assert "renable sup enable 1k" not in text
    assert "renable 0 enable 1k" in text
    with pytest.raises(MeasurementError, match="not one"):
        loadpull.with_enable_low("* bench\nrenable vdd enable 1k\n")


def test_rated_input_comes_from_the_datasheet(tmp_path):
    (tmp_path / "doc").mkdir()
    (tmp_path / "doc/datasheet.md").write_text("| Parameter | Rating |\n|---|---|\n| Available input power at rf_in | -3.43 dBm |\n")

    assert loadpull.rated_input(tmp_path) == pytest.approx(-3.43)
    (tmp_path / "doc/datasheet.md").write_text("| Supply vdd | 1.71 to 1.89 V |\n")
    with pytest.raises(kit.SetupError):
        loadpull.rated_input(tmp_path)


def circle(corner, vswr, peaks_at_rated, extra=()):
    """Rows of one circle: the rated drive at every phase, then (phase, drive, dBm, peak) extras.

    A VSWR of 1 gives the 50 ohm load, whose one phase takes the first peak.
    """
    if vswr == 1.0:
        return [{"corner": corner, **loadpull.MATCHED, "drive": drive, "available_dbm": level, "vds_peak_v": peak,
                 "vds_device": "xdut.matched", "vgd_peak_v": 1.0, "vgd_device": "", "output_dbm": level + 14.0, "status": "ok"}
                for drive, level, peak in [("rated", RATED, peaks_at_rated[0]), *extra]]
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


def keyed(found):
    return {(entry["corner"], entry["load"]): entry for entry in found}


def every_circle(corner, peaks):
    """Rows of the 50 ohm load and of each circle, every phase at one peak but the 50 ohm's at 1.5 V."""
    rows = circle(corner, 1.0, [1.5])
    for vswr, peak in zip(loadpull.VSWRS, peaks):
        rows += circle(corner, vswr, [peak] * PHASES)
    return rows


def test_rating_takes_the_worst_phase_and_interpolates_the_limit():
    peaks = [1.80, 1.85, 2.10, 1.90, 1.70, 1.60, 1.65, 1.75] + [1.60] * (PHASES - 8)
    extra = [(3, "p1db", -6.0, 1.90), (3, "bisection 1", -4.715, 2.00), (3, "bisection 2", -5.3575, 1.96)]
    extra += [(step, "confirm", -5.3575, 1.50) for step in range(1, PHASES + 1) if step != 3]
    rows = circle("ss_cold", 1.0, [1.5]) + circle("ss_cold", 2.0, peaks, extra) + circle("ss_cold", 3.0, [1.5] * PHASES, [(1, "p1db", -2.0, 1.6)])
    rows += circle("ss_cold", math.inf, [1.5] * PHASES)

    found = keyed(loadpull.rating(rows, RATED, LIMIT))

    mismatched = found[("ss_cold", "2:1")]
    assert mismatched["worst_phase_deg"] == pytest.approx(loadpull.Load(2.0, 3).phase_deg)
    assert mismatched["setting_phase_deg"] == mismatched["worst_phase_deg"]
    assert mismatched["peak_device"] == "xdut.step3"
    assert mismatched["largest_within_dbm"] == pytest.approx(-5.3575)
    assert mismatched["smallest_over_dbm"] == pytest.approx(-4.715)
    assert mismatched["reaches_limit_dbm"] == pytest.approx(-5.3575 + 0.5 * 0.6425)
    assert mismatched["derating_db"] == pytest.approx(RATED + 5.3575)
    assert found[("ss_cold", "3:1")]["derating_db"] == 0.0
    assert found[("ss_cold", "3:1")]["largest_within_dbm"] == RATED
    assert found[("every", "2:1")]["largest_within_dbm"] == pytest.approx(-5.3575)
    assert found[("ss_cold", "any")]["largest_within_dbm"] == pytest.approx(-5.3575)
    assert found[("ss_cold", "any")]["vswr"] == 2.0


def test_a_failed_case_leaves_its_circle_unrated():
    rows = every_circle("ff_cold", [1.5, 1.5, 1.5])
    rows[3] = {**rows[3], "status": "failed: ngspice stopped"}

    found = keyed(loadpull.rating(rows, RATED, LIMIT))

    assert rows[3]["vswr"] == 2.0
    assert found[("ff_cold", "2:1")]["status"].startswith("failed")
    assert found[("every", "2:1")]["status"].startswith("failed")
    assert found[("ff_cold", "any")]["status"].startswith("failed")
    assert found[("every", "any")]["status"].startswith("failed")
    assert found[("ff_cold", "3:1")]["status"] == "ok"


def test_a_missing_circle_leaves_any_load_unrated():
    print("loadpull: a record without the open circle rates 2:1 and 3:1 but not any load")
    rows = circle("ss_cold", 1.0, [1.5]) + circle("ss_cold", 2.0, [1.5] * PHASES) + circle("ss_cold", 3.0, [1.5] * PHASES)

    found = keyed(loadpull.rating(rows, RATED, LIMIT))

    assert found[("ss_cold", "3:1")]["status"] == "ok"
    assert found[("ss_cold", "open circle")]["status"].startswith("failed: not every case")
    assert found[("every", "any")]["status"].startswith("failed")


def test_drives_that_do_not_bracket_the_limit_fail():
    rows = circle("ss_cold_hv", 2.0, [2.2] * PHASES, [(1, "p1db", -5.0, 2.05)]) + circle("ss_cold_hv", 3.0, [1.5] * PHASES)

    found = keyed(loadpull.rating(rows, RATED, LIMIT))

    assert found[("ss_cold_hv", "2:1")]["status"].startswith("failed: no input below")


def test_the_vds_criterion_leaves_out_the_gate_drain_peak():
    rows = circle("ff_cold", 2.0, [1.90] * PHASES) + circle("ff_cold", 3.0, [1.5] * PHASES)
    rows[5] = {**rows[5], "vgd_peak_v": 1.99, "vgd_device": "xdut.inverter"}

    both = keyed(loadpull.rating(rows, RATED, LIMIT, "vds and vgd"))
    alone = keyed(loadpull.rating(rows, RATED, LIMIT, "vds"))

    assert both[("ff_cold", "2:1")]["peak_device"] == "xdut.inverter"
    assert both[("ff_cold", "2:1")]["status"].startswith("failed: no input below")
    assert alone[("ff_cold", "2:1")]["peak_at_rated_v"] == pytest.approx(1.90)
    assert alone[("ff_cold", "2:1")]["derating_db"] == 0.0


def test_rating_from_a_written_record(tmp_path):
    from nipdrive import records

    print("loadpull: rate again from a record")
    rows = circle("ss_cold", 1.0, [1.7]) + circle("ss_cold", 2.0, [1.80] * PHASES) + circle("ss_cold", 3.0, [1.85] * PHASES)
    rows += circle("ss_cold", math.inf, [1.95] * PHASES)
    path = tmp_path / "loadpull.csv"
    records.write(path, "make loadpull", loadpull.COLUMNS, rows, circuit="circuit at abc1234", view="extracted core")

    found, circuit = loadpull.from_record(path)
    rated = keyed(loadpull.ratings(found, RATED, LIMIT))

    assert circuit == "circuit at abc1234"
    assert "inf" in path.read_text().split("\n")[-2].split(",")
    assert [entry["status"] for entry in loadpull.ratings(found, RATED, LIMIT)] == ["ok"] * 20
    assert rated[("every", "any")]["peak_at_rated_v"] == pytest.approx(1.95)
    assert rated[("every", "any")]["matched_output_dbm"] == pytest.approx(RATED + 14.0)


def test_a_missing_or_garbled_record_fails(tmp_path):
    print("loadpull: no record, a header alone and a garbled peak all fail")
    path = tmp_path / "loadpull.csv"
    with pytest.raises(OSError):
        loadpull.from_record(path)
    path.write_text("corner,vswr\n")
    with pytest.raises(ValueError):
        loadpull.from_record(path)

    from nipdrive import records
    records.write(path, "make loadpull", loadpull.COLUMNS, circle("ss_cold", 2.0, [1.8] * PHASES), circuit="circuit at abc1234")
    path.write_text(path.read_text().replace("1.8000", "1.8O00", 1))
    with pytest.raises(ValueError):
        loadpull.from_record(path)


def derated_rows(corner, peak_2, peak_3, peak_open):
    """Every circle of a corner at one peak each, with the drive at every phase stepped down.

    Each circle's peak falls by 0.1 V a dB below the rated input, its first
    phase 0.3 V above the others, and the 50 ohm load gives 14 dB of gain at
    the rated input.
    """
    rows = circle(corner, 1.0, [1.5])
    for vswr, peak in ((2.0, peak_2), (3.0, peak_3), (math.inf, peak_open)):
        peaks = [peak] + [peak - 0.3] * (PHASES - 1)
        steps = [(1, f"bisection {count}", RATED - count, peak - 0.1 * count) for count in range(1, 13)]
        steps += [(step, "confirm", RATED - count, peak - 0.3 - 0.1 * count) for step in range(2, PHASES + 1) for count in range(1, 13)]
        rows += circle(corner, vswr, peaks, steps)
    return rows


def test_any_load_takes_the_least_input_of_every_circle_and_corner():
    print("loadpull: 2:1, 3:1 and open rated one by one, any load at the least of them, in both orders")
    # At 2.10 V the limit is passed until 2 dB down, at 2.30 V until 4 dB, at 2.50 V until 6 dB
    first = derated_rows("ss_cold", 2.10, 2.30, 2.50)
    second = derated_rows("ff_cold", 2.30, 2.50, 2.10)

    # Give ss_cold 13.5 dB of gain at the derated inputs and ff_cold 13.0 dB
    for rows, gain in ((first, 13.5), (second, 13.0)):
        rows += [{**rows[0], "drive": "derated", "available_dbm": RATED - down, "output_dbm": RATED - down + gain} for down in (2, 4, 6)]

    for rows in (first + second, second + first):
        found = keyed(loadpull.ratings(rows, RATED, LIMIT))

        assert found[("ss_cold", "2:1")]["largest_within_dbm"] == pytest.approx(RATED - 2)
        assert found[("ss_cold", "open circle")]["largest_within_dbm"] == pytest.approx(RATED - 6)
        assert found[("ss_cold", "any")]["largest_within_dbm"] == pytest.approx(RATED - 6)
        assert found[("ss_cold", "any")]["vswr"] == math.inf
        assert found[("ff_cold", "any")]["largest_within_dbm"] == pytest.approx(RATED - 6)
        assert found[("ff_cold", "any")]["vswr"] == 3.0
        assert found[("every", "2:1")]["largest_within_dbm"] == pytest.approx(RATED - 4)
        assert found[("every", "3:1")]["largest_within_dbm"] == pytest.approx(RATED - 6)
        assert found[("every", "open circle")]["largest_within_dbm"] == pytest.approx(RATED - 6)
        assert found[("every", "any")]["largest_within_dbm"] == pytest.approx(RATED - 6)
        assert found[("every", "any")]["peak_at_rated_v"] == pytest.approx(2.50)
        assert found[("every", "50 ohm")]["derating_db"] == 0.0

        # The output into 50 ohm is the least over corners at the derated input
        assert found[("ss_cold", "2:1")]["matched_output_dbm"] == pytest.approx(RATED - 2 + 13.5)
        assert found[("every", "2:1")]["matched_output_dbm"] == pytest.approx(RATED - 4 + 13.0)
        assert found[("every", "any")]["matched_output_dbm"] == pytest.approx(RATED - 6 + 13.0)
        assert found[("every", "50 ohm")]["matched_output_dbm"] == pytest.approx(RATED + 14.0)
        assert all(entry["status"] == "ok" for entry in found.values())


def test_a_derated_input_without_its_50_ohm_run_fails():
    rows = derated_rows("ss_cold", 2.10, 1.5, 1.5)

    found = keyed(loadpull.ratings(rows, RATED, LIMIT))

    assert found[("ss_cold", "2:1")]["status"] == f"failed: no 50 ohm run at {RATED - 2:.2f} dBm"
    assert found[("ss_cold", "3:1")]["status"] == "ok"
    assert found[("every", "3:1")]["matched_output_dbm"] == pytest.approx(RATED + 14.0)


def use_fake_rows(monkeypatch, fake_row):
    """Run loadpull's cases in the calling process with fake_row in place of each transient."""
    monkeypatch.setattr(loadpull, "worker_setup", lambda setup, case: setup)
    monkeypatch.setattr(loadpull, "watched", lambda setup: ([], []))
    monkeypatch.setattr(loadpull, "LoadBench", FakeBench)
    monkeypatch.setattr(loadpull, "drive_row", fake_row)


class FakeBench:
    def __init__(self, *arguments):
        pass

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        return False


def test_bisection_steps_down_past_the_first_floor(monkeypatch):
    print("loadpull: an open load over the limit 10 dB down is bisected from 20 dB down")
    load = loadpull.Load(math.inf, 8)
    drives = []

    # The peak falls by 0.08 V a dB below the rated input from 2.91 V, so it meets 1.98 V 11.625 dB down
    def fake_row(setup, bench, devices, level, drive, load, limit):
        drives.append(drive)
        peak = 2.91 - 0.08 * (RATED - level)
        return {"corner": "ss_cold", **load.columns(), "drive": drive, "available_dbm": level, "vds_peak_v": peak,
                "vgd_peak_v": 1.0, "within_limit": "yes" if peak <= limit else "no", "status": "ok"}

    use_fake_rows(monkeypatch, fake_row)
    known = [fake_row(None, None, None, RATED, "rated", load, LIMIT)]

    rows = loadpull.bisect(None, load, known, RATED, LIMIT)

    assert drives[1:] == ["floor 10 dB", "floor 20 dB"] + [f"bisection {count}" for count in range(1, loadpull.BISECTIONS + 1)]
    levels = [row["available_dbm"] for row in rows]
    assert levels[:4] == pytest.approx([RATED - 10, RATED - 20, RATED - 15, RATED - 12.5])
    within = max(row["available_dbm"] for row in rows if row["within_limit"] == "yes")
    assert RATED - 11.625 - 10 / 2 ** loadpull.BISECTIONS <= within <= RATED - 11.625


def test_a_phase_over_the_limit_at_the_derated_input_lowers_the_rating():
    print("loadpull: the worst phase at the rated input is not the worst at the derated input")
    # Step 3 is worst at the rated input and within the limit at -5.3575 dBm,
    # where step 1 is over it; step 1 is within at -6.3575 dBm, as is every phase
    at_rated = [2.05, 1.85, 2.10, 1.90, 1.70, 1.60, 1.65, 1.75] + [1.60] * (PHASES - 8)
    extra = [(3, "bisection 1", -4.715, 2.00), (3, "bisection 2", -5.3575, 1.96)]
    extra += [(step, "confirm", -5.3575, 2.00 if step == 1 else 1.50) for step in range(1, PHASES + 1) if step != 3]
    extra += [(1, "bisection 1", -6.3575, 1.97), (1, "bisection 2", -5.8575, 1.99)]
    extra += [(step, "confirm", -6.3575, 1.45) for step in range(2, PHASES + 1)]
    rows = circle("ss_cold", 1.0, [1.5]) + circle("ss_cold", 2.0, at_rated, extra)

    found = keyed(loadpull.rating(rows, RATED, LIMIT, circles=(1.0, 2.0)))

    mismatched = found[("ss_cold", "2:1")]
    assert mismatched["worst_phase_deg"] == pytest.approx(loadpull.Load(2.0, 3).phase_deg)
    assert mismatched["largest_within_dbm"] == pytest.approx(-6.3575)
    assert mismatched["smallest_over_dbm"] == pytest.approx(-5.8575)
    assert mismatched["reaches_limit_dbm"] == pytest.approx(-6.3575 + 0.5 * 0.5)


def settled_rows(monkeypatch, rounds):
    """The rated runs of a 2:1 circle and the rows that settle adds to them.

    Step 1 is worst at the rated input and falls 0.12 V a dB, so it meets
    1.98 V 3.5 dB down; step 2 falls 0.05 V a dB from 2.20 V and meets it
    4.4 dB down; the other steps stay within the limit.
    """
    def peak_of(step, level):
        down = RATED - level
        return {1: 2.40 - 0.12 * down, 2: 2.20 - 0.05 * down}.get(step, 1.70 - 0.05 * down)

    def fake_row(setup, bench, devices, level, drive, load, limit):
        peak = peak_of(load.step, level)
        return {"corner": "ss_cold", **load.columns(), "drive": drive, "available_dbm": level, "vds_peak_v": peak,
                "vds_device": f"xdut.step{load.step}", "vgd_peak_v": 1.0, "vgd_device": "",
                "within_limit": "yes" if peak <= limit else "no", "status": "ok"}

    use_fake_rows(monkeypatch, fake_row)
    monkeypatch.setattr(loadpull, "ROUNDS", rounds)
    loads = [loadpull.Load(2.0, step) for step in range(1, PHASES + 1)]
    rows = [fake_row(None, None, None, RATED, "rated", load, LIMIT) for load in loads]
    setups = {"ss_cold": types.SimpleNamespace(corner="ss_cold")}

    def run(jobs):
        return [function(*arguments) for function, arguments in jobs]

    return rows, loadpull.settle(run, setups, loads, rows, RATED, LIMIT, ["ss_cold"], PHASES)


def test_settling_confirms_every_phase_and_bisects_again(monkeypatch):
    print("loadpull: a phase over the limit at the bisected input is bisected in turn, then every phase is run again")
    rows, added = settled_rows(monkeypatch, loadpull.ROUNDS)

    found = keyed(loadpull.rating(rows + added, RATED, LIMIT, circles=(2.0,)))

    rated = found[("ss_cold", "2:1")]
    assert all(row["status"] == "ok" for row in added)
    assert rated["worst_phase_deg"] == pytest.approx(loadpull.Load(2.0, 1).phase_deg)
    assert rated["setting_phase_deg"] == pytest.approx(loadpull.Load(2.0, 2).phase_deg)
    assert RATED - 4.4 - 2.0 / 2 ** loadpull.BISECTIONS <= rated["largest_within_dbm"] <= RATED - 4.4
    level = rated["largest_within_dbm"]
    assert sorted(row["phase_deg"] for row in rows + added if abs(row["available_dbm"] - level) < 1e-9) == \
        sorted(load.phase_deg for load in map(lambda step: loadpull.Load(2.0, step), range(1, PHASES + 1)))


def test_a_circle_not_settled_in_its_rounds_fails(monkeypatch):
    print("loadpull: a phase still over the limit after the last round leaves the circle unrated")
    rows, added = settled_rows(monkeypatch, 1)

    found = keyed(loadpull.rating(rows + added, RATED, LIMIT, circles=(2.0,)))

    assert added[-1]["status"].startswith("failed: a phase is still over the limit after round 1, the last")
    assert found[("ss_cold", "2:1")]["status"].startswith("failed")
