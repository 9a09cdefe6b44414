"""Touchstone export of the whole amplifier"""

import argparse
import concurrent.futures
import time
from pathlib import Path

import numpy as np
import skrf

from . import kfactor, kit, rawfile, records
from .bench import AMPLIFIER, MeasurementError, fail, say
from .ngspice import SimulationError, run_batch

FOLDER = "build/touchstone"
MOST_WORKERS = 3

# The signoff sweep (10 MHz apart), a log sweep for the low end, and 2 MHz steps over 2 to 3 GHz
SWEEPS = (("lin", 1000, 10e6, 10e9), ("dec", 50, 10e6, 10e9), ("lin", 501, 2e9, 3e9))
PARAMETERS = ("s_1_1", "s_1_2", "s_2_1", "s_2_2")


def deck_text(setup):
    lines = ["* touchstone: S-parameters of nipdrive between 50 ohm ports", setup.includes(), "", AMPLIFIER,
             "* Ports", "vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50", "vport2 rf_out 0 dc 0 ac 0 portnum 2 z0 50", "",
             ".control", "set num_threads=1"]
    for index, (kind, points, start, stop) in enumerate(SWEEPS, 1):
        lines += [f"sp {kind} {points} {start!r} {stop!r}", f"write touchstone_{index}.raw {' '.join(PARAMETERS)}", "destroy all"]
    lines += ["rusage time", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def merge(paths):
    """One two-port over every frequency of the sweeps, each frequency once."""
    frequency, matrices = [], []
    for path in paths:
        plot = rawfile.read_plot(path, "sp")
        s = np.empty((len(plot.scale), 2, 2), complex)
        for row in range(2):
            for column in range(2):
                s[:, row, column] = plot[f"s_{row + 1}_{column + 1}"]
        frequency.append(plot.scale.real)
        matrices.append(s)
    frequency, s = np.concatenate(frequency), np.concatenate(matrices)

    # Keep the first point of each frequency that two sweeps share within 1 Hz
    order = np.argsort(frequency, kind="stable")
    frequency, s = frequency[order], s[order]
    keep = np.concatenate([[True], np.diff(frequency) > 1.0])
    frequency, s = frequency[keep], s[keep]
    if not np.all(np.isfinite(s)):
        raise MeasurementError("an S-parameter is not finite at some frequency")
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=50, name="nipdrive")


def file_name(corner, view):
    return f"nipdrive_{view}_{corner}"


def comments(setup, view, circuit):
    return "\n".join([
        f"made by: make touchstone VIEW={view} (python3 -m nipdrive.touchstone --view {view}), corner {setup.corner}",
        f"view: {'extracted core (capacitance only), baluns, feedback and cg_bias schematic' if view == 'extracted' else 'schematic transistors'}",
        f"corner: {setup.corner}, vdd {setup.vdd:g} V, {setup.temp:g} C, iref 500 uA through the bench pfet mirror",
        f"{circuit}",
        "port 1: rf_in, port 2: rf_out, 50 ohm",
    ])


def export(corner, view, circuit, folder, name="touchstone", root=None):
    started = time.monotonic()
    setup = kit.standalone(name, corner, root=root, view=view)
    deck = setup.folder / "touchstone.sp"
    deck.write_text(deck_text(setup))
    raws = [setup.folder / f"touchstone_{index}.raw" for index in range(1, len(SWEEPS) + 1)]

    # Remove the last run's plots, so that a sweep that writes none can't pass
    for path in raws:
        path.unlink(missing_ok=True)
    say(f"touchstone: {corner} {view} running in {setup.folder}")
    run_batch(deck, setup.folder, setup.environment)
    net = merge(raws)
    net.comments = comments(setup, view, circuit)
    path = folder / f"{file_name(corner, view)}.s2p"
    net.write_touchstone(str(path.with_suffix("")), write_z0=False)
    k, mu = net.stability, kfactor.mu(net)
    say(f"touchstone: wrote {path}, {len(net.f)} points, least K {np.min(k):.4f} at {net.f[np.argmin(k)] / 1e9:.3f} GHz, "
        f"least mu {np.min(mu):.4f} at {net.f[np.argmin(mu)] / 1e9:.3f} GHz, {time.monotonic() - started:.0f} s")
    return path


def read(path):
    """A written Touchstone file and its comment lines, refusing one with too few points."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} does not exist; make touchstone writes it")
    net = skrf.Network(str(path))
    if net.nports != 2 or len(net.f) < 10:
        raise ValueError(f"{path} holds {net.nports} ports and {len(net.f)} points, not a two-port sweep")
    if not net.comments.lstrip("! ").startswith("made by:"):
        raise ValueError(f"{path} lacks its 'made by:' comment")
    return net


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nipdrive.touchstone", description="S-parameters of nipdrive at every corner as .s2p files.")
    parser.add_argument("--view", choices=kit.VIEWS, default="extracted")
    parser.add_argument("--corners", nargs="+", help="a subset of the limits file's corners")
    parser.add_argument("--jobs", type=int, default=MOST_WORKERS, help=f"corners run at once, at most {MOST_WORKERS}")
    options = parser.parse_args(argv)
    try:
        root = kit.project_root()
        names = options.corners or list(kit.corners(root))
        if unknown := set(names) - set(kit.corners(root)):
            raise kit.SetupError(f"no corner {', '.join(sorted(unknown))} in the limits file")
        folder = root / FOLDER
        folder.mkdir(parents=True, exist_ok=True)
        circuit = records.revision(root)
        workers = max(1, min(options.jobs, MOST_WORKERS, len(names)))
        with concurrent.futures.ThreadPoolExecutor(workers) as pool:
            paths = list(pool.map(lambda corner: export(corner, options.view, circuit, folder, root=root), names))
    except (kit.SetupError, SimulationError, MeasurementError, rawfile.RawFileError, ValueError, KeyError) as error:
        fail(str(error))
    say(f"touchstone: {len(paths)} files in {FOLDER}")


if __name__ == "__main__":
    main()
