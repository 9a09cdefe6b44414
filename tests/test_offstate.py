import re
from pathlib import Path

import pytest

from nipdrive import crossings
from nipdrive.ngspice import SimulationError, run_batch

ROOT = Path(__file__).parent.parent
DECK = ROOT / "benches" / "offstate.sp"

# 2 uA into the vdd pin through 900 kohm, and 0.5 uA pushed out of the iref pin
PINS = """* offstate measurement on fixed pin currents
vsup vdd 0 dc 1.8
vmeas_vdd vdd vdd_pin dc 0
rload vdd_pin 0 900k
vref iref_out 0 dc 1.5
vmeas_iref iref_out iref_pin dc 0
ipush 0 iref_pin dc 0.5u
"""


def control():
    text = DECK.read_text()
    found = re.search(r"^\.control\b.*?^\.endc\b", text, re.M | re.S)
    assert found, f"{DECK} has no .control block"
    return found[0]


def run(tmp_path, block):
    deck = tmp_path / "pins.sp"
    deck.write_text(PINS + block + "\n.end\n")
    return crossings.figures(run_batch(deck, tmp_path))


def test_pin_currents_and_their_sum(tmp_path):
    print("offstate: 2 uA into vdd and 0.5 uA out of iref give 2.5 uA off")
    found = run(tmp_path, control())

    assert found["off_vdd_ua"] == pytest.approx(2.0, rel=1e-4)
    assert found["off_iref_ua"] == pytest.approx(-0.5, rel=1e-4)
    assert found["off_current_ua"] == pytest.approx(2.5, rel=1e-4)


def test_run_short_of_the_window_fails(tmp_path):
    print("offstate: a run that ends before the averaging window gives no figure")
    block = control().replace("tran 1n 3u", "tran 1n 2u")

    with pytest.raises(SimulationError, match="before the end of the averaging window"):
        run(tmp_path, block)
