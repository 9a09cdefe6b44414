"""Run folders, model headers and netlists"""

import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

CONFIGURATION = "signoff/nipdrive.toml"
FIXTURE = "benches/fixture.spice"
AMPLIFIER = "benches/amplifier.spice"
VIEWS = ("schematic", "extracted")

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
    upper_levels: list = None
    iref: float = None

    def __post_init__(self):
        if self.upper_levels is None:
            self.upper_levels = upper_levels(self.root)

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
    """(name, schematic paths, drawn) of every leaf cell that signoff lists for the benches."""
    configuration = _toml(root / CONFIGURATION)
    library = configuration.get("library", {})
    entries = {entry["name"]: entry for entry in configuration.get("cell", [])}
    found = []
    for cell in library.get("cells", []):
        entry = entries.get(cell, {})
        schematic = entry.get("schematic") or library.get("schematic", "circuit/{cell}.spice")
        names = [schematic] if isinstance(schematic, str) else list(schematic)
        drawn = bool(entry.get("layout", library.get("layout", "")))
        found.append((cell, [root / name.format(cell=cell) for name in names], drawn))
    return found


def upper_levels(root):
    """The files that a bench includes above the leaf cells, less the listed cells' own schematics.

    signoff puts the listed cells first and drops a deck's copies of them, so
    these files are never read again after its netlist.
    """
    listed = {path.resolve() for _, paths, _ in leaf_cells(root) for path in paths}
    text = (root / AMPLIFIER).read_text()
    names = re.findall(r"^\.include\s+\$ROOT/(\S+)", text, re.M)
    if not names:
        raise SetupError(f"{AMPLIFIER} includes no file under $ROOT")
    return [root / name for name in [FIXTURE, *names] if (root / name).resolve() not in listed]


def extracted_path(root, cell):
    """The netlist that signoff simulates for a drawn cell: the configuration's extracted one, else Magic's."""
    entries = {entry["name"]: entry for entry in _toml(root / CONFIGURATION).get("cell", [])}
    named = entries.get(cell, {}).get("extracted")
    return root / named if named else root / "build" / "extracted" / f"{cell}.spice"


def netlist_text(root, view="schematic"):
    """The leaf cells as signoff puts them in cells.spice: extracted cells first, then schematics, each file once.

    ngspice keeps the first definition of a subcircuit, so an extracted cell
    stands in for the schematic of the same name that may follow.
    """
    if view not in VIEWS:
        raise SetupError(f"no view {view!r}; there are {', '.join(VIEWS)}")
    extracted, schematic, seen = [], [], set()
    for cell, paths, drawn in leaf_cells(root):
        if view == "extracted" and drawn:
            path = extracted_path(root, cell)
            if not path.is_file():
                raise SetupError(f"{path} does not exist; make extract writes it from the layout")
            extracted.append(path)
            continue
        for path in paths:
            if not path.is_file():
                raise SetupError(f"the schematic {path} of cell {cell} does not exist")
            if path not in seen:
                seen.add(path)
                schematic.append(path)
    return "\n".join([f"* The leaf cells of nipdrive, {view} view", *(path.read_text() for path in extracted + schematic)])


def model_lines(corner, mismatch=False):
    """The kit's model cards for a corner, written out from sky130.lib.spice as signoff does.

    With mismatch the section is the process's _mm one, which turns on the
    kit's mismatch draws.
    """
    folder = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined")
    library = folder / "sky130.lib.spice"
    if not library.is_file():
        raise SetupError(f"{library} not found; is PDK_ROOT set?")
    text = "\n".join(_section(library, corner["process"] + ("_mm" if mismatch else "")))
    res, cap = corner.get("res", "typ"), corner.get("cap", "typ")
    if res != "typ":
        text = text.replace("res_nom", f"res_{res}").replace("cap_nom", f"cap_{cap}")
        text = text.replace("res_typical__cap_typical", f"res_{res}__cap_{cap}")
    return text.split("\n")


def standalone(name, corner_name="tt", netlist=None, root=None, view="schematic", seed=None, iref=None, corner=None, osdi=()):
    """A setup of its own under build/nipdrive/NAME/CORNER (NAME-extracted for that view) for a make target.

    netlist replaces the leaf cells (a copy with a value changed, say). A seed
    (1 or more) draws that mismatch sample and gets a folder seed_N of its
    own. iref (amperes) is the bench reference current for the benches that
    set it, and corner is a corner table (process, vdd, temp, res, cap) for a
    case that the limits file does not list, named corner_name. osdi lists
    compiled Verilog-A files that ngspice loads at start, as signoff's [spice]
    osdi does.
    """
    root = root or project_root()
    if corner is None:
        every = corners(root)
        if corner_name not in every:
            raise SetupError(f"no corner {corner_name!r}; there are {', '.join(every)}")
        corner = every[corner_name]
    elif missing := [key for key in ("process", "vdd", "temp") if key not in corner]:
        raise SetupError(f"corner {corner_name} has no {', '.join(missing)}")
    elif {corner.get("res", "typ"), corner.get("cap", "typ")} - {"typ", "low", "high"}:
        raise SetupError(f"corner {corner_name}: res and cap are each typ, low or high")
    if seed is not None and (not isinstance(seed, int) or seed < 1):
        raise SetupError(f"a mismatch seed is a whole number from 1, not {seed!r}")
    folder = root / "build" / "nipdrive" / (name if view == "schematic" else f"{name}-{view}") / corner_name
    if seed is not None:
        folder = folder / f"seed_{seed}"
    folder.mkdir(parents=True, exist_ok=True)

    # Write models, netlist and start-up file
    header = folder / "header.spice"
    lines = [f"* {corner_name}" + (f", mismatch sample {seed}" if seed is not None else ""),
             *model_lines(corner, seed is not None), f".option seed={seed or 1}", f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    header.write_text("\n".join(lines) + "\n")
    cells = folder / "cells.spice"
    cells.write_text(netlist if netlist is not None else netlist_text(root, view))
    for path in osdi:
        if not Path(path).is_file():
            raise SetupError(f"{path} does not exist; make model compiles it")
    loads = [f"osdi '{Path(path).resolve()}'" for path in osdi]
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT + loads + [f"setcs sourcepath = ( $sourcepath '{root}' )"]) + "\n")

    environment = dict(os.environ) | {"SPICE_USERINIT_DIR": str(folder), "OPENBLAS_NUM_THREADS": "1"}
    return Setup(root, folder, header, cells, corner_name, float(corner["vdd"]), float(corner["temp"]),
                 "" if seed is None else str(seed), environment, iref=iref)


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
