"""Run folders, model headers and netlists"""

import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

CONFIGURATION = "signoff/nipdrive.toml"
UPPER_LEVELS = ("benches/fixture.spice", "circuit/nipdrive_core.spice", "circuit/nipdrive.spice")

# The same start-up lines that signoff gives ngspice
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]


class SetupError(RuntimeError):
    """The run folder, the models or the netlist can't be had."""


@dataclass
class Setup:
    """Where a bench runs and what it includes."""

    root: Path
    folder: Path
    header: Path
    netlist: Path
    corner: str
    vdd: float
    temp: float
    seed: str = ""
    environment: dict = None

    @property
    def upper_levels(self):
        return [self.root / name for name in UPPER_LEVELS]

    def includes(self):
        """The .include lines of a bench deck, models first."""
        paths = [self.header, self.netlist, *self.upper_levels]
        return "\n".join(f'.include "{path}"' for path in paths)


def project_root():
    root = Path.cwd()
    if not (root / "circuit" / "nipdrive.spice").is_file():
        raise SetupError(f"{root} is not the project root (no circuit/nipdrive.spice); run from the root")
    return root


def from_signoff():
    """The setup that signoff hands a command bench or a post script."""
    wanted = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    if missing := [name for name in wanted if not os.environ.get(name)]:
        raise SetupError(f"{', '.join(missing)} not set; signoff sets these for its benches")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(os.environ[name]).is_file():
            raise SetupError(f"{name} names {os.environ[name]}, which does not exist")
    return Setup(
        root=project_root(),
        folder=Path(os.environ["SIGNOFF_DIR"]),
        header=Path(os.environ["SIGNOFF_HEADER"]),
        netlist=Path(os.environ["SIGNOFF_NETLIST"]),
        corner=os.environ["SIGNOFF_CORNER"],
        vdd=float(os.environ["SIGNOFF_VDD"]),
        temp=float(os.environ["SIGNOFF_TEMP"]),
        seed=os.environ.get("SIGNOFF_SEED", ""),
        environment=dict(os.environ),
    )


def corners(root):
    """The corners of the locked limits, by name."""
    configuration = _toml(root / CONFIGURATION)
    found = {}
    for name in [configuration.get("include", "")] + [CONFIGURATION]:
        if name:
            for entry in _toml(root / name).get("corner", []):
                found[entry["name"]] = entry
    if not found:
        raise SetupError(f"no [[corner]] in {CONFIGURATION} or the file it includes")
    return found


def leaf_cells(root):
    """(name, schematic path) of every leaf cell that signoff lists for the benches."""
    library = _toml(root / CONFIGURATION).get("library", {})
    pattern = library.get("schematic", "circuit/{cell}.spice")
    overrides = {entry["name"]: entry.get("schematic") for entry in _toml(root / CONFIGURATION).get("cell", [])}
    return [(cell, root / (overrides.get(cell) or pattern.format(cell=cell))) for cell in library.get("cells", [])]


def netlist_text(root):
    """The leaf cells, each subcircuit once, as signoff puts them in cells.spice."""
    parts, seen = ["* The leaf cells of nipdrive"], set()
    for cell, path in leaf_cells(root):
        if path in seen:
            continue
        if not path.is_file():
            raise SetupError(f"the schematic {path} of cell {cell} does not exist")
        seen.add(path)
        parts.append(path.read_text())
    return "\n".join(parts)


def model_lines(corner):
    """The kit's model cards for a corner, written out from sky130.lib.spice as signoff does."""
    folder = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined")
    library = folder / "sky130.lib.spice"
    if not library.is_file():
        raise SetupError(f"{library} not found; is PDK_ROOT set?")
    text = "\n".join(_section(library, corner["process"]))
    res, cap = corner.get("res", "typ"), corner.get("cap", "typ")
    if res != "typ":
        text = text.replace("res_nom", f"res_{res}").replace("cap_nom", f"cap_{cap}")
        text = text.replace("res_typical__cap_typical", f"res_{res}__cap_{cap}")
    return text.split("\n")


def standalone(name, corner_name="tt", netlist=None, root=None):
    """A setup of its own under build/nipdrive/NAME/CORNER for a make target.

    netlist replaces the leaf cells (a copy with a value changed, say).
    """
    root = root or project_root()
    every = corners(root)
    if corner_name not in every:
        raise SetupError(f"no corner {corner_name!r}; there are {', '.join(every)}")
    corner = every[corner_name]
    folder = root / "build" / "nipdrive" / name / corner_name
    folder.mkdir(parents=True, exist_ok=True)

    # Write models, netlist and start-up file
    header = folder / "header.spice"
    lines = [f"* {corner_name}", *model_lines(corner), ".option seed=1", f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    header.write_text("\n".join(lines) + "\n")
    cells = folder / "cells.spice"
    cells.write_text(netlist if netlist is not None else netlist_text(root))
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT + [f"setcs sourcepath = ( $sourcepath '{root}' )"]) + "\n")

    environment = dict(os.environ) | {"SPICE_USERINIT_DIR": str(folder), "OPENBLAS_NUM_THREADS": "1"}
    return Setup(root, folder, header, cells, corner_name, float(corner["vdd"]), float(corner["temp"]), "", environment)


def _section(path, name):
    match = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", path.read_text(), re.S | re.M)
    if not match:
        raise SetupError(f"{path} has no section {name}")
    for line in match[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from _section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


def _toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise SetupError(f"{path} not found") from None
