"""Verilog-A model against the transistors"""

import argparse
import time
from pathlib import Path

import numpy as np

from . import coeffs, kit, rawfile, records, split, twotone
from .bench import CENTRE_HZ, MeasurementError, ToneBench, fail, say
from .ngspice import SimulationError

OSDI = "build/model.osdi"
MODULE = "nipdrive_model"
SETTLE_S = 10e-9
LEVELS_DBM = (-6.0, -3.0)
WATCHED = ("gate_p", "gate_n", "drain_p", "drain_n")
SWEEP_DBM = (-15.0, -12.0, -9.0, -6.0, -3.0, 0.0)
SWEEP_COLUMNS = ("view", "corner", "pout_target_dbm", "imd3_dbc", "imd3_lower_dbc", "imd3_upper_dbc", "pout_tone_dbm", "pav_tone_dbm",
                 "peak_vgs_mv", "peak_vds_mv", "inside_grid", "circuit", "command")


def deck_text(card, name, f1, f2):
    return "\n".join([
        "* model: the Verilog-A model between a two-tone source and its load",
        f'.include "{card}"',
        "",
        "* The model reads the source EMF at src and gives the load voltage at rf_out",
        f"nmodel src rf_out {' '.join(WATCHED)} {name}",
        "",
        "* Two tones in series, set by alter",
        f"vtone1 src mid dc 0 ac 1 sin(0 0 {f1!r})",
        f"vtone2 mid 0 dc 0 sin(0 0 {f2!r})",
        "",
        ".options reltol=1e-4",
        ".end",
    ]) + "\n"


class ModelBench(ToneBench):
    """The tone bench's measurements on the model deck, with the model's shorter settling."""

    settle = SETTLE_S
    watched = ("v(rf_out)", "v(src)", *(f"v({node})" for node in WATCHED))

    def __init__(self, setup, card, name, f1, f2, label="model"):
        self.card, self.model_name = card, name
        super().__init__(setup, label, f1, f2)

    def deck_text(self, f1, f2):
        return deck_text(self.card, self.model_name, f1, f2)


def write_card(setup, values, label):
    card = setup.folder / "model_card.spice"
    name = f"nipdrive_{label}"
    card.write_text(coeffs.model_card(name, values, f"model card at {label}, from the block fit and the network run in this folder"))
    return card, name


def run_model(setup, card, name, levels=LEVELS_DBM, spacing=twotone.SPACING_HZ):
    """IMD3 of the model at each output per tone, and the largest orbit of the last level."""
    lower, upper = CENTRE_HZ - spacing / 2, CENTRE_HZ + spacing / 2
    duration = twotone.record_duration(spacing)
    found = {}
    for level in levels:
        with ModelBench(setup, card, name, lower, upper, label=f"model_{level:g}dbm".replace("-", "m")) as bench:
            result, available, plot, stop = twotone.converge(bench, lower, upper, duration, level, label=f"model {level:g} dBm")
            window = plot.scale >= stop - duration
            peaks = {node: float(np.max(np.abs(np.asarray(plot[node])[window]))) for node in WATCHED}
        found[level] = {"result": result, "available": available, "peaks": peaks}
    return found


def check_orbit(found, spans):
    """Fail when the model's orbit leaves the grid that its coefficients were fitted on."""
    for level, entry in found.items():
        peaks = entry["peaks"]
        gate, drain = max(peaks["gate_p"], peaks["gate_n"]), max(peaks["drain_p"], peaks["drain_n"])
        say(f"model: orbit at {level:g} dBm reaches {gate * 1e3:.1f} mV of v_gs and {drain * 1e3:.1f} mV of v_ds; "
            f"grid {spans[0] * 1e3:.1f} and {spans[1] * 1e3:.1f} mV")
        if gate > spans[0] or drain > spans[1]:
            raise MeasurementError(f"the model's orbit at {level:g} dBm leaves the fitted grid")


def split_figures(values, level, prefix="imd3"):
    """The model's IMD3 at a linear output per tone, term by term, by third-order Volterra on its own equations."""
    terms, _ = split.imd3(values, level)
    return {f"{prefix}_{term}_dbc": value for term, value in terms.items()}


def predict(setup, level=LEVELS_DBM[0]):
    """The model's IMD3 and its split at one output per tone, fitted and loaded from the setup's own netlist."""
    result = coeffs.characterise(setup)
    card, name = write_card(setup, result.values, setup.corner)
    modelled = run_model(setup, card, name, levels=(level,))
    check_orbit(modelled, result.fit.spans)
    return {"model_imd3_dbc": modelled[level]["result"].worse_dbc, **split_figures(result.values, level, "model")}


def compare(setup):
    started = time.process_time()
    result = coeffs.characterise(setup)
    coeffs.report(result)
    card, name = write_card(setup, result.values, setup.corner)
    modelled = run_model(setup, card, name)
    check_orbit(modelled, result.fit.spans)
    transistors = twotone.measure(setup, LEVELS_DBM[0])
    model_six = modelled[LEVELS_DBM[0]]["result"]
    return {
        "imd3_error_db": abs(model_six.worse_dbc - transistors["imd3_dbc"]),
        "imd3_model_dbc": model_six.worse_dbc,
        "imd3_transistors_dbc": transistors["imd3_dbc"],
        "imd3_m3_dbc": modelled[LEVELS_DBM[1]]["result"].worse_dbc,
        **split_figures(result.values, LEVELS_DBM[0]),
        "model_pout_m3_dbm": modelled[LEVELS_DBM[1]]["result"].tone_dbm,
        "fit_condition": result.fit.condition,
        "fit_residual_ua": result.fit.residual_rms * 1e6,
        "gm3_sigma_pct": 100 * result.fit.sigma["gm3"] / abs(result.fit.coefficients["gm3"]),
        "cpu_s": transistors["cpu_s"] + time.process_time() - started,
    }


def sweep(setup, levels, circuit, command):
    """Rows of the model's IMD3 against output per tone; a level whose orbit leaves the fitted grid is marked, not dropped."""
    result = coeffs.characterise(setup)
    coeffs.report(result)
    card, name = write_card(setup, result.values, setup.corner)
    rows = []
    for level, entry in run_model(setup, card, name, levels).items():
        found, peaks = entry["result"], entry["peaks"]
        gate, drain = max(peaks["gate_p"], peaks["gate_n"]), max(peaks["drain_p"], peaks["drain_n"])
        inside = gate <= result.fit.spans[0] and drain <= result.fit.spans[1]
        rows.append({"view": "model", "corner": setup.corner, "pout_target_dbm": level, "imd3_dbc": found.worse_dbc,
                     "imd3_lower_dbc": found.lower_dbc, "imd3_upper_dbc": found.upper_dbc, "pout_tone_dbm": found.tone_dbm,
                     "pav_tone_dbm": entry["available"], "peak_vgs_mv": 1e3 * gate, "peak_vds_mv": 1e3 * drain,
                     "inside_grid": "yes" if inside else "no", "circuit": circuit, "command": command})
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nipdrive.model", description="IMD3 of the Verilog-A model against the whole amplifier.")
    parser.add_argument("--corner", help="run outside signoff at this corner, in build/nipdrive/model/CORNER")
    parser.add_argument("--view", choices=kit.VIEWS, default="schematic", help="view of the drawn core outside signoff")
    parser.add_argument("--sweep", type=Path, help="with --corner, record the model's IMD3 from -15 to 0 dBm per tone into this CSV")
    options = parser.parse_args(argv)
    try:
        if options.sweep:
            if not options.corner:
                raise ValueError("--sweep needs --corner")
            root = kit.project_root()
            setup = kit.standalone("model_sweep", options.corner, root=root, view=options.view, osdi=[root / OSDI])
            command = f"make model-sweep CORNER={options.corner} VIEW={options.view}"
            rows = sweep(setup, SWEEP_DBM, records.revision(root), command)
            records.write(root / options.sweep, f"{command} (python3 -m nipdrive.model --sweep)", SWEEP_COLUMNS, rows,
                          "model fitted at the corner, inside_grid says whether the orbit stays on the fitted grid",
                          view=f"Verilog-A model, loads from the {options.view} amplifier")
            return
        if options.corner:
            root = kit.project_root()
            setup = kit.standalone("model", options.corner, root=root, view=options.view, osdi=[root / OSDI])
        else:
            setup = kit.from_signoff()
        figures = compare(setup)
    except (kit.SetupError, coeffs.FitError, SimulationError, MeasurementError, rawfile.RawFileError, ValueError, KeyError) as error:
        fail(str(error))
    twotone.report(figures)


if __name__ == "__main__":
    main()
