import shutil
from pathlib import Path

import numpy as np
import pytest

from nipdrive import rawfile, tones
from nipdrive.ngspice import Session, SimulationError, errors

CASES = Path(__file__).parent / "cases"


def test_fallback_operating_point_is_an_error():
    assert errors("Warning: source stepping failed\nNote: Transient op started\n")
    assert not errors("Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check node x\n")


def test_session_alters_a_source_between_runs(tmp_path):
    shutil.copy(CASES / "rc_sine.sp", tmp_path)
    amplitudes = []
    with Session(tmp_path / "rc_sine.sp", tmp_path, log_name="session.log") as session:
        for index, emf in enumerate((1.0, 0.25)):
            print(f"transient with {emf} V")
            session.command("reset")
            session.command("save v(out)")
            session.command(f"alter vin sin = [ 0 {emf} 1e6 ]")
            session.command("tran 2n 10u 4u 2n")
            session.command(f"write run{index}.raw")
            plot = rawfile.read_plot(tmp_path / f"run{index}.raw", "transient")
            amplitudes.append(abs(tones.phasors(plot.scale, plot["out"], 10e-6, 5e-6, [1e6])[0]))
        assert session.cpu_seconds() >= 0

    # The RC pole at 159 kHz passes 1 MHz at 1 / |1 + j 2 pi f R C|
    expected = 1 / abs(1 + 2j * np.pi * 1e6 * 1e3 * 1e-9)
    assert amplitudes[0] == pytest.approx(expected, rel=1e-3)
    assert amplitudes[1] == pytest.approx(expected / 4, rel=1e-3)


def test_session_raises_on_a_bad_command(tmp_path):
    shutil.copy(CASES / "rc_sine.sp", tmp_path)
    with Session(tmp_path / "rc_sine.sp", tmp_path) as session:
        with pytest.raises(SimulationError):
            session.command("nosuchcommand")


def test_session_raises_on_a_deck_that_does_not_load(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("* broken\nx1 a b nosuchcell\n.end\n")
    with pytest.raises(SimulationError):
        Session(deck, tmp_path).close()
