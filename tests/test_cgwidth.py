import re
from pathlib import Path

import numpy as np
import pytest

from nipdrive import cgwidth, kit, rcg

ROOT = Path(__file__).parent.parent


def geometry(text, cell, device):
    body = cgwidth.cell_body(text, cell)[0]
    line = re.search(rf"^{device}\s+.*$", body, re.M)[0]
    return {key: float(value) for key, value in re.findall(r"(?<=\s)(w|nf|ad|as|pd|ps)=([0-9.eE+-]+)", line)}


@pytest.fixture(scope="module")
def product():
    return kit.netlist_text(ROOT)


@pytest.mark.parametrize("scale", [2, 8])
def test_core_cg_scales_by_strips(product, scale):
    copy = cgwidth.scaled(product, scale)

    assert cgwidth.fingers(copy) == 32 * scale
    for device in ("xcg_p", "xcg_n"):
        found = geometry(copy, "cascode_pair", device)
        assert found["w"] == pytest.approx(240 * scale)
        assert found["nf"] == 32 * scale
        assert found["ad"] == pytest.approx(2.475 * 16 * scale, rel=1e-4)
        assert found["as"] == pytest.approx(2.475 * (16 * scale + 1), rel=1e-4)
        assert found["pd"] == pytest.approx(15.66 * 16 * scale, rel=1e-4)
        assert found["ps"] == pytest.approx(15.66 * (16 * scale + 1), rel=1e-4)


def test_replica_cg_tracks(product):
    found = geometry(cgwidth.scaled(product, 4), "mirror", "xrep_cg")

    assert (found["w"], found["nf"]) == (120, 16)
    assert found["ad"] == pytest.approx(2.475 * 8, rel=1e-4)
    assert found["as"] == pytest.approx(2.475 * 9, rel=1e-4)


def test_other_devices_stay(product):
    copy = cgwidth.scaled(product, 4)

    for cell, device in (("cascode_pair", "xcs_p1"), ("cascode_pair", "xcg_dummy_p1"), ("mirror", "xrep_cs"), ("mirror", "xcopy")):
        assert geometry(copy, cell, device) == geometry(product, cell, device)


def test_scale_one_keeps_the_values(product):
    for cell, device in cgwidth.CG_DEVICES:
        assert geometry(cgwidth.scaled(product, 1), cell, device) == pytest.approx(geometry(product, cell, device), rel=2e-3)


def test_rcg_is_redrawn(product):
    copy = rcg.redrawn(cgwidth.scaled(product, 2), 2000, 200.0, "tt")
    line = rcg.RESISTOR.search(rcg.body(copy)[0])

    assert float(line[2]) == pytest.approx(81.0)
    assert geometry(copy, "cascode_pair", "xcg_p")["nf"] == 64


def test_missing_cg_is_refused(product):
    without = re.sub(r"^xcg_p\s.*\n", "", product, flags=re.M)

    with pytest.raises(cgwidth.CgWidthError, match="xcg_p"):
        cgwidth.scaled(without, 2)


def test_missing_replica_is_refused(product):
    without = re.sub(r"^xrep_cg\s.*\n", "", product, flags=re.M)

    with pytest.raises(cgwidth.CgWidthError, match="xrep_cg"):
        cgwidth.scaled(without, 2)


def test_odd_fingers_and_bad_scale_are_refused(product):
    odd = product.replace("w=240 nf=32", "w=232.5 nf=31")

    with pytest.raises(cgwidth.CgWidthError, match="even"):
        cgwidth.scaled(odd, 2)
    with pytest.raises(cgwidth.CgWidthError):
        cgwidth.scaled(product, 0)


def quartic(vgs, zero):
    # I''' = zero - V_GS, so g_m3 falls through zero at V_GS = zero
    return vgs + zero * vgs ** 3 / 6 - vgs ** 4 / 24


@pytest.mark.parametrize("zero", [0.6, 0.78314])
def test_gm3_zero_of_a_known_curve(zero):
    vgs = np.arange(0.4, 1.2 + 1e-9, 1e-3)

    voltage, current = cgwidth.gm3_zero(vgs, quartic(vgs, zero))

    assert voltage == pytest.approx(zero, abs=1e-6)
    assert current == pytest.approx(quartic(zero, zero), rel=1e-6)


def test_gm3_zero_takes_the_first_falling_crossing():
    vgs = np.arange(0.0, 2.0 + 1e-9, 1e-3)

    # I''' = cos(2 pi V) falls through zero at 0.25 and 1.25 V and rises at 0.75 V
    current = -np.sin(2 * np.pi * vgs) / (2 * np.pi) ** 3

    assert cgwidth.gm3_zero(vgs, current)[0] == pytest.approx(0.25, abs=1e-5)


def test_gm3_without_a_zero_is_refused():
    vgs = np.arange(0.4, 1.2, 1e-3)

    with pytest.raises(cgwidth.CgWidthError, match="does not fall"):
        cgwidth.gm3_zero(vgs, np.exp(vgs / 0.05))


def test_uneven_sweep_is_refused():
    vgs = np.array([0.0, 0.1, 0.2, 0.35, 0.4, 0.5])

    with pytest.raises(cgwidth.CgWidthError, match="uniform"):
        cgwidth.third_derivative(vgs, vgs ** 3)
