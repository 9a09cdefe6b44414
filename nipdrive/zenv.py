"""Envelope and carrier impedance at the CS drains"""

import argparse
import csv
import re

import numpy as np

from . import kit, rawfile, rcg
from .bench import AMPLIFIER, MeasurementError, fail, say
from .ngspice import SimulationError, run_batch

DRAIN_P = "xdut.source_p"
DRAIN_N = "xdut.source_n"
LOW_BAND = (0.0, 200e6, 201)
HIGH_BAND = (0.5e9, 10e9, 191)
ENVELOPE_HZ = 20e6


def deck_text(setup):
    return "\n".join([
        "* zenv: impedance at the CS drains, amplifier biased and terminated",
        setup.includes(),
        "",
        AMPLIFIER,
        "* Terminations without signal",
        "rsource rf_in 0 50",
        "rload rf_out 0 50",
        "",
        "* One ampere of test current into the p drain; the n drain's answer gives both modes",
        f"iprobe 0 {DRAIN_P} dc 0 ac 1",
        "",
        "* R_CG of this netlist, through a second core",
        *rcg.PROBE,
        "",
        ".control",
        f"save v({DRAIN_P}) v({DRAIN_N}) i(vprobe_gate)",
        "op",
        "print 0.1/abs(i(vprobe_gate))",
        f"ac lin {LOW_BAND[2]} {LOW_BAND[0]!r} {LOW_BAND[1]!r}",
        "write zenv_low.raw",
        f"ac lin {HIGH_BAND[2]} {HIGH_BAND[0]!r} {HIGH_BAND[1]!r}",
        "write zenv_high.raw",
        ".endc",
        ".end",
    ]) + "\n"


def impedances(path):
    """Frequency, envelope (common-mode) and carrier (differential) impedance seen by one CS drain.

    With unit current into the p drain alone, v_p is Z11 and v_n is Z21. Both
    drains carry the same envelope current, so one of them sees Z11 + Z21.
    The carrier is differential, so it sees Z11 - Z21.
    """
    plot = rawfile.read_plot(path, "ac")
    z11, z21 = plot[DRAIN_P], plot[DRAIN_N]
    return plot.scale.real, z11 + z21, z11 - z21


def measure(setup, label):
    deck = setup.folder / "zenv.sp"
    deck.write_text(deck_text(setup))
    log = run_batch(deck, setup.folder, setup.environment)
    found = re.findall(r"^0\.1/abs\(i\(vprobe_gate\)\)\s*=\s*(\S+)", log, re.M)
    if not found:
        raise MeasurementError(f"the R_CG probe printed nothing (see {deck.with_suffix('.log')})")
    bands = [impedances(setup.folder / name) for name in ("zenv_low.raw", "zenv_high.raw")]
    frequency, envelope, carrier = (np.concatenate(parts) for parts in zip(*bands))
    at = int(np.argmin(np.abs(frequency - ENVELOPE_HZ)))
    if abs(frequency[at] - ENVELOPE_HZ) > 1.0:
        raise MeasurementError(f"the sweep has no point at {ENVELOPE_HZ:.6g} Hz")
    return {"rcg_ohm": float(found[-1]), "frequency": frequency, "envelope": envelope, "carrier": carrier,
            "zenv_20mhz_ohm": float(abs(envelope[at])), "zcarrier_20mhz_ohm": float(abs(carrier[at])), "label": label}


def write(result, folder):
    """CSV of both impedances and a plot of both bands."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    stem = folder / f"zenv_{result['label']}"
    with open(stem.with_suffix(".csv"), "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["frequency_hz", "zenv_ohm", "zenv_deg", "zcarrier_ohm", "zcarrier_deg"])
        for row in zip(result["frequency"], result["envelope"], result["carrier"]):
            table.writerow([f"{row[0]:.6g}", f"{abs(row[1]):.6g}", f"{np.angle(row[1], deg=True):.4g}",
                            f"{abs(row[2]):.6g}", f"{np.angle(row[2], deg=True):.4g}"])

    figure, axes = plt.subplots(1, 2, figsize=(11, 4.2))
    frequency = result["frequency"]
    for axis, (low, high), unit, scale in zip(axes, (LOW_BAND[:2], HIGH_BAND[:2]), ("MHz", "GHz"), (1e6, 1e9)):
        band = (frequency >= low) & (frequency <= high)
        axis.plot(frequency[band] / scale, np.abs(result["envelope"][band]), label="envelope (common mode)")
        axis.plot(frequency[band] / scale, np.abs(result["carrier"][band]), label="carrier (differential)")
        axis.set_xlabel(f"frequency ({unit})")
        axis.set_ylabel("|Z| at one CS drain (ohm)")
        axis.set_yscale("log")
        axis.grid(True, which="both", alpha=0.3)
    axes[0].axvline(ENVELOPE_HZ / 1e6, color="grey", linestyle=":")
    axes[0].legend()
    figure.suptitle(f"CS drain impedance, R_CG {result['rcg_ohm']:.1f} ohm")
    figure.tight_layout()
    figure.savefig(stem.with_suffix(".png"), dpi=120)
    plt.close(figure)
    return stem.with_suffix(".csv"), stem.with_suffix(".png")


def setup_for(ohms, corner, view="schematic"):
    """The standalone setup for the product R_CG, or for a copy of the schematic with R_CG redrawn."""
    if ohms is None:
        return kit.standalone("zenv/product", corner, view=view), "product"
    if view != "schematic":
        raise kit.SetupError("R_CG can be redrawn only in the schematic view")
    text, _ = rcg.with_resistance(ohms, corner)
    return kit.standalone(f"zenv/rcg_{ohms:g}", corner, netlist=text), f"rcg{ohms:g}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nipdrive.zenv", description="|Z_env| and |Z_carrier| at the CS drains.")
    parser.add_argument("--rcg", type=float, help="R_CG in ohm for a copy of the netlist (default: the product's)")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--view", choices=kit.VIEWS, default="schematic")
    options = parser.parse_args(argv)
    try:
        setup, label = setup_for(options.rcg, options.corner, options.view)
        say(f"zenv: corner {options.corner}, netlist {setup.netlist}")
        result = measure(setup, label)
        paths = write(result, setup.folder)
    except (kit.SetupError, rcg.RcgError, SimulationError, MeasurementError, ValueError, KeyError) as error:
        fail(str(error))
    say(f"zenv: wrote {paths[0]} and {paths[1]}")
    print(f"rcg_ohm = {result['rcg_ohm']:.3f}")
    print(f"zenv_20mhz_ohm = {result['zenv_20mhz_ohm']:.4f}")
    print(f"zcarrier_20mhz_ohm = {result['zcarrier_20mhz_ohm']:.4f}", flush=True)


if __name__ == "__main__":
    main()
