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


def resistance(setup, name="rcg_probe"):
    """R_CG of the setup's netlist at its corner, from 0.1 V across the cell alone."""
    deck = setup.folder / f"{name}.sp"
    deck.write_text("\n".join([
        f"* {name}: R_CG alone",
        f'.include "{setup.header}"',
        f'.include "{setup.netlist}"',
        "xprobe probe_ref 0 rcg",
        "vprobe probe_ref 0 dc 0.1",
        ".control",
        "op",
        "print 0.1/abs(i(vprobe))",
        ".endc",
        ".end",
    ]) + "\n")
    log = run_batch(deck, setup.folder, setup.environment)
    found = re.findall(r"^0\.1/abs\(i\(vprobe\)\)\s*=\s*(\S+)", log, re.M)
    if not found:
        raise RcgError(f"the probe of R_CG printed no resistance (see {deck.with_suffix('.log')})")
    return float(found[-1])


def with_resistance(ohms, corner="tt", root=None):
    """The leaf cells with R_CG redrawn to this resistance at the corner, and the product's own R_CG.

    Only the length changes. res_generic_po is linear in its length, so one
    probe of the product cell gives the length for any value.
    """
    root = root or kit.project_root()
    text = kit.netlist_text(root)
    product = kit.standalone("rcg_probe", corner, root=root)
    measured = resistance(product)

    match = body(text)
    cell = match[0]
    found = RESISTOR.search(cell)
    if not found:
        raise RcgError("the rcg cell has no res_generic_po from cg_ref to cg_gate with an l= value")
    length = float(found[2]) * ohms / measured
    changed = cell[:found.start(2)] + f"{length:.4f}" + cell[found.end(2):]
    note = f"* R_CG redrawn for {ohms:g} ohm at {corner}: l {found[2]} -> {length:.4f} um (product {measured:.2f} ohm)\n"
    return text[:match.start()] + note + changed + text[match.end():], measured
