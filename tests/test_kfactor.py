import numpy as np
import skrf

from nipdrive import kfactor


def two_port(s11, s12, s21, s22):
    s = np.array([[[s11, s12], [s21, s22]]] * 3, complex)
    return skrf.Network(frequency=skrf.Frequency.from_f([1e8, 1e9, 2e9], unit="hz"), s=s, z0=50)


def test_matched_attenuator():
    net = two_port(0, 0.5, 0.5, 0)

    # K = (1 + |delta|^2) / (2 |S12 S21|) and mu = 1 / |S12 S21| here
    np.testing.assert_allclose(net.stability, (1 + 0.5 ** 4) / (2 * 0.25))
    np.testing.assert_allclose(kfactor.mu(net), 4.0)


def test_negative_resistance_input_is_unstable():
    net = two_port(1.2, 0.1, 2.0, 0)

    # delta is -0.2, so K = (1 - 1.44 + 0.04) / 0.4 and mu = (1 - 1.44) / (0.24 + 0.2)
    np.testing.assert_allclose(net.stability, -1.0)
    np.testing.assert_allclose(kfactor.mu(net), -1.0)
    assert np.all(kfactor.mu(net) < 1)


def test_mu_uses_the_output_side():
    # A lossy output and a perfect input reflection: mu is below one only through S22
    net = two_port(0.2, 0.05, 3.0, 0.95)
    s11, s12, s21, s22 = 0.2, 0.05, 3.0, 0.95
    delta = s11 * s22 - s12 * s21
    expected = (1 - s11 ** 2) / (abs(s22 - delta * s11) + abs(s12 * s21))
    np.testing.assert_allclose(kfactor.mu(net), expected)
