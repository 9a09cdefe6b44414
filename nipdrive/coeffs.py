"""CS coefficients and the network around the pair"""

import argparse
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import kit, rawfile, tones
from .bench import AMPLIFIER, CENTRE_HZ, MeasurementError, fail, say
from .ngspice import SimulationError, run_batch

TERMS = ("gm1", "gm2", "gm3", "gd1", "gd2", "gmd")
ENVELOPE_HZ = 20e6
SECOND_HZ = 2 * CENTRE_HZ
SPLIT_HZ = math.sqrt(ENVELOPE_HZ * SECOND_HZ)
CS_BLOCK = "circuit/cascode_pair.spice"

# Grid of the block fit
ORBIT_DBM = -3.0
GRID_MARGIN = 1.3
GRID_STEPS = 12

# A fit with scaled regressors worse than this can't separate the six terms
MOST_CONDITION = 100.0
FEWEST_POINTS = 30
FEWEST_LEVELS = 5

# Network nodes, p side first
GATES = ("xdut.gate_p", "xdut.gate_n")
DRAINS = ("xdut.source_p", "xdut.source_n")
OUTPUT = "rf_out"


class FitError(ValueError):
    """Points from which the six coefficients can't be had."""


@dataclass
class Fit:
    coefficients: dict
    sigma: dict
    condition: float
    residual_rms: float
    residual_max: float
    points: int
    spans: tuple = (0.0, 0.0)


def regressors(vgs, vds):
    return np.column_stack([vgs, vgs**2, vgs**3, vds, vds**2, vgs * vds])


def fit(vgs, vds, current, most_condition=MOST_CONDITION):
    """Least-squares fit of the six terms to a drain current deviation over (v_gs, v_ds) deviations.

    The condition number is that of the regressors scaled to unit length, so
    it measures how well the points separate the terms, not their units. A
    thin orbit, where v_ds follows v_gs, is refused because only combinations
    of g_m2, g_md and g_d2 are set by it.
    """
    try:
        vgs, vds, current = (np.asarray(values, float).ravel() for values in (vgs, vds, current))
    except (TypeError, ValueError) as error:
        raise FitError(f"the points are not numbers: {error}") from None
    if not len(vgs) == len(vds) == len(current):
        raise FitError(f"{len(vgs)} v_gs, {len(vds)} v_ds and {len(current)} current values")
    if len(current) < FEWEST_POINTS:
        raise FitError(f"{len(current)} points, fewer than {FEWEST_POINTS}")
    if not (np.all(np.isfinite(vgs)) and np.all(np.isfinite(vds)) and np.all(np.isfinite(current))):
        raise FitError("a point is not finite")
    levels = min(len(np.unique(np.round(vgs, 9))), len(np.unique(np.round(vds, 9))))
    if levels < FEWEST_LEVELS:
        raise FitError(f"only {levels} distinct levels on one axis, fewer than {FEWEST_LEVELS}")

    # Judge the spread before fitting
    matrix = regressors(vgs, vds)
    scale = np.linalg.norm(matrix, axis=0)
    if np.any(scale == 0):
        raise FitError("a term is zero at every point")
    condition = float(np.linalg.cond(matrix / scale))
    if not condition <= most_condition:
        raise FitError(f"condition number {condition:.4g} above {most_condition:g}: the points do not separate the six terms")

    # Fit, then the uncertainty of each term
    solution, _, rank, _ = np.linalg.lstsq(matrix, current, rcond=None)
    if rank < len(TERMS):
        raise FitError(f"the regressors have rank {rank}")
    residual = current - matrix @ solution
    variance = float(residual @ residual) / max(len(current) - len(TERMS), 1)
    covariance = variance * np.linalg.inv(matrix.T @ matrix)
    return Fit(dict(zip(TERMS, map(float, solution))), dict(zip(TERMS, map(float, np.sqrt(np.diag(covariance))))),
               condition, float(np.sqrt(np.mean(residual**2))), float(np.max(np.abs(residual))), len(current),
               (float(np.max(np.abs(vgs))), float(np.max(np.abs(vds)))))


# Network around the CS pair

@dataclass
class Network:
    """Bias point and the closed-loop responses of the whole amplifier, p side.

    source[f] holds the response to 1 V of source EMF and probe[f] that to
    1 A injected into the p-side CS drain, each a dict of node phasors.
    """

    vgs0: float
    vds0: float
    source: dict = field(default_factory=dict)
    probe: dict = field(default_factory=dict)


BANDS = ((CENTRE_HZ - 10e6, CENTRE_HZ + 10e6), (ENVELOPE_HZ / 2, 3 * ENVELOPE_HZ / 2), (SECOND_HZ - 20e6, SECOND_HZ + 20e6))


def network_deck(setup):
    nodes = [*GATES, *DRAINS, OUTPUT]
    lines = [
        "* network: the amplifier around the CS pair, linearised at its bias",
        setup.includes(),
        "",
        AMPLIFIER,
        "* Source EMF behind 50 ohm, 50 ohm load, and a current probe at the p-side CS drain",
        "vsource emf 0 dc 0 ac 1",
        "rsource emf rf_in 50",
        "rload rf_out 0 50",
        f"iprobe 0 {DRAINS[0]} dc 0 ac 0",
        "",
        ".control",
        *([f"alter iset dc = {setup.iref!r}"] if setup.iref is not None else []),
        "save " + " ".join(f"v({node})" for node in nodes),
        "op",
        "write network_op.raw",
    ]
    for name, settings in (("source", ()), ("probe", ("alter vsource ac = 0", "alter iprobe ac = 1"))):
        lines += list(settings)
        for index, (low, high) in enumerate(BANDS):
            # ngspice's lin sweep of two points leaves out the stop frequency, so sweep three
            lines += [f"ac lin 3 {low!r} {high!r}", f"write network_{name}_{index}.raw", "destroy all"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def network(setup):
    """Bias point and responses at the carrier, the envelope and 2f0 from the whole amplifier."""
    deck = setup.folder / "network.sp"
    deck.write_text(network_deck(setup))
    run_batch(deck, setup.folder, setup.environment)
    operating = rawfile.read_plot(setup.folder / "network_op.raw")
    found = Network(float(operating[GATES[0]].real[0]), float(operating[DRAINS[0]].real[0]))
    for name in ("source", "probe"):
        for index, (low, high) in enumerate(BANDS):
            plot = rawfile.read_plot(setup.folder / f"network_{name}_{index}.raw", "ac")
            frequency = plot.scale.real
            centre = (low + high) / 2
            at = int(np.argmin(np.abs(frequency - centre)))
            if abs(frequency[at] - centre) > 1.0:
                raise MeasurementError(f"the AC run has no point at {centre:.6g} Hz")
            getattr(found, name)[centre] = {node: complex(plot[node][at]) for node in (*GATES, *DRAINS, OUTPUT)}
    return found


def modal(responses, frequency, nodes, mode):
    """The response at one node of the p side to a unit current into both drains (common) or into p and out of n (differential).

    With unit current into the p drain alone, the p node holds Z11 and the n
    node Z21, so the common mode is Z11 + Z21 and the differential Z11 - Z21.
    The output is a single node, and the differential drive gives it twice
    the p drain's response, the n drain's being its negative.
    """
    if isinstance(nodes, str):
        return 2 * responses[frequency][nodes] if mode == "differential" else 0j
    first, second = (responses[frequency][node] for node in nodes)
    return first + second if mode == "common" else first - second


# CS block

@dataclass
class Block:
    vgs: np.ndarray
    vds: np.ndarray
    current: np.ndarray
    current0: float
    gm: float
    gds: float
    width_um: float


def cs_half(root):
    """The p side's CS instances of the schematic, renamed onto nodes d and g."""
    text = (root / CS_BLOCK).read_text()
    lines = re.findall(r"^(xcs_p\d+)\s+source_p\s+gate_p\s+vss\s+vss\s+(sky130_fd_pr__nfet_01v8\b.*)$", text, re.M)
    if not lines:
        raise kit.SetupError(f"{CS_BLOCK} has no p-side CS instance (xcs_pN source_p gate_p vss vss sky130_fd_pr__nfet_01v8)")
    width = 0.0
    for _, device in lines:
        match = re.search(r"\bw\s*=\s*([0-9.eE+-]+)", device)
        if not match:
            raise kit.SetupError(f"{CS_BLOCK}: a CS instance has no w")
        width += float(match[1])
    return [f"{name} d g 0 0 {device}" for name, device in lines], width


def block_deck(setup, instances, network, spans):
    vgs0, vds0 = network.vgs0, network.vds0
    step_gs, step_ds = spans[0] / GRID_STEPS, spans[1] / GRID_STEPS
    lines = [
        "* block: one CS half on its own at the amplifier's bias",
        f'.include "{setup.header}"',
        *instances,
        f"vgate g 0 dc {vgs0!r}",
        f"vdrain d 0 dc {vds0!r}",
        ".control",
        "op",
        "let id0 = -i(vdrain)",
        "let gm_total = 0",
        "let gds_total = 0",
    ]
    for instance in instances:
        name = instance.split()[0]
        lines += [f"let gm_total = gm_total + @m.{name}.msky130_fd_pr__nfet_01v8[gm]",
                  f"let gds_total = gds_total + @m.{name}.msky130_fd_pr__nfet_01v8[gds]"]
    lines += ['echo "block_bias $&id0 $&gm_total $&gds_total"', "save i(vdrain)"]
    for index in range(-GRID_STEPS, GRID_STEPS + 1):
        vds = vds0 + index * step_ds
        lines += [f"alter vdrain dc = {vds!r}",
                  f"dc vgate {vgs0 - spans[0]!r} {vgs0 + spans[0] + step_gs / 2!r} {step_gs!r}",
                  f"write block_{index + GRID_STEPS}.raw", "destroy all"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def block(setup, network, spans, root=None):
    """Drain current of one CS half over a (v_gs, v_ds) grid of these half-widths around the bias."""
    instances, width = cs_half(root or setup.root)
    deck = setup.folder / "block.sp"
    deck.write_text(block_deck(setup, instances, network, spans))
    log = run_batch(deck, setup.folder, setup.environment)
    found = re.findall(r"^block_bias\s+(\S+)\s+(\S+)\s+(\S+)", log, re.M)
    if not found:
        raise MeasurementError(f"the block run printed no bias (see {deck.with_suffix('.log')})")
    current0, gm, gds = map(float, found[-1])
    vgs, vds, current = [], [], []
    for index in range(2 * GRID_STEPS + 1):
        plot = rawfile.read_plot(setup.folder / f"block_{index}.raw", "dc")
        vgs.append(plot.scale.real - network.vgs0)
        vds.append(np.full(len(plot.scale), (index - GRID_STEPS) * spans[1] / GRID_STEPS))
        current.append(-plot["i(vdrain)"].real)
    return Block(np.concatenate(vgs), np.concatenate(vds), np.concatenate(current), current0, gm, gds, width)


# Model parameters

def orbit_spans(network, pout_dbm=ORBIT_DBM):
    """Peak v_gs and v_ds deviations of the linear orbit at this output per tone, two tones in phase."""
    carrier = network.source[CENTRE_HZ]
    output_volts = math.sqrt(2 * tones.LOAD_OHM * 1e-3 * 10 ** (pout_dbm / 10))
    emf = output_volts / abs(carrier[OUTPUT])
    return 2 * emf * abs(carrier[GATES[0]]), 2 * emf * abs(carrier[DRAINS[0]])


def open_network(network, gm, gds):
    """The network with the CS pair's small-signal current taken out, at each band.

    The AC runs see the CS devices' own g_m and g_ds in the loop. Removing
    them leaves what the model's drain current works into: Z = G / (1 - k.G)
    for a unit drain injection G and H = G_e + Z k.G_e for the source, with
    k = (g_m, g_ds) of one half.
    """
    found = {}
    for frequency, mode, band in ((CENTRE_HZ, "differential", "carrier"), (ENVELOPE_HZ, "common", "envelope"),
                                  (SECOND_HZ, "common", "second")):
        gate, drain, out = (modal(network.probe, frequency, nodes, mode) for nodes in (GATES, DRAINS, OUTPUT))
        loop = gm * gate + gds * drain
        found[band] = {"gate": gate / (1 - loop), "drain": drain / (1 - loop), "out": out / (1 - loop)}
        if band == "carrier":
            source = network.source[frequency]
            drive = gm * source[GATES[0]] + gds * source[DRAINS[0]]
            found["source"] = {"gate": source[GATES[0]] + found[band]["gate"] * drive,
                               "drain": source[DRAINS[0]] + found[band]["drain"] * drive,
                               "out": source[OUTPUT] + found[band]["out"] * drive}
    return found


def split_response(frequency):
    """Low-pass (two equal real poles at SPLIT_HZ) and its complement at a frequency, as in the model."""
    low = 1 / (1 + 1j * frequency / SPLIT_HZ) ** 2
    return low, 1 - low


def band_shape(frequency, centre):
    """Weights of R and X in a model load at a frequency: (R + X) - 2X / (1 + jf/f_band), which is R + jX at the centre."""
    lag = 1 / (1 + 1j * frequency / centre)
    return 1.0, 1 - 2 * lag


def common_branches(at_envelope, at_second):
    """The low and high branches, each R + jX at its own band centre, that give these common-mode loads.

    Each branch acts on its share of the current and realises R + jX only at
    its centre, so the two bands leak into each other a little, and the four
    values are solved together to meet both loads exactly.
    """
    rows, targets = [], []
    for frequency, target in ((ENVELOPE_HZ, at_envelope), (SECOND_HZ, at_second)):
        low, high = split_response(frequency)
        terms = [low * weight for weight in band_shape(frequency, ENVELOPE_HZ)]
        terms += [high * weight for weight in band_shape(frequency, SECOND_HZ)]
        rows += [[term.real for term in terms], [term.imag for term in terms]]
        targets += [target.real, target.imag]
    low_re, low_im, high_re, high_im = np.linalg.solve(np.array(rows), np.array(targets))
    return complex(low_re, low_im), complex(high_re, high_im)


def parameters(fit_result, open_loads):
    """The Verilog-A model's parameters."""
    found = dict(fit_result.coefficients)
    found |= {"f_carrier": CENTRE_HZ, "f_envelope": ENVELOPE_HZ, "f_second": SECOND_HZ, "f_split": SPLIT_HZ}
    for node in ("gate", "drain", "out"):
        for band, prefix in (("source", "h"), ("carrier", "z")):
            name = f"{prefix}_{node}" if band == "source" else f"z_{node}_carrier"
            value = open_loads[band][node]
            found[f"{name}_re"], found[f"{name}_im"] = value.real, value.imag
    for node in ("gate", "drain"):
        low, high = common_branches(open_loads["envelope"][node], open_loads["second"][node])
        found |= {f"z_{node}_low_re": low.real, f"z_{node}_low_im": low.imag,
                  f"z_{node}_high_re": high.real, f"z_{node}_high_im": high.imag}
    return found


def model_card(name, values, comment):
    lines = [f"* {comment}", f".model {name} nipdrive_model"]
    lines += [f"+ {key}={value!r}" for key, value in values.items()]
    return "\n".join(lines) + "\n"


@dataclass
class Coefficients:
    network: Network
    block: Block
    fit: Fit
    loads: dict
    values: dict


def characterise(setup, root=None):
    """Network, block grid and fit at the setup's corner."""
    say(f"coeffs: network of the whole amplifier at {setup.corner}")
    found_network = network(setup)
    orbit = orbit_spans(found_network)
    spans = tuple(GRID_MARGIN * value for value in orbit)
    say(f"coeffs: bias v_gs {found_network.vgs0:.4f} V, v_ds {found_network.vds0:.4f} V; {ORBIT_DBM:g} dBm orbit peaks "
        f"{orbit[0] * 1e3:.1f} and {orbit[1] * 1e3:.1f} mV, grid half-widths {spans[0] * 1e3:.1f} and {spans[1] * 1e3:.1f} mV")
    found_block = block(setup, found_network, spans, root)
    centre = (np.abs(found_block.vgs) < 1e-9) & (np.abs(found_block.vds) < 1e-9)
    if not centre.any():
        raise MeasurementError("the block grid has no point at the bias")
    found_fit = fit(found_block.vgs, found_block.vds, found_block.current - found_block.current[centre][0])
    loads = open_network(found_network, found_block.gm, found_block.gds)
    return Coefficients(found_network, found_block, found_fit, loads, parameters(found_fit, loads))


def report(result):
    block_result, fit_result = result.block, result.fit
    say(f"coeffs: block {block_result.current0 * 1e3:.4f} mA in {block_result.width_um:g} um "
        f"({block_result.current0 / block_result.width_um * 1e6:.2f} uA/um), small-signal g_m {block_result.gm * 1e3:.3f} mS, "
        f"g_ds {block_result.gds * 1e3:.4f} mS")
    say(f"coeffs: {fit_result.points} points, condition number {fit_result.condition:.3f}, "
        f"residual {fit_result.residual_rms * 1e6:.3f} uA rms and {fit_result.residual_max * 1e6:.3f} uA at most")
    units = {"gm1": "A/V", "gm2": "A/V^2", "gm3": "A/V^3", "gd1": "A/V", "gd2": "A/V^2", "gmd": "A/V^2"}
    for term in TERMS:
        value, sigma = fit_result.coefficients[term], fit_result.sigma[term]
        say(f"coeffs: {term} {value:+.6e} {units[term]}, sigma {sigma:.2e} ({100 * sigma / abs(value) if value else math.inf:.3f}%)")
    for band in ("source", "carrier", "envelope", "second"):
        text = ", ".join(f"{node} {value.real:+.4g}{value.imag:+.4g}j" for node, value in result.loads[band].items())
        say(f"coeffs: open network, {band}: {text}")


def setup_for(corner_name, temp=None, root=None):
    """A standalone setup at a corner of the limits file, with its temperature replaced if asked."""
    root = root or kit.project_root()
    if temp is None:
        return kit.standalone("coeffs", corner_name, root=root), corner_name
    every = kit.corners(root)
    if corner_name not in every:
        raise kit.SetupError(f"no corner {corner_name!r}; there are {', '.join(every)}")
    label = f"{corner_name}_{temp:g}C"
    return kit.standalone("coeffs", label, root=root, corner=dict(every[corner_name], temp=temp)), label


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nipdrive.coeffs", description="Fit the CS coefficients and the loads of the model.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, help="temperature in C in place of the corner's own")
    parser.add_argument("--output", type=Path, help="model card to write (default build/coeffs/LABEL.spice)")
    options = parser.parse_args(argv)
    try:
        setup, label = setup_for(options.corner, options.temp)
        result = characterise(setup)
        report(result)
        path = options.output or setup.root / "build" / "coeffs" / f"{label}.spice"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(model_card(f"nipdrive_{label}", result.values,
                                   f"made by: make coeffs (python3 -m nipdrive.coeffs), {label}, schematic CS half and schematic amplifier"))
    except (kit.SetupError, FitError, SimulationError, MeasurementError, rawfile.RawFileError, KeyError) as error:
        fail(str(error))
    say(f"coeffs: wrote {path}")


if __name__ == "__main__":
    main()
