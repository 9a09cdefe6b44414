"""Parallel fingers of an extracted netlist merged"""

import argparse
import re
import sys
from pathlib import Path

KIT = "sky130_fd_pr__"
MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+")
SIZES = ("w", "l", "ad", "as", "pd", "ps")
MULTIPLIERS = ("m", "mult")

# Parameters that belong to the drain or the source, which travel with their net when a finger is flipped
SIDES = (("ad", "as"), ("pd", "ps"), ("nrd", "nrs"))
SIDED = {name for pair in SIDES for name in pair}

NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*", re.I)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
         "a": 1e-18}


class NetlistError(ValueError):
    """A line that the merge can't read."""


class Card:
    """One statement: its lines as written, the line number it starts on, and its words in lower case."""

    def __init__(self, number, line):
        self.number = number
        self.lines = [line]

    def extend(self, line):
        self.lines.append(line)

    @property
    def words(self):
        joined = " ".join([self.lines[0]] + [line.strip()[1:] for line in self.lines[1:]])
        return re.sub(r"\s*=\s*", "=", joined.strip()).lower().split()

    @property
    def text(self):
        return "\n".join(self.lines)


def value(text, where):
    """A SPICE number with its scale suffix, as a float."""
    found = NUMBER.fullmatch(text)
    if not found:
        raise NetlistError(f"{where}: {text!r} is not a number")
    return float(found[1]) * SCALE.get((found[2] or "").lower(), 1.0)


def read_cards(text):
    """Statements of a netlist, with continuation lines joined to the line they continue."""
    cards = []
    for number, line in enumerate(text.split("\n"), 1):
        stripped = line.strip()
        if stripped.startswith("+"):
            if not cards or not cards[-1].lines[0].strip() or cards[-1].lines[0].lstrip().startswith("*"):
                raise NetlistError(f"line {number}: a continuation that follows no statement")
            cards[-1].extend(line)
        else:
            cards.append(Card(number, line))
    return cards


def instance(card):
    """Name, nodes, device and parameters of an X line."""
    where = f"line {card.number}"
    words = card.words
    positional, parameters = [], {}
    for word in words[1:]:
        if "=" in word:
            name, _, text = word.partition("=")
            if not name or not text:
                raise NetlistError(f"{where}: parameter {word!r} has no name or no value")
            if name in parameters:
                raise NetlistError(f"{where}: {name} is given twice")
            parameters[name] = value(text, f"{where}, {name}")
        elif parameters:
            raise NetlistError(f"{where}: {word!r} follows the parameters")
        else:
            positional.append(word)
    if len(positional) < 3:
        raise NetlistError(f"{where}: {words[0]} has fewer than two nodes and a device")
    device = positional[-1]
    if not device.startswith(KIT):
        raise NetlistError(f"{where}: {words[0]} calls {device}, which is not a kit device")
    return words[0], positional[:-1], device, parameters


def finger_key(card):
    """What two fingers must share to be one instance, or None for a line kept as written.

    The drain and source are compared as an unordered pair of (net, area,
    perimeter), so a finger written with drain and source swapped joins the
    others only if its areas and perimeters swap with its nets.
    """
    where = f"line {card.number}"
    name, nodes, device, parameters = instance(card)
    if not MOS.fullmatch(device):
        return None
    if len(nodes) != 4:
        raise NetlistError(f"{where}: transistor {name} has {len(nodes)} nodes, not d g s b")
    if missing := [size for size in SIZES if size not in parameters]:
        raise NetlistError(f"{where}: transistor {name} gives no {', '.join(missing)}")
    if any(multiplier in parameters for multiplier in MULTIPLIERS):
        return None
    drain, gate, source, body = nodes
    drain_side = (drain, *(parameters.get(pair[0]) for pair in SIDES))
    source_side = (source, *(parameters.get(pair[1]) for pair in SIDES))
    shared = tuple(sorted((key, number) for key, number in parameters.items() if key not in SIDED))
    return device, gate, body, tuple(sorted((drain_side, source_side), key=repr)), shared


def check(card, state):
    """Refuse a statement outside the flat subcircuit that extraction writes; return its finger key."""
    where = f"line {card.number}"
    words = card.words
    if not words or card.lines[0].lstrip().startswith("*"):
        return None
    first = words[0]
    if first == ".subckt":
        if state["opened"]:
            raise NetlistError(f"{where}: a second .subckt")
        if len(words) < 2:
            raise NetlistError(f"{where}: .subckt names no cell")
        state["opened"] = words[1]
        return None
    if not state["opened"] or state["closed"]:
        if first == ".end" and state["closed"]:
            return None
        raise NetlistError(f"{where}: {first} stands outside the subcircuit")
    if first == ".ends":
        if len(words) > 1 and words[1] != state["opened"]:
            raise NetlistError(f"{where}: .ends {words[1]} closes {state['opened']}")
        state["closed"] = True
        return None
    if first[0] == "x":
        return finger_key(card)
    if first[0] in "crd":
        if len(words) < 4:
            raise NetlistError(f"{where}: {first} has no two nodes and a value")
        if first[0] in "cr":
            value(words[3], f"{where}, {first}")
        return None
    raise NetlistError(f"{where}: can't read {card.lines[0].strip()[:60]!r}")


def merge(text):
    """The netlist with each set of parallel identical fingers as one instance, and counts before and after."""
    cards = read_cards(text)
    state = {"opened": "", "closed": False}
    keys = [check(card, state) for card in cards]
    if not state["opened"]:
        raise NetlistError("no .subckt")
    if not state["closed"]:
        raise NetlistError(f".subckt {state['opened']} has no .ends; the file may be cut short")

    # Group the fingers, first one first
    groups = {}
    for index, key in enumerate(keys):
        if key is not None:
            groups.setdefault(key, []).append(index)
    leaders = {members[0]: len(members) for members in groups.values()}
    followers = {index for members in groups.values() for index in members[1:]}

    # Write the first finger of each set with its count
    lines = []
    for index, card in enumerate(cards):
        if index in followers:
            continue
        count = leaders.get(index, 1)
        text = card.text
        if count > 1:
            text = f"{text} m={count} mult={count}"
        lines.append(text)
    fingers = sum(len(members) for members in groups.values())
    return "\n".join(lines), fingers, len(groups)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nipdrive.merge",
                                     description="Merge the parallel identical fingers of Magic's flat netlist into instances "
                                                 "with m and mult.")
    parser.add_argument("source", type=Path, help="Magic's netlist")
    parser.add_argument("target", type=Path, help="the merged netlist")
    options = parser.parse_args(argv)

    # Drop an old result first, so that a failed merge leaves nothing to simulate
    options.target.unlink(missing_ok=True)
    try:
        merged, fingers, instances = merge(options.source.read_text())
    except (OSError, UnicodeDecodeError, NetlistError) as error:
        print(f"merge: {options.source}: {error}", file=sys.stderr, flush=True)
        raise SystemExit(1)

    heading = [f"* Generated by python3 -m nipdrive.merge {options.source} {options.target}, from {options.source}; do not edit",
               f"* {fingers} transistors as {instances} instances, parallel identical fingers given m = mult = N"]
    options.target.parent.mkdir(parents=True, exist_ok=True)
    partial = options.target.with_name(options.target.name + ".partial")
    partial.write_text("\n".join(heading) + "\n" + merged.rstrip("\n") + "\n")
    partial.replace(options.target)
    print(f"merge: {fingers} transistors as {instances} instances, wrote {options.target}", flush=True)


if __name__ == "__main__":
    main()
