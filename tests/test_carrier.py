import numpy as np
import pytest

from nipdrive import carrier


def carrier_record(write_raw, output_amplitude, emf_amplitude):
    time = np.arange(0, 70e-9, 0.8e-12)
    phase = 2 * np.pi * 2.42e9 * time
    source = emf_amplitude * np.sin(phase)
    output = output_amplitude * np.sin(phase - 2.3) + 0.1 * output_amplitude * np.sin(2 * phase)
    return write_raw("carrier.raw", ["time", "v(rf_out)", "v(src)"], [time, output, source])


def test_gain_of_a_known_record(write_raw, monkeypatch, capsys):
    path = carrier_record(write_raw, output_amplitude=0.5, emf_amplitude=0.2)
    monkeypatch.setenv("SIGNOFF_DIR", str(path.parent))

    carrier.main([])

    printed = capsys.readouterr().out
    # 0.5 V peak into 50 ohm is 2.5 mW; 0.2 V EMF behind 50 ohm offers 0.1 mW
    assert "gain_db = 13.9794" in printed
    assert "pav_dbm = -10.0000" in printed


def test_missing_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    with pytest.raises(SystemExit) as stop:
        carrier.main([])
    assert stop.value.code == 1


def test_record_without_the_source_fails(write_raw, monkeypatch):
    time = np.arange(0, 70e-9, 1e-12)
    path = write_raw("carrier.raw", ["time", "v(rf_out)"], [time, np.sin(2 * np.pi * 2.42e9 * time)])
    monkeypatch.setenv("SIGNOFF_DIR", str(path.parent))

    with pytest.raises(SystemExit) as stop:
        carrier.main([])
    assert stop.value.code == 1


def test_run_whose_operating_point_failed_fails(write_raw, monkeypatch):
    path = carrier_record(write_raw, output_amplitude=0.5, emf_amplitude=0.2)
    (path.parent / "run.log").write_text("Warning: source stepping failed\nNote: Transient op started\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(path.parent))

    with pytest.raises(SystemExit) as stop:
        carrier.main([])
    assert stop.value.code == 1
