"""P1dB and quiescent current over mismatch samples"""

import argparse
import time
from concurrent.futures import ProcessPoolExecutor

import numpy as np

from . import compress, kit, records, tones
from .bench import CENTRE_HZ, PIN_CURRENTS, MeasurementError, ToneBench, dc_power, fail, say

SEEDS = range(1, 21)
OUTPUT = "doc/data/mismatch.csv"
BENCH_ISET_A = 500e-6

# Probes of the tone bench, as the raw file names them
SIDE_P = "i(l.xdut.xbalun_out.lpri_p)"
SIDE_N = "i(l.xdut.xbalun_out.lpri_n)"
REFERENCE = PIN_CURRENTS[1]
REPLICA = "v(xdut.rep_source)"
CORE_P = "v(xdut.source_p)"
CORE_N = "v(xdut.source_n)"
PROBES = ["l.xdut.xbalun_out.lpri_p#branch", "l.xdut.xbalun_out.lpri_n#branch", REPLICA, CORE_P, CORE_N]

COLUMNS = ("seed", "op1db_dbm", "ip1db_dbm", "gain_small_db", "iref_ua", "idle_p_ma", "idle_n_ma", "ratio_p", "ratio_n",
           "vds_error_mv", "pdc_idle_mw", "cpu_s", "status")


class BiasedBench(ToneBench):
    """The tone bench with the setup's reference current.

    A reset drops every alter, so the reference is set again after each one.
    """

    def restart(self):
        super().restart()
        if self.setup.iref is not None:
            self.session.command(f"alter iset dc = {self.setup.iref!r}")


def average(plot, name, stop, duration):
    return float(np.mean(tones.uniform(plot.scale, plot[name], stop - duration, stop, 8192)))


def bias_figures(point, vdd):
    """Quiescent current of each side, iref, replica V_DS error and DC power from a small-signal record."""
    plot, stop, duration = point.plot, point.stop, compress.DURATION_S
    iref = abs(average(plot, REFERENCE, stop, duration))
    side_p, side_n = (abs(average(plot, name, stop, duration)) for name in (SIDE_P, SIDE_N))
    if iref <= 0:
        raise MeasurementError("the bench mirror delivers no reference current")
    replica = average(plot, REPLICA, stop, duration)
    core = (average(plot, CORE_P, stop, duration) + average(plot, CORE_N, stop, duration)) / 2
    return {
        "iref_ua": 1e6 * iref,
        "idle_p_ma": 1e3 * side_p,
        "idle_n_ma": 1e3 * side_n,
        "ratio_p": side_p / iref,
        "ratio_n": side_n / iref,
        "vds_error_mv": 1e3 * (replica - core),
        "pdc_idle_mw": 1e3 * dc_power(plot, stop - duration, stop, vdd),
    }


def bias_and_compression(setup):
    """Quiescent figures and the compression point of one setup, every analysis in one ngspice session."""
    started = time.process_time()
    say(f"bias: corner {setup.corner}, {setup.vdd:g} V, {setup.temp:g} C, seed {setup.seed or 'none'}, "
        f"iref {1e6 * (setup.iref or BENCH_ISET_A):.0f} uA")
    with BiasedBench(setup, "compress", CENTRE_HZ, CENTRE_HZ, PROBES) as bench:
        search = compress.Search(bench, setup.vdd)
        final = search.run()
        ngspice_cpu = bench.session.cpu_seconds()
    figures = bias_figures(search.small, setup.vdd)
    figures |= {"op1db_dbm": final.output_dbm, "ip1db_dbm": final.available_dbm, "gain_small_db": search.small.gain_db,
                "cpu_s": ngspice_cpu + time.process_time() - started}
    say("bias: " + ", ".join(f"{name} {value:.3f}" for name, value in figures.items()))
    return figures


def sample(case):
    """The row of one mismatch sample, each in a run folder of its own."""
    root, corner, seed, text = case
    setup = kit.standalone("mismatch", corner, root=root, seed=seed, netlist=text)
    return records.attempt(f"mismatch seed {seed}", {"seed": seed}, lambda: bias_and_compression(setup))


def spread(rows, name):
    """Mean, sample sigma, least and largest of one column over the rows that ran."""
    values = np.array([row[name] for row in rows if row.get("status") == "ok"], float)
    if len(values) < 2:
        raise MeasurementError(f"fewer than two samples ran, so {name} has no spread")
    return float(values.mean()), float(values.std(ddof=1)), float(values.min()), float(values.max())


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nipdrive.mismatch", description="P1dB and quiescent current over mismatch samples.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seeds", type=int, default=len(SEEDS), help="samples 1 to N")
    parser.add_argument("--output", default=OUTPUT)
    parser.add_argument("-j", "--jobs", type=int, default=1, help="samples at once, one ngspice each")
    options = parser.parse_args(argv)
    try:
        root = kit.project_root()
        text, circuit = records.snapshot(root)
        cases = [(root, options.corner, seed, text) for seed in range(1, options.seeds + 1)]
        with ProcessPoolExecutor(max(1, options.jobs)) as pool:
            rows = list(pool.map(sample, cases))
        command = f"make mismatch (python3 -m nipdrive.mismatch --corner {options.corner} --seeds {options.seeds} -j {options.jobs})"
        records.write(root / options.output, command, COLUMNS, rows, f"{options.corner}_mm with .option seed=N", circuit)
        for name in ("op1db_dbm", "idle_p_ma", "idle_n_ma", "ratio_p", "ratio_n", "pdc_idle_mw"):
            mean, sigma, least, most = spread(rows, name)
            say(f"mismatch: {name} mean {mean:.4f}, sigma {sigma:.4f}, from {least:.4f} to {most:.4f}")
    except (kit.SetupError, MeasurementError, ValueError) as error:
        fail(str(error))
    failed = [row["seed"] for row in rows if row["status"] != "ok"]
    if failed:
        fail(f"samples {', '.join(map(str, failed))} failed; their rows say why")


if __name__ == "__main__":
    main()
