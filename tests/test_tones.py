import math

import numpy as np
import pytest

from nipdrive import tones

F1, F2 = 2.41e9, 2.43e9
LOWER, UPPER = 2 * F1 - F2, 2 * F2 - F1
STOP, DURATION = 120e-9, 100e-9


def uneven_time(stop=STOP, seed=3):
    """Time points 0.4 to 1 ps apart, as a simulator with a 1 ps TMAX writes them."""
    steps = np.random.default_rng(seed).uniform(0.4e-12, 1e-12, int(1.5 * stop / 0.7e-12))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop + 1e-12]


def db(ratio):
    return 20 * math.log10(ratio)


def test_dbm_of_known_sines():
    assert tones.dbm(1.0) == pytest.approx(10.0, abs=1e-9)
    assert tones.dbm(math.sqrt(0.1)) == pytest.approx(0.0, abs=1e-9)
    assert tones.dbm(0.5) - tones.dbm(1.0) == pytest.approx(-6.0206, abs=1e-4)


def test_available_power_of_a_source():
    # 1 V peak EMF behind 50 ohm gives 2.5 mW into a matched load
    assert tones.available_dbm(1.0) == pytest.approx(10 * math.log10(2.5), abs=1e-9)
    assert tones.emf_for_dbm(10 * math.log10(2.5)) == pytest.approx(1.0, rel=1e-12)
    assert tones.emf_for_dbm(-14.0) == pytest.approx(0.12619, rel=1e-4)


def test_tone_amplitude_and_phase_on_an_uneven_grid():
    time = uneven_time()
    values = 0.3 * np.cos(2 * np.pi * 2.42e9 * time - 0.7) + 0.05 * np.cos(2 * np.pi * 7.26e9 * time) + 0.2

    dc, fundamental, third = tones.phasors(time, values, STOP, 121 / 2.42e9, [0.0, 2.42e9, 7.26e9])

    assert dc == pytest.approx(0.2, abs=1e-6)
    assert abs(fundamental) == pytest.approx(0.3, rel=1e-5)
    # The phase refers to the start of the record
    assert np.angle(fundamental * np.exp(-2j * np.pi * 2.42e9 * (STOP - 121 / 2.42e9))) == pytest.approx(-0.7, abs=1e-4)
    assert abs(third) == pytest.approx(0.05, rel=1e-4)


def test_cubic_nonlinearity_matches_the_closed_form():
    a1, a2, a3, amplitude = 10.0, 3.0, -20.0, 0.05
    time = uneven_time()
    drive = amplitude * (np.cos(2 * np.pi * F1 * time) + np.cos(2 * np.pi * F2 * time + 0.4))
    output = a1 * drive + a2 * drive ** 2 + a3 * drive ** 3

    result = tones.two_tone(time, output, STOP, DURATION, F1, F2)

    # Each tone is a1 A + 9/4 a3 A^3 and each IMD3 product 3/4 a3 A^3
    tone = abs(a1 * amplitude + 9 / 4 * a3 * amplitude ** 3)
    product = abs(3 / 4 * a3 * amplitude ** 3)
    assert result.tone_lower_dbm == pytest.approx(float(tones.dbm(tone)), abs=1e-3)
    assert result.tone_upper_dbm == pytest.approx(float(tones.dbm(tone)), abs=1e-3)
    assert result.lower_dbc == pytest.approx(db(product / tone), abs=0.01)
    assert result.upper_dbc == pytest.approx(db(product / tone), abs=0.01)
    assert result.lower_dbc == pytest.approx(-48.42, abs=0.01)
    assert result.asymmetry_db < 0.01


def sidebands(lower, upper, tone_lower=1.0, tone_upper=1.0):
    time = uneven_time()
    values = (tone_lower * np.sin(2 * np.pi * F1 * time) + tone_upper * np.sin(2 * np.pi * F2 * time)
              + lower * np.sin(2 * np.pi * LOWER * time + 1.0) + upper * np.sin(2 * np.pi * UPPER * time - 2.0))
    return tones.two_tone(time, values, STOP, DURATION, F1, F2)


def test_worse_sideband_is_the_upper_one():
    result = sidebands(lower=0.01, upper=0.03)

    assert result.lower_dbc == pytest.approx(-40.0, abs=0.01)
    assert result.upper_dbc == pytest.approx(db(0.03), abs=0.01)
    assert result.worse_dbc == pytest.approx(result.upper_dbc)
    assert result.asymmetry_db == pytest.approx(db(3.0), abs=0.01)


def test_worse_sideband_is_the_lower_one():
    result = sidebands(lower=0.03, upper=0.01)

    assert result.lower_dbc == pytest.approx(db(0.03), abs=0.01)
    assert result.upper_dbc == pytest.approx(-40.0, abs=0.01)
    assert result.worse_dbc == pytest.approx(result.lower_dbc)
    assert result.asymmetry_db == pytest.approx(db(3.0), abs=0.01)


def test_sidebands_refer_to_the_mean_tone_power():
    result = sidebands(lower=0.01, upper=0.01, tone_lower=1.0, tone_upper=0.5)

    assert result.tone_dbm == pytest.approx((float(tones.dbm(1.0)) + float(tones.dbm(0.5))) / 2, abs=1e-3)
    assert result.lower_dbc == pytest.approx(-40.0 + 3.0103, abs=0.01)
    assert result.asymmetry_db < 0.01


def test_record_that_is_not_coherent_raises():
    time = uneven_time()
    with pytest.raises(ValueError, match="not coherent"):
        tones.phasors(time, np.sin(time), STOP, DURATION, [2.415e9])


def test_record_outside_the_run_raises():
    time = uneven_time(stop=60e-9)
    with pytest.raises(ValueError, match="not inside the run"):
        tones.two_tone(time, np.sin(time), STOP, DURATION, F1, F2)


def test_tones_in_the_wrong_order_raise():
    time = uneven_time()
    with pytest.raises(ValueError):
        tones.two_tone(time, np.sin(time), STOP, DURATION, F2, F1)


def test_missing_tone_raises():
    time = uneven_time()
    with pytest.raises(ValueError, match="missing"):
        tones.two_tone(time, np.zeros_like(time), STOP, DURATION, F1, F2)
