"""Rollett K and mu of the whole amplifier"""

import argparse
import csv

import numpy as np
import skrf

from . import kit, rawfile
from .bench import AMPLIFIER, MeasurementError, fail, say
from .ngspice import SimulationError, run_batch

SWEEP = ("dec", 50, 10e6, 10e9)


def deck_text(setup):
    return "\n".join([
        "* kfactor: S-parameters of nipdrive between 50 ohm ports",
        setup.includes(),
        "",
        AMPLIFIER,
        "* Ports",
        "vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50",
        "vport2 rf_out 0 dc 0 ac 1 portnum 2 z0 50",
        "",
        ".control",
        f"sp {SWEEP[0]} {SWEEP[1]} {SWEEP[2]!r} {SWEEP[3]!r}",
        "write kfactor.raw s_1_1 s_1_2 s_2_1 s_2_2",
        ".endc",
        ".end",
    ]) + "\n"


def network(path):
    """The two-port from an ngspice .sp plot."""
    plot = rawfile.read_plot(path, "sp")
    s = np.empty((len(plot.scale), 2, 2), complex)
    for row in range(2):
        for column in range(2):
            s[:, row, column] = plot[f"s_{row + 1}_{column + 1}"]
    return skrf.Network(frequency=skrf.Frequency.from_f(plot.scale.real, unit="hz"), s=s, z0=50, name="nipdrive")


def mu(net):
    """Edwards-Sinsky mu, the distance from the Smith chart's centre to the nearest unstable load."""
    s11, s12, s21, s22 = net.s[:, 0, 0], net.s[:, 0, 1], net.s[:, 1, 0], net.s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def write(net, k, stability, folder):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    frequency = net.frequency.f
    with open(folder / "kfactor.csv", "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["frequency_hz", "k", "mu", "s11_db", "s21_db", "s12_db", "s22_db"])
        for index, value in enumerate(frequency):
            table.writerow([f"{value:.6g}", f"{k[index]:.6g}", f"{stability[index]:.6g}",
                            *(f"{net.s_db[index, row, column]:.4f}" for row, column in ((0, 0), (1, 0), (0, 1), (1, 1)))])
    net.write_touchstone(str(folder / "nipdrive"))

    figure, axis = plt.subplots(figsize=(7.5, 4.2))
    axis.semilogx(frequency, k, label="Rollett K")
    axis.semilogx(frequency, stability, label="mu")
    axis.axhline(1.0, color="grey", linestyle=":")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("stability factor")
    axis.set_yscale("log")
    axis.set_ylim(0.5, 100)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend()
    axis.set_title("nipdrive stability, 10 MHz to 10 GHz (K runs off the top at low frequency)")
    figure.tight_layout()
    figure.savefig(folder / "kfactor.png", dpi=120)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nipdrive.kfactor", description="Rollett K and mu from 10 MHz to 10 GHz.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--view", choices=kit.VIEWS, default="schematic")
    options = parser.parse_args(argv)
    try:
        setup = kit.standalone("kfactor", options.corner, view=options.view)
        deck = setup.folder / "kfactor.sp"
        deck.write_text(deck_text(setup))
        say(f"kfactor: corner {options.corner}, S-parameters in {setup.folder}")
        run_batch(deck, setup.folder, setup.environment)
        net = network(setup.folder / "kfactor.raw")
        k, stability = net.stability, mu(net)
        if not (np.all(np.isfinite(k)) and np.all(np.isfinite(stability))):
            raise MeasurementError("K or mu is not finite at some frequency")
        write(net, k, stability, setup.folder)
    except (kit.SetupError, SimulationError, MeasurementError, ValueError, KeyError) as error:
        fail(str(error))
    frequency = net.frequency.f
    say(f"kfactor: wrote kfactor.csv, kfactor.png and nipdrive.s2p in {setup.folder}")
    say(f"kfactor: least K at {frequency[np.argmin(k)] / 1e9:.4g} GHz, least mu at {frequency[np.argmin(stability)] / 1e9:.4g} GHz")
    print(f"k_min = {np.min(k):.4f}")
    print(f"mu_min = {np.min(stability):.4f}", flush=True)


if __name__ == "__main__":
    main()
