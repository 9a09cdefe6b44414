"""Idle bench on a resistance-and-capacitance extraction of the core"""

import argparse
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import kit, records
from .bench import fail, say

CELL = "nipdrive_core"
FOLDER = "build/rc-idle"
CONFIGURATION = f"{FOLDER}/nipdrive_rc.toml"
OUTPUT = "doc/data/rc_idle.csv"
FIGURES = ("power_mw", "ratio_p", "ratio_n", "vds_error_mv", "iref_headroom_v")
COLUMNS = ("corner", *FIGURES, "rows_missed", "status")

# The resistive core has some 11,000 resistors, and the idle bench at its 20 ps step ran past 70 minutes
# of CPU a corner on it. The record takes DC averages only, so its copy of the deck steps at most 1 ns
# and its run gets a longer time limit.
BENCH_MINUTES = 120
TIMEOUT_S = (BENCH_MINUTES + 10) * 60
DECK = f"{FOLDER}/idle_rc.sp"
IDLE_STEP = "tran 20p 2.5u 0 20p"
RC_STEP = "tran 1n 2.5u 0 1n"

SUMMARY = re.compile(r"^idle (\w+): (.*)$", re.M)
ROW = re.compile(r"^row (\w+), (.+?): .* at (\w+)$", re.M)


def rc_configuration(text):
    """signoff/nipdrive.toml with the core's parasitics set to "rc", its extracted key dropped, and the idle bench given BENCH_MINUTES."""
    blocks = re.split(r"(?m)^(?=\[)", text)
    changed = timed = 0
    for index, block in enumerate(blocks):
        if block.startswith("[[cell]]") and re.search(rf'(?m)^name = "{CELL}"$', block):
            block, count = re.subn(r'(?m)^parasitics = "c"$', 'parasitics = "rc"', block)

            # Drop the merged netlist, which signoff would simulate in place of the resistive extraction
            block = re.sub(r"(?m)^extracted = .*\n", "", block)
            blocks[index], changed = block, changed + count
        elif block.startswith("[[bench]]") and re.search(r'(?m)^name = "idle"$', block) and "minutes" not in block:
            block, decks = re.subn(r'(?m)^deck = "benches/idle.sp"$', f'deck = "{DECK}"', block)
            if decks != 1:
                raise ValueError(f"the idle [[bench]] of {kit.CONFIGURATION} has no deck = \"benches/idle.sp\"")
            blocks[index], timed = block.rstrip("\n") + f"\nminutes = {BENCH_MINUTES}\n\n", timed + 1
    if changed != 1 or timed != 1:
        raise ValueError(f'expected one parasitics = "c" in the [[cell]] of {CELL} and one idle [[bench]] without minutes, '
                         f"found {changed} and {timed}")
    return "".join(blocks)


def rc_deck(text):
    """benches/idle.sp with its maximum step raised for the DC record."""
    if text.count(IDLE_STEP) != 1:
        raise ValueError(f"benches/idle.sp has no single '{IDLE_STEP}'")
    return text.replace(IDLE_STEP, RC_STEP)


def write_configuration(root):
    source = root / kit.CONFIGURATION
    path = root / CONFIGURATION
    path.parent.mkdir(parents=True, exist_ok=True)
    (root / DECK).write_text(rc_deck((root / "benches" / "idle.sp").read_text()))
    heading = (f"# made by: make rc-idle, a copy of {kit.CONFIGURATION} with parasitics = \"rc\" and no extracted key on {CELL} "
               f"and the idle bench from {DECK} ('{RC_STEP}') with minutes = {BENCH_MINUTES}\n")
    path.write_text(heading + rc_configuration(source.read_text()))
    say(f"rc-idle: wrote {path}")
    return path


def parse(output, corner):
    """The figures and the missed rows of one corner from signoff sim's printout."""
    figures = {}
    for found in SUMMARY.finditer(output):
        if found[1] != corner:
            continue
        pairs = [pair.partition("=") for pair in found[2].split(", ")]
        if not all(equals for _, equals, _ in pairs):
            raise ValueError(f"idle at {corner}: {found[2][:300]}")
        figures |= {name.strip(): float(value) for name, _, value in pairs}
    if missing := [name for name in FIGURES if name not in figures]:
        reason = next((found[2] for found in SUMMARY.finditer(output) if found[1] == corner), output.strip()[-300:])
        raise ValueError(f"no {', '.join(missing)} at {corner}: {reason}")
    verdicts = [(found[1], found[2]) for found in ROW.finditer(output) if found[3] == corner]
    if not verdicts:
        raise ValueError(f"signoff judged no row at {corner}")
    missed = [name for name, verdict in verdicts if not verdict.startswith("met")]
    return {name: figures[name] for name in FIGURES} | {"rows_missed": " ".join(missed) or "none"}


def run_corner(root, configuration, corner):
    out = root / FOLDER / "signoff" / corner
    command = ["signoff", "sim", str(configuration.relative_to(root)), "idle", "--corner", corner, "--samples", "0", "-j", "1",
               "--out", str(out.relative_to(root))]
    say(f"rc-idle: {' '.join(command)}")
    done = subprocess.run(command, cwd=root, capture_output=True, text=True, timeout=TIMEOUT_S)
    (root / FOLDER / f"{corner}.log").write_text(done.stdout + done.stderr)
    row = parse(done.stdout, corner)
    if done.returncode != 0 and row["rows_missed"] == "none":
        raise ValueError(f"signoff sim exited with {done.returncode} at {corner}: {(done.stdout + done.stderr).strip()[-300:]}")
    say(f"rc-idle: {corner} done, rows missed: {row['rows_missed']}")
    return row


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nipdrive.rcidle",
                                     description="The idle bench at every corner with the core extracted with resistance and capacitance.")
    parser.add_argument("--corners", nargs="+", help="default: every corner of the limits file")
    parser.add_argument("--jobs", type=int, default=2, help="corners at once, one ngspice each")
    parser.add_argument("--output", default=OUTPUT)
    options = parser.parse_args(argv)
    try:
        root = kit.project_root()
        corners = options.corners or list(kit.corners(root))
        configuration = write_configuration(root)
        circuit = records.revision(root)
        with ThreadPoolExecutor(max_workers=options.jobs) as pool:
            futures = {corner: pool.submit(records.attempt, f"rc-idle {corner}", {"corner": corner},
                                           lambda corner=corner: run_corner(root, configuration, corner))
                       for corner in corners}
            rows = [futures[corner].result() for corner in corners]
        command = (f"make rc-idle (python3 -m nipdrive.rcidle, signoff sim {CONFIGURATION} idle --corner CORNER --samples 0 -j 1 "
                   f"at {' '.join(corners)}, benches/idle.sp at '{RC_STEP}')")
        records.write(root / options.output, command, COLUMNS, rows, "rows_missed lists the idle rows that signoff judged missed",
                      circuit, view=f"{CELL} extracted with resistance and capacitance")
    except (kit.SetupError, OSError, ValueError) as error:
        fail(str(error))
    failed = [row["corner"] for row in rows if row["status"] != "ok"]
    missed = [f"{row['corner']} ({row['rows_missed']})" for row in rows if row["status"] == "ok" and row["rows_missed"] != "none"]
    if failed or missed:
        fail("; ".join(part for part in (f"failed at {', '.join(failed)}" if failed else "",
                                         f"rows missed at {', '.join(missed)}" if missed else "") if part))


if __name__ == "__main__":
    main()
