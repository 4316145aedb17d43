# ------------------------------------------------------------------------------
# netlist.py : subcircuit reader and kit device ratings
# ------------------------------------------------------------------------------

import re
from dataclasses import dataclass


class NetlistError(ValueError):
    """A netlist that cannot be read as the benches need."""


# ------------------------------------------------------------------------------
# Kit device ratings
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Family:
    pattern: str
    terminals: tuple
    pairs: dict

    def matches(self, model):
        return re.fullmatch(self.pattern, model) is not None


def fet(drain_source, gate_source, body_source):
    """Pair limits of a FET from its drain-source, gate-source and body-source ranges.

    Drain and source swap roles in use, so the drain takes the source's gate
    and body limits, and the gate-body pair takes the gate-source limit.
    """
    return {("d", "s"): drain_source,
            ("g", "s"): gate_source, ("g", "d"): gate_source, ("g", "b"): gate_source,
            ("b", "s"): body_source, ("b", "d"): body_source}


# Limits are the "Operating Voltages where SPICE models are valid" of the
# SkyWater SKY130 PDK documentation, section Device Details, in the
# subsection named beside each family.
FAMILIES = (
    # 1.8V NMOS FET, 1.8V low-VT NMOS FET, 1.8V PMOS FET, 1.8V low-VT and high-VT PMOS FET
    Family(r"sky130_fd_pr__[np]fet_01v8(_lvt|_hvt)?", ("d", "g", "s", "b"), fet(1.95, 1.95, 1.95)),
    # 5.0V/10.5V NMOS FET and 5.0V/10.5V PMOS FET
    Family(r"sky130_fd_pr__[np]fet_g5v0d10v5", ("d", "g", "s", "b"), fet(11.0, 5.5, 5.5)),
    # 3.0V native NMOS FET
    Family(r"sky130_fd_pr__nfet_03v3_nvt", ("d", "g", "s", "b"), fet(3.3, 3.3, 3.3)),
    # 5.0V native NMOS FET
    Family(r"sky130_fd_pr__nfet_05v0_nvt", ("d", "g", "s", "b"), fet(5.5, 5.5, 5.5)),
    # MiM Capacitor
    Family(r"sky130_fd_pr__cap_mim_m3_[12]", ("c0", "c1"), {("c0", "c1"): 5.0}),
    # Varactors for c0 to c1; the well to body is the n-well diode of section Diodes
    Family(r"sky130_fd_pr__cap_var_(lvt|hvt)", ("c0", "c1", "b"), {("c0", "c1"): 2.0, ("c1", "b"): 5.0}),
    # P+ and P- poly precision resistors
    Family(r"sky130_fd_pr__res_(high|xhigh)_po(_[0-9]p[0-9]+)?", ("r0", "r1", "b"),
           {("r0", "r1"): 5.0, ("r0", "b"): 5.0, ("r1", "b"): 5.0}),
    # Generic Resistors, poly
    Family(r"sky130_fd_pr__res_generic_po", ("r0", "r1"), {("r0", "r1"): 5.0}),
    # Bipolar (PNP); collector to base is the substrate to n-well diode of section Diodes
    Family(r"sky130_fd_pr__pnp_05v5_\w+", ("c", "b", "e"),
           {("c", "e"): 5.0, ("b", "e"): 5.0, ("c", "b"): 5.0}),
    # Diodes, the junction diodes and the parasitic well diodes alike
    Family(r"sky130_fd_pr__(model__parasitic__)?diode_\w+", ("d0", "d1"), {("d0", "d1"): 5.0}),
)

# The section Device Details gives no figure from a poly resistor's ends to its
# body, nor for the generic poly resistor. Both take the 5.0 V of the poly
# precision resistors, which sit on the same field oxide.

KIT_PREFIX = "sky130_fd_pr__"


def family(model):
    """The rating family of a kit model; an unrated kit model raises."""
    for each in FAMILIES:
        if each.matches(model.lower()):
            return each
    raise NetlistError(f"{model} has no rating")


def rating(model, first, second):
    """Largest voltage allowed between two named terminals of a kit model."""
    pairs = family(model).pairs
    if (first, second) in pairs:
        return pairs[(first, second)]
    if (second, first) in pairs:
        return pairs[(second, first)]
    raise NetlistError(f"{model} has no rating between {first} and {second}")


# ------------------------------------------------------------------------------
# Subcircuits
# ------------------------------------------------------------------------------

def _logical_lines(text):
    lines = []
    for raw in text.split("\n"):
        line = raw.split("$")[0].rstrip() if "$" in raw else raw.rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError("a continuation line comes first")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """{name: (ports, body lines)} of every .subckt in the text, names in lower case."""
    found, current = {}, None
    for line in _logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current:
                raise NetlistError(f"subcircuit {current[0]} is not closed")
            ports = [word.lower() for word in words[2:] if "=" not in word]
            current = (words[1].lower(), ports, [])
        elif keyword == ".ends":
            if not current:
                raise NetlistError(".ends without .subckt")
            found[current[0]] = (current[1], current[2])
            current = None
        elif current:
            current[2].append(line)
    if current:
        raise NetlistError(f"subcircuit {current[0]} is not closed")
    return found


def ports(text, cell):
    table = subcircuits(text)
    if cell.lower() not in table:
        raise NetlistError(f"no subcircuit {cell}")
    return table[cell.lower()][0]


# ------------------------------------------------------------------------------
# Rated devices through the hierarchy
# ------------------------------------------------------------------------------

def devices(text, cell, instance, connections):
    """Every kit device inside one instance, with its rated terminal pairs.

    Returns [(device name, [(node, node, volts), ...])], nodes in lower case,
    where a port of the cell takes the outer node it is connected to. A kit
    device without a rating, or an instance of an unknown cell, raises.
    """
    table = subcircuits(text)
    if cell.lower() not in table:
        raise NetlistError(f"no subcircuit {cell}")
    found = []
    _walk(table, cell.lower(), instance.lower(), [node.lower() for node in connections], found)
    return found


def _element(words):
    """(model, terminal nodes) of a line, or None for an element without a kit model."""
    if words[0][0].lower() == "x":
        return words[-1].lower(), words[1:-1]
    for index, word in enumerate(words[1:], start=1):
        if word.lower().startswith(KIT_PREFIX):
            return word.lower(), words[1:index]
    return None


def _walk(table, cell, prefix, connections, found):
    ports_of_cell, body = table[cell]
    if len(ports_of_cell) != len(connections):
        raise NetlistError(f"{prefix} connects {len(connections)} nodes to {cell}, "
                           f"which has {len(ports_of_cell)} ports")
    outer = dict(zip(ports_of_cell, connections))

    def node(name):
        name = name.lower()
        if name in ("0", "gnd"):
            return "0"
        return outer.get(name, f"{prefix}.{name}")

    for line in body:
        words = [word for word in line.split() if "=" not in word]
        if words[0].startswith("."):
            continue
        element = _element(words)
        if element is None:
            continue
        model, nodes = element
        name = f"{prefix}.{words[0].lower()}"
        if model in table:
            _walk(table, model, name, [node(each) for each in nodes], found)
            continue
        if not model.startswith(KIT_PREFIX):
            raise NetlistError(f"{name} instantiates {model}, which is neither a cell nor a kit device")
        rated = family(model)
        if len(nodes) != len(rated.terminals):
            raise NetlistError(f"{name} has {len(nodes)} terminals, {model} has {len(rated.terminals)}")
        terminal = dict(zip(rated.terminals, (node(each) for each in nodes)))
        pairs = [(terminal[first], terminal[second], volts) for (first, second), volts in rated.pairs.items()]
        found.append((name, pairs))
