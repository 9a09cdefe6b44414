"""Netlist copies with another R_CG"""

import re

from . import kit
from .ngspice import run_batch

RESISTOR = re.compile(r"^(x\S*\s+cg_ref\s+cg_gate\s+sky130_fd_pr__res_generic_po\b.*?\bl\s*=\s*)([0-9.eE+-]+)(.*)$", re.M | re.I)


class RcgError(ValueError):
    """The rcg cell is not written as this module expects."""


def body(text):
    """The match of the rcg subcircuit in a netlist."""
    match = re.search(r"^\.subckt\s+rcg\b.*?^\.ends\b[^\n]*", text, re.S | re.M | re.I)
    if not match:
        raise RcgError("the netlist has no .subckt rcg")
    return match


# The core with only R_CG between probe_ref and probe_gate, as in benches/rcg.sp
PROBE = ["xprobe 0 0 probe_vdd probe_vdd probe_vdd probe_vdd probe_ref probe_gate 0 0 0 0 0 probe_vdd probe_vdd 0 nipdrive_core",
         "vprobe_vdd probe_vdd 0 dc {vdd}",
         "vprobe probe_ref 0 dc {vdd}",
         "vprobe_gate probe_gate 0 dc {vdd - 0.1}"]


def resistance(setup, name="rcg_probe"):
    """R_CG of the setup's netlist at its corner, from 0.1 V across the core's cg_ref and cg_gate ports."""
    deck = setup.folder / f"{name}.sp"
    deck.write_text("\n".join([
        f"* {name}: R_CG through the core",
        f'.include "{setup.header}"',
        f'.include "{setup.netlist}"',
        *(f'.include "{path}"' for path in setup.upper_levels if path.name == "nipdrive_core.spice"),
        *PROBE,
        ".control",
        "op",
        "print 0.1/abs(i(vprobe_gate))",
        ".endc",
        ".end",
    ]) + "\n")
    log = run_batch(deck, setup.folder, setup.environment)
    found = re.findall(r"^0\.1/abs\(i\(vprobe_gate\)\)\s*=\s*(\S+)", log, re.M)
    if not found:
        raise RcgError(f"the probe of R_CG printed no resistance (see {deck.with_suffix('.log')})")
    return float(found[-1])


def redrawn(text, ohms, measured, corner):
    """The leaf cells with R_CG redrawn to ohms, from the product's R_CG measured at the corner.

    Only the length changes. res_generic_po is linear in its length, so one
    probe of the product cell gives the length for any value.
    """
    match = body(text)
    cell = match[0]
    found = RESISTOR.search(cell)
    if not found:
        raise RcgError("the rcg cell has no res_generic_po from cg_ref to cg_gate with an l= value")
    length = float(found[2]) * ohms / measured
    changed = cell[:found.start(2)] + f"{length:.4f}" + cell[found.end(2):]
    note = f"* R_CG redrawn for {ohms:g} ohm at {corner}: l {found[2]} -> {length:.4f} um (product {measured:.2f} ohm)\n"
    return text[:match.start()] + note + changed + text[match.end():]


def with_resistance(ohms, corner="tt", root=None):
    """The leaf cells with R_CG redrawn to this resistance at the corner, and the product's own R_CG."""
    root = root or kit.project_root()
    text = kit.netlist_text(root)
    measured = resistance(kit.standalone("rcg_probe", corner, root=root))
    return redrawn(text, ohms, measured, corner), measured
