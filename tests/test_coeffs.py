"""CS coefficient fit and model loads"""

import numpy as np
import pytest

from nipdrive import coeffs, split

KNOWN = {"gm1": 0.046, "gm2": 0.096, "gm3": -0.10, "gd1": 0.0026, "gd2": 0.0005, "gmd": 0.0137}


def current(vgs, vds, terms=KNOWN):
    return (terms["gm1"] * vgs + terms["gm2"] * vgs**2 + terms["gm3"] * vgs**3
            + terms["gd1"] * vds + terms["gd2"] * vds**2 + terms["gmd"] * vgs * vds)


def grid(span=0.15, steps=12):
    axis = np.linspace(-span, span, 2 * steps + 1)
    vgs, vds = np.meshgrid(axis, axis)
    return vgs.ravel(), vds.ravel()


def test_known_grid_recovered():
    vgs, vds = grid()
    noise = np.random.default_rng(7).normal(0, 5e-6, vgs.size)
    found = coeffs.fit(vgs, vds, current(vgs, vds) + noise)
    print(f"condition {found.condition:.3f}, residual {found.residual_rms * 1e6:.2f} uA")
    assert found.condition < 10
    for term, value in KNOWN.items():
        # Each term within 1% of its value or 5 sigma, and the sigma honest to a factor of 5
        error = abs(found.coefficients[term] - value)
        assert error < max(0.01 * abs(value), 5 * found.sigma[term]), term
        assert found.sigma[term] < 0.05 * abs(value), term


def test_exact_grid_has_no_residual():
    vgs, vds = grid(0.1, 6)
    found = coeffs.fit(vgs, vds, current(vgs, vds))
    assert found.residual_max < 1e-12
    assert found.spans == pytest.approx((0.1, 0.1))


def test_thin_ellipse_refused():
    # The amplifier's own orbit: v_ds near -0.9 v_gs, a few degrees of phase apart
    phase = np.linspace(0, 2 * np.pi, 400, endpoint=False)
    vgs = 0.09 * np.cos(phase)
    vds = -0.9 * 0.09 * np.cos(phase + np.radians(7))
    with pytest.raises(coeffs.FitError, match="condition number"):
        coeffs.fit(vgs, vds, current(vgs, vds))


def test_line_refused():
    vgs = np.linspace(-0.1, 0.1, 60)
    with pytest.raises(coeffs.FitError):
        coeffs.fit(vgs, -0.9 * vgs, current(vgs, -0.9 * vgs))


def test_short_input_fails():
    vgs, vds = grid(0.1, 2)
    with pytest.raises(coeffs.FitError, match="fewer than"):
        coeffs.fit(vgs[:10], vds[:10], current(vgs, vds)[:10])


def test_unequal_lengths_fail():
    vgs, vds = grid()
    with pytest.raises(coeffs.FitError, match="current values"):
        coeffs.fit(vgs, vds, current(vgs, vds)[:-3])


def test_garbled_values_fail():
    vgs, vds = grid()
    values = current(vgs, vds)
    values[17] = np.nan
    with pytest.raises(coeffs.FitError, match="not finite"):
        coeffs.fit(vgs, vds, values)
    with pytest.raises(coeffs.FitError, match="not numbers"):
        coeffs.fit(vgs, vds, ["0.1x"] * vgs.size)


def test_common_branches_meet_both_loads():
    envelope, second = complex(16.0, 0.16), complex(20.9, -0.05)
    low, high = coeffs.common_branches(envelope, second)
    for frequency, target in ((coeffs.ENVELOPE_HZ, envelope), (coeffs.SECOND_HZ, second)):
        share_low, share_high = coeffs.split_response(frequency)
        made = (share_low * split.band_value({"z_re": low.real, "z_im": low.imag}, "z", frequency, coeffs.ENVELOPE_HZ)
                + share_high * split.band_value({"z_re": high.real, "z_im": high.imag}, "z", frequency, coeffs.SECOND_HZ))
        assert made == pytest.approx(target, abs=1e-9)


def test_band_value_is_exact_at_centre():
    values = {"z_re": 21.9, "z_im": -1.19}
    assert split.band_value(values, "z", 2.42e9, 2.42e9) == pytest.approx(complex(21.9, -1.19))


def test_open_network_undoes_the_loop():
    gm, gds = 0.047, 0.0027
    open_gate, open_drain, open_out = complex(8, 3.9), complex(21.9, -1.2), complex(82, -20)
    source = {"gate": complex(1.08, 0), "drain": complex(0.03, 0.027), "out": complex(0.17, 0.075)}

    # Close the loop by hand on the p side of a symmetric pair
    loop = gm * open_gate + gds * open_drain
    closed = {name: value / (1 + loop) for name, value in (("gate", open_gate), ("drain", open_drain), ("out", open_out))}
    drive = (gm * source["gate"] + gds * source["drain"]) / (1 + loop)
    closed_source = {name: source[name] - {"gate": open_gate, "drain": open_drain, "out": open_out}[name] * drive for name in source}

    frequency = coeffs.CENTRE_HZ
    probe = {frequency: {"xdut.gate_p": closed["gate"] / 2, "xdut.gate_n": -closed["gate"] / 2,
                         "xdut.source_p": closed["drain"] / 2, "xdut.source_n": -closed["drain"] / 2, "rf_out": closed["out"] / 2}}
    for other in (coeffs.ENVELOPE_HZ, coeffs.SECOND_HZ):
        probe[other] = {node: 0j for node in probe[frequency]}
    network = coeffs.Network(0.85, 0.89, {frequency: {"xdut.gate_p": closed_source["gate"], "xdut.source_p": closed_source["drain"],
                                                      "rf_out": closed_source["out"]}}, probe)
    found = coeffs.open_network(network, gm, gds)
    assert found["carrier"]["gate"] == pytest.approx(open_gate)
    assert found["carrier"]["drain"] == pytest.approx(open_drain)
    assert found["carrier"]["out"] == pytest.approx(open_out)
    for name in source:
        assert found["source"][name] == pytest.approx(source[name])
