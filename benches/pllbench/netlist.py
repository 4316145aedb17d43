# ------------------------------------------------------------------------------
# netlist.py : subcircuit reader for device terminal lists
# ------------------------------------------------------------------------------

import re

# Largest voltage on any terminal pair, by kit device family
RATINGS = (
    (re.compile(r"sky130_fd_pr__[np]fet_g5v0d10v5$"), 5.5),
    (re.compile(r"sky130_fd_pr__nfet_05v0_nvt$"), 5.5),
    (re.compile(r"sky130_fd_pr__nfet_03v3_nvt$"), 3.63),
    (re.compile(r"sky130_fd_pr__[np]fet_01v8(_lvt|_hvt)?$"), 1.98),
    (re.compile(r"sky130_fd_pr__cap_var_(lvt|hvt)$"), 1.98),
)

TERMINALS = {"fet": 4, "cap_var": 3}


class NetlistError(ValueError):
    """A netlist that cannot be read as the benches need."""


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


def rating(model):
    for pattern, volts in RATINGS:
        if pattern.match(model):
            return volts
    return None


def devices(text, cell, instance, connections):
    """Rated kit devices inside one instance, with the ngspice names of their nodes.

    Returns [(device name, rating, [node, ...])], nodes in lower case, where a
    port of the cell takes the outer node it is connected to.
    """
    table = subcircuits(text)
    if cell.lower() not in table:
        raise NetlistError(f"no subcircuit {cell}")
    found = []
    _walk(table, cell.lower(), instance.lower(), [node.lower() for node in connections], found)
    return found


def _walk(table, cell, prefix, connections, found):
    ports, body = table[cell]
    if len(ports) != len(connections):
        raise NetlistError(f"{prefix} connects {len(connections)} nodes to {cell}, which has {len(ports)} ports")
    outer = dict(zip(ports, connections))

    def node(name):
        name = name.lower()
        if name in ("0", "gnd"):
            return "0"
        return outer.get(name, f"{prefix}.{name}")

    for line in body:
        words = [word for word in line.split() if "=" not in word]
        if not words[0].lower().startswith("x"):
            continue
        model = words[-1].lower()
        nodes = words[1:-1]
        if model in table:
            _walk(table, model, f"{prefix}.{words[0].lower()}", [node(each) for each in nodes], found)
            continue
        volts = rating(model)
        if volts is None:
            continue
        count = TERMINALS["cap_var"] if "cap_var" in model else TERMINALS["fet"]
        if len(nodes) != count:
            raise NetlistError(f"{prefix}.{words[0]} has {len(nodes)} terminals, not {count}")
        found.append((f"{prefix}.{words[0].lower()}", volts, [node(each) for each in nodes]))
