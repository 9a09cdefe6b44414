from pathlib import Path

import numpy as np
import pytest
import skrf

from nipdrive import datasheet, kfactor, touchstone


def two_port(frequencies, s11, s12, s21, s22):
    s = np.array([[[s11, s12], [s21, s22]]] * len(frequencies), complex)
    return skrf.Network(frequency=skrf.Frequency.from_f(frequencies, unit="hz"), s=s, z0=50)


def test_k_and_mu_of_a_known_matrix_survive_the_file(tmp_path):
    print("touchstone: write a known two-port, read it back, check K and mu")
    frequencies = np.linspace(1e9, 3e9, 11)
    net = two_port(frequencies, 0.2, 0.05, 3.0, 0.95)
    net.comments = "made by: test case, not a simulation\ncircuit at 0000000"
    net.write_touchstone(str(tmp_path / "known"), write_z0=False)

    found = touchstone.read(tmp_path / "known.s2p")

    # delta is 0.04, so K = (1 - 0.04 - 0.9025 + 0.0016) / (2 * 0.15)
    np.testing.assert_allclose(found.f, frequencies)
    np.testing.assert_allclose(found.stability, 0.0591 / 0.3, rtol=1e-9)
    np.testing.assert_allclose(kfactor.mu(found), (1 - 0.04) / (abs(0.95 - 0.04 * 0.2) + 0.15), rtol=1e-9)
    assert found.comments.startswith("made by:")


def test_matched_attenuator():
    net = two_port(np.linspace(1e9, 3e9, 11), 0, 0.5, 0.5, 0)
    np.testing.assert_allclose(net.stability, (1 + 0.5 ** 4) / 0.5)
    np.testing.assert_allclose(kfactor.mu(net), 4.0)


def test_file_without_its_comment_or_points_is_refused(tmp_path):
    net = two_port(np.linspace(1e9, 3e9, 11), 0.1, 0.01, 2.0, 0.1)
    net.write_touchstone(str(tmp_path / "bare"), write_z0=False, skrf_comment=False)
    net[:3].write_touchstone(str(tmp_path / "short"), write_z0=False)

    with pytest.raises(ValueError, match="made by"):
        touchstone.read(tmp_path / "bare.s2p")
    with pytest.raises(ValueError, match="points"):
        touchstone.read(tmp_path / "short.s2p")
    with pytest.raises(FileNotFoundError):
        touchstone.read(tmp_path / "missing.s2p")


def test_sweeps_merge_into_one_grid(write_raw):
    print("touchstone: two overlapping sp plots merge, sorted, each frequency once")
    names = ["frequency", "s_1_1", "s_1_2", "s_2_1", "s_2_2"]

    def columns(frequencies, gain):
        count = len(frequencies)
        return [frequencies, [0.1] * count, [0.01] * count, [gain] * count, [0.2] * count]

    coarse = write_raw("coarse.raw", names, columns([1e9, 2e9, 3e9], 5.0), plotname="SP Analysis", complex_values=True)
    fine = write_raw("fine.raw", names, columns([2e9, 2.5e9], 6.0), plotname="SP Analysis", complex_values=True)

    net = touchstone.merge([coarse, fine])

    np.testing.assert_allclose(net.f, [1e9, 2e9, 2.5e9, 3e9])
    np.testing.assert_allclose(net.s[:, 1, 0].real, [5.0, 5.0, 6.0, 5.0])
    np.testing.assert_allclose(net.s[:, 0, 1].real, 0.01)


def test_cut_raw_file_fails(write_raw):
    names = ["frequency", "s_1_1", "s_1_2", "s_2_1", "s_2_2"]
    path = write_raw("cut.raw", names, [[1e9, 2e9]] + [[0.1, 0.1]] * 4, plotname="SP Analysis", complex_values=True)
    path.write_bytes(path.read_bytes()[:-20])
    with pytest.raises(ValueError):
        touchstone.merge([path])


def test_export_at_tt_agrees_with_the_schematic_rows(tmp_path):
    print("touchstone: export tt on schematic transistors and compare with doc/data/schematic_rows.csv")
    root = Path(__file__).parent.parent
    path = touchstone.export("tt", "schematic", "circuit at test", tmp_path, name="pytest/touchstone", root=root)
    net = touchstone.read(path)

    # Compare with the sign-off sparam bench at tt
    found = datasheet.values(root / datasheet.SCHEMATIC_ROWS)
    index = int(np.argmin(np.abs(net.f - 2.42e9)))
    assert net.f[index] == pytest.approx(2.42e9)
    assert net.s_db[index, 1, 0] == pytest.approx(found["gain"]["tt"], abs=1e-3)
    assert np.min(net.stability) == pytest.approx(found["rollett_k"]["tt"], abs=1e-3)
    assert np.min(kfactor.mu(net)) == pytest.approx(found["stability_mu"]["tt"], abs=1e-3)
    assert "view: schematic transistors" in net.comments
