"""MOS instances of a SPICE netlist"""

import re
from dataclasses import dataclass

# Kit transistors, called as subcircuits with ports d g s b; other kit devices hold none
KIT_MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+", re.I)
GROUND = {"0", "gnd"}


class NetlistError(ValueError):
    """A netlist that can't be read as far as its transistors go."""


@dataclass
class Subcircuit:
    name: str
    ports: list
    instances: list


@dataclass(frozen=True)
class Transistor:
    path: str
    drain: str
    gate: str
    source: str
    bulk: str


def cards(text):
    """Lines of a SPICE text with continuations joined and comments removed, in lower case."""
    joined = []
    for raw in text.split("\n"):
        line = re.split(r"\s[;$]|^[;$]", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise NetlistError(f"a continuation line opens the text: {raw[:60]!r}")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.strip())
    return [line.lower() for line in joined]


def parse(texts):
    """Subcircuits by name and the top-level instance lines of several texts read as one netlist.

    A subcircuit defined twice keeps its first definition, as in ngspice, so
    an extracted cell placed ahead of its schematic is the one that counts.
    """
    subcircuits, top, current = {}, [], None
    for card in cards("\n".join(texts)):
        words = _words(card)
        if words[0] == ".subckt":
            if current:
                raise NetlistError(f".subckt {words[1]} opens inside {current.name}")
            ports = [word for word in words[2:] if "=" not in word and word != "params:"]
            current = Subcircuit(words[1], ports, [])
        elif words[0] == ".ends":
            if not current:
                raise NetlistError(".ends without .subckt")
            subcircuits.setdefault(current.name, current)
            current = None
        elif words[0][0] in "xm":
            (current.instances if current else top).append(words)
    if current:
        raise NetlistError(f".subckt {current.name} has no .ends")
    return subcircuits, top


def transistors(texts):
    """Every MOS instance below the top level, with its nodes as ngspice names them after flattening."""
    subcircuits, top = parse(texts)
    found = []
    for words in top:
        found += _expand(words, "", {}, subcircuits, 0)
    return found


def _expand(words, prefix, nets, subcircuits, depth):
    if depth > 30:
        raise NetlistError(f"subcircuits nest too deep at {prefix}")
    name, nodes, model = _split(words)
    path = prefix + name
    actual = [node if node in GROUND else nets.get(node, prefix + node) for node in nodes]
    if name.startswith("m") or KIT_MOS.fullmatch(model):
        if len(actual) != 4:
            raise NetlistError(f"transistor {path} has {len(actual)} nodes, not d g s b")
        return [Transistor(path, *actual)]
    if model.startswith("sky130_fd_pr__"):
        return []
    if model not in subcircuits:
        raise NetlistError(f"{path} calls {model}, which is neither in the netlist nor a kit device")
    cell = subcircuits[model]
    if len(cell.ports) != len(actual):
        raise NetlistError(f"{path} gives {len(actual)} nodes to {model}, which has {len(cell.ports)} ports")
    inner = dict(zip(cell.ports, actual))
    found = []
    for child in cell.instances:
        found += _expand(child, f"{path}.", inner, subcircuits, depth + 1)
    return found


def _split(words):
    """Name, nodes and model (or subcircuit) of an instance line."""
    plain = [word for word in words if "=" not in word]
    if words[0].startswith("m"):
        return words[0], plain[1:5], plain[5] if len(plain) > 5 else ""
    if len(plain) < 2:
        raise NetlistError(f"instance {words[0]} names no subcircuit")
    return plain[0], plain[1:-1], plain[-1]


def _words(card):
    # Keep name = value together so that a spaced parameter is not read as a node
    return re.sub(r"\s*=\s*", "=", card).split()
