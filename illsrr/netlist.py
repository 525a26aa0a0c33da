"""Hierarchical SPICE netlist walk, to find the terminals of every HBT."""

import re

# kit HBTs, whose first three nodes are collector, base and emitter
HBT = r"npn13g2[lv]?(_5t)?"

# other kit devices that a netlist may instantiate; standard cells go by their prefix
KIT_DEVICES = {
    "sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos", "sg13_hv_svaricap",
    "rppd", "rsil", "rhigh", "rparasitic", "cap_cmim", "cap_rfcmim", "cparasitic",
    "ntap1", "ptap1", "dantenna", "dpantenna", "ddnwpsub", "dpwdnw", "isolbox", "pnpmpa",
    "schottky_nbl1",
}
STANDARD_CELL = "sg13g2_"


class NetlistError(Exception):
    pass


def _lines(text):
    """Logical lines: continuations joined, comments and inline comments dropped."""
    joined = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not joined:
                raise NetlistError("continuation with no line before it")
            joined[-1] += " " + line.lstrip()[1:]
        else:
            joined.append(line.strip())
    return joined


def parse(texts):
    """Subcircuits (name: (ports, instances)) and top-level instances of several files."""
    subckts = {}
    top = []
    current = None
    for text in texts:
        for line in _lines(text):
            words = line.lower().split()
            if words[0] == ".subckt":
                ports = [w for w in words[2:] if "=" not in w]
                current = (words[1], ports, [])
                continue
            if words[0] == ".ends":
                if current is None:
                    raise NetlistError(".ends with no .subckt")
                subckts[current[0]] = (current[1], current[2])
                current = None
                continue
            if words[0].startswith("x"):
                nodes = [w for w in words[1:] if "=" not in w]
                instance = (words[0], nodes[:-1], nodes[-1])
                (current[2] if current else top).append(instance)
    return subckts, top


def hbt_terminals(texts):
    """(instance, collector, emitter) of every npn13G2, as ngspice names them.

    An instance of a cell that is neither a subcircuit of the texts nor a kit device fails,
    so that no HBT can hide in a cell that was not read.
    """
    subckts, top = parse(texts)
    found = []

    def walk(instances, prefix, mapping):
        for name, nodes, cell in instances:
            actual = [mapping.get(node, node if node in ("0", "gnd") else prefix + node)
                      for node in nodes]
            if re.fullmatch(HBT, cell):
                found.append((prefix + name, actual[0], actual[2]))
            elif cell in subckts:
                ports, inner = subckts[cell]
                if len(ports) != len(actual):
                    raise NetlistError(f"{name}: {len(actual)} nodes for {len(ports)} ports of {cell}")
                walk(inner, f"{prefix}{name}.", dict(zip(ports, actual)))
            elif cell not in KIT_DEVICES and not cell.startswith(STANDARD_CELL):
                raise NetlistError(f"{prefix}{name}: cell {cell} is neither a subcircuit that was read "
                                   "nor a kit device")

    walk(top, "", {})
    return found
