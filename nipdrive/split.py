"""IMD3 split into its Volterra terms"""

import math

import numpy as np

from . import coeffs, tones
from .bench import CENTRE_HZ

TERMS = ("cubic", "envelope", "second")


def band_value(values, name, frequency, centre):
    """A model load at a frequency, as the Verilog-A lag realises it."""
    resistive, reactive = coeffs.band_shape(frequency, centre)
    return values[f"{name}_re"] * resistive + values[f"{name}_im"] * reactive


def carrier_loads(values, frequency):
    """Open-network source and carrier responses of the model at a carrier-band frequency."""
    source = {node: band_value(values, f"h_{node}", frequency, values["f_carrier"]) for node in ("gate", "drain", "out")}
    carrier = {node: band_value(values, f"z_{node}_carrier", frequency, values["f_carrier"]) for node in ("gate", "drain", "out")}
    return source, carrier


def common_loads(values, frequency):
    """Open-network common-mode response at the gate and the drain, low and high branches summed."""
    low, high = coeffs.split_response(frequency)
    return {node: low * band_value(values, f"z_{node}_low", frequency, values["f_envelope"])
            + high * band_value(values, f"z_{node}_high", frequency, values["f_second"]) for node in ("gate", "drain")}


def closed(loads, values):
    """The loads with the CS pair's linear current in the loop: Z / (1 + g_m1 Z_gate + g_d1 Z_drain)."""
    loop = values["gm1"] * loads["gate"] + values["gd1"] * loads["drain"]
    return {node: value / (1 + loop) for node, value in loads.items()}


def first_order(values, frequency, emf):
    """Gate, drain and output phasors of the p half for a source EMF phasor at a carrier-band frequency."""
    source, carrier = carrier_loads(values, frequency)
    drive = (values["gm1"] * source["gate"] + values["gd1"] * source["drain"]) / (1 + values["gm1"] * carrier["gate"]
                                                                                   + values["gd1"] * carrier["drain"])
    return {node: (source[node] - carrier[node] * drive) * emf for node in ("gate", "drain", "out")}


def bilinear(values, first, second):
    """B(u, v) of the quadratic terms of i_ds, so that g_m2 v_gs^2 + g_d2 v_ds^2 + g_md v_gs v_ds is B(u, u).

    A cross product 2 B(u_a, u_b) of Re(U_a e^jat) and Re(U_b e^jbt) has the
    phasor B(U_a, U_b) at a + b and B(U_a, U_b*) at a - b.
    """
    return (values["gm2"] * first["gate"] * second["gate"] + values["gd2"] * first["drain"] * second["drain"]
            + values["gmd"] * (first["gate"] * second["drain"] + first["drain"] * second["gate"]) / 2)


def conjugate(phasors):
    return {node: np.conj(value) for node, value in phasors.items()}


def imd3(values, pout_dbm, spacing=20e6, side="lower"):
    """The lower (2f1 - f2) or upper IMD3 product, term by term, at a linear output per tone.

    Returns ({term: dBc}, {term: output phasor}) for the cubic, envelope
    (f2 - f1) and second-harmonic (2f0) terms and their phasor sum, from
    third-order Volterra on the model's own equations with the loop of g_m1
    and g_d1 closed.
    """
    f1, f2 = CENTRE_HZ - spacing / 2, CENTRE_HZ + spacing / 2
    if side == "upper":
        f1, f2 = f2, f1
    product = 2 * f1 - f2

    # Drive for the linear output per tone
    unit = first_order(values, f1, 1.0)
    emf = math.sqrt(2 * tones.LOAD_OHM * 1e-3 * 10 ** (pout_dbm / 10)) / abs(unit["out"])
    tone1, tone2 = first_order(values, f1, emf), first_order(values, f2, emf)

    # Second-order voltages, common mode, with the CS loop closed; a negative frequency takes the conjugate load
    def respond(current, frequency):
        loads = closed(common_loads(values, abs(frequency)), values)
        if frequency < 0:
            loads = conjugate(loads)
        return {node: -loads[node] * current for node in ("gate", "drain")}

    envelope = respond(bilinear(values, tone1, conjugate(tone2)), f1 - f2)
    harmonic = respond(bilinear(values, tone1, tone1) / 2, 2 * f1)

    # Third-order currents at 2f1 - f2
    currents = {
        "cubic": values["gm3"] * 3 / 4 * tone1["gate"] ** 2 * np.conj(tone2["gate"]),
        "envelope": bilinear(values, tone1, envelope),
        "second": bilinear(values, harmonic, conjugate(tone2)),
    }

    # Output of each, differential, loop closed
    _, carrier = carrier_loads(values, product)
    gain = carrier["out"] / (1 + values["gm1"] * carrier["gate"] + values["gd1"] * carrier["drain"])
    reference = abs(tone1["out"])
    found = {term: -gain * current for term, current in currents.items()}
    found["total"] = sum(found.values())
    return {term: 20 * math.log10(abs(phasor) / reference) for term, phasor in found.items()}, found
