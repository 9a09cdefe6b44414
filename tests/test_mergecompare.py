import shutil
from pathlib import Path

import pytest

from nipdrive import cpucompare, kit, mergecompare
from nipdrive.bench import MeasurementError

CASES = Path(__file__).parent / "cases" / "merge_compare"
ROOT = Path(__file__).parent.parent


def text(name):
    return (CASES / name).read_text()


def run_folder(root, bench, point, **files):
    folder = root / "spec" / bench / point
    folder.mkdir(parents=True)
    for target, source in files.items():
        shutil.copy(CASES / f"{source}.log", folder / f"{target}.log")
    return folder


def test_printed_figures_are_the_meas_and_echo_lines():
    figures = mergecompare.printed(text("deck_run.log"))
    print(f"merge-compare: read {sorted(figures)}")
    assert figures["ivdd"] == "-1.06320000e-02"
    assert figures["ratio_p"] == "10.7912"
    assert not any(name.startswith(("total", "circuit")) for name in figures)


def test_deck_cpu_adds_every_analysis_time():
    assert mergecompare.cpu_seconds(text("deck_three_runs.log"), "three") == pytest.approx(60.75)


def test_command_cpu_is_its_own_cpu_s():
    assert mergecompare.cpu_seconds(text("command.log"), "twotone") == pytest.approx(210.5)


def test_run_without_cpu_fails():
    with pytest.raises(MeasurementError, match="no analysis time"):
        mergecompare.cpu_seconds(text("deck_no_time.log"), "idle")


def test_circuit_equations_are_read_and_a_missing_count_fails():
    assert mergecompare.equations(text("deck_run.log"), "idle") == 1114
    with pytest.raises(MeasurementError, match="Circuit Equations"):
        mergecompare.equations(text("deck_no_time.log"), "idle")


def test_summary_takes_the_typical_line_as_printed():
    stdout = text("signoff_sim.out")
    assert mergecompare.summary(stdout, "carrier")["gain_db"] == "15.009"
    assert mergecompare.summary(stdout, "idle")["ratio_n"] == "10.795"
    for missing in ("kick", "twotone"):
        with pytest.raises(MeasurementError, match=missing):
            mergecompare.summary(stdout, missing)


def side(gain, cpu=100.0, equations=1114):
    return {"cpu_s": cpu, "equations": equations, "figures": {"gain_db": gain}, "full": {"gain_db": gain}}


@pytest.mark.parametrize("first, second", [("15.009", "15.010"), ("15.010", "15.009")])
def test_figure_that_differs_in_either_order_is_reported(first, second):
    results = {"per_finger": {bench: side(first) for bench in mergecompare.BENCHES},
               "merged": {bench: side(second, cpu=14.0, equations=209) for bench in mergecompare.BENCHES}}
    rows, differ = mergecompare.nominal_rows(results)
    assert len(differ) == len(mergecompare.BENCHES)
    gains = [row for row in rows if row["quantity"] == "gain_db"]
    assert all(row["agrees"] == "no" for row in gains)
    assert gains[0]["change"] == pytest.approx(float(second) - float(first))
    cpu = next(row for row in rows if row["quantity"] == "cpu_s")
    assert cpu["change"] == pytest.approx(-86.0)


def test_equal_figures_agree_and_a_missing_one_differs():
    same = {netlist: {bench: side("15.009") for bench in mergecompare.BENCHES} for netlist in mergecompare.NETLISTS}
    assert mergecompare.nominal_rows(same)[1] == []
    same["merged"]["kick"]["figures"] = {}
    assert mergecompare.nominal_rows(same)[1] == ["kick.gain_db 15.009 against None"]


@pytest.mark.parametrize("values, agrees", [(("4.583e-10", "1.6076e-10"), "under vntol"), (("1.6076e-10", "4.583e-10"), "under vntol"),
                                            (("0.0021", "4.583e-10"), "no"), (("4.583e-10", "0.0021"), "no"), (("0.0021", None), "no")])
def test_ring_under_its_noise_floor_counts_as_equal(values, agrees):
    assert mergecompare.agreement("idle", "ring_mv", values) == agrees
    assert mergecompare.agreement("idle", "ratio_p", values) == "no"


def test_spread_of_known_values():
    found = mergecompare.spread([1.0, 2.0, 3.0, 4.0])
    assert found == pytest.approx({"mean": 2.5, "sigma": 1.2909944, "min": 1.0, "max": 4.0})
    with pytest.raises(MeasurementError):
        mergecompare.spread([1.0])


def test_samples_read_every_sample_and_a_missing_figure_fails(tmp_path):
    run_folder(tmp_path, "idle", "tt", run="deck_run")
    run_folder(tmp_path, "idle", "tt_sample_1", run="deck_run")
    run_folder(tmp_path, "idle", "tt_sample_2", run="deck_run")
    found = mergecompare.samples(tmp_path, "idle", ("ratio_p", "ratio_n"))
    assert found == {1: {"ratio_p": 10.7912, "ratio_n": 10.7946}, 2: {"ratio_p": 10.7912, "ratio_n": 10.7946}}
    run_folder(tmp_path, "idle", "tt_sample_3", run="deck_no_time")
    with pytest.raises(MeasurementError, match="ratio_n"):
        mergecompare.samples(tmp_path, "idle", ("ratio_p", "ratio_n"))


def test_configurations_differ_in_the_extracted_key_alone(tmp_path):
    (tmp_path / "signoff").mkdir()
    shutil.copy(ROOT / kit.CONFIGURATION, tmp_path / kit.CONFIGURATION)
    paths = mergecompare.configurations(tmp_path, tmp_path / "copies", "\n# extra\n")
    merged, per_finger = (paths[netlist].read_text().split("\n") for netlist in ("merged", "per_finger"))
    assert mergecompare.MERGED_LINE in merged and mergecompare.MERGED_LINE not in per_finger
    assert [line for line in merged[1:] if line != mergecompare.MERGED_LINE] == per_finger[1:]
    assert per_finger[-2] == "# extra"


def test_configuration_without_the_merged_netlist_fails(tmp_path):
    (tmp_path / "signoff").mkdir()
    original = (ROOT / kit.CONFIGURATION).read_text()
    (tmp_path / kit.CONFIGURATION).write_text(original.replace(mergecompare.MERGED_LINE + "\n", ""))
    with pytest.raises(MeasurementError, match="no single line"):
        mergecompare.configurations(tmp_path, tmp_path / "copies")


def test_bench_cpu_adds_every_run(tmp_path):
    run_folder(tmp_path, "twotone", "tt", command="command")
    run_folder(tmp_path, "twotone", "tt_sample_1", command="command")
    run_folder(tmp_path, "powerdown", "tt", run="deck_three_runs")
    assert cpucompare.bench_cpu(tmp_path, "twotone") == (2, pytest.approx(421.0))
    assert cpucompare.bench_cpu(tmp_path, "powerdown") == (1, pytest.approx(60.75))
    with pytest.raises(MeasurementError, match="no run"):
        cpucompare.bench_cpu(tmp_path, "kick")


def test_bench_without_cpu_voids_the_total(tmp_path):
    run_folder(tmp_path, "idle", "tt", run="deck_no_time")
    found = {netlist: (lambda bench: cpucompare.bench_cpu(tmp_path, bench)) for netlist in mergecompare.NETLISTS}
    rows = [cpucompare.row("idle", found)]
    assert rows[0]["status"].startswith("failed")
    assert "no CPU" in cpucompare.judge(cpucompare.total(rows))


@pytest.mark.parametrize("per_finger, merged, misses", [(1000.0, 250.0, False), (1000.0, 251.0, True), (250.0, 1000.0, True)])
def test_merged_run_is_judged_against_a_quarter(per_finger, merged, misses):
    rows = [{"bench": "carrier", "status": "ok", "per_finger_runs": 5, "merged_runs": 5, "per_finger_cpu_s": per_finger,
             "merged_cpu_s": merged}]
    whole = cpucompare.total(rows)
    assert whole["share"] == pytest.approx(merged / per_finger)
    assert bool(cpucompare.judge(whole)) == misses
