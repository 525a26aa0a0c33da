"""Parallel MOS fingers of an extracted netlist merged into one device with a multiplier."""

import argparse
import collections
import copy
import dataclasses
import itertools
import pathlib
import re

import numpy as np

MOS = re.compile(r"sg13_(lv|hv)_(nmos|pmos)$")
AREAS = ("ad", "as", "pd", "ps")
ROLES = ("d", "g", "s", "b")

# Largest spread of one terminal's contacts, in ohms a finger, for a group to be merged.
# A finger of conductance g strays from the group's mean current by about g times the spread,
# and the merged device errs by about the square of that. 10 ohm merges every group of the drawn
# cells: on the carrier bench it moves the output by 3 uV in 235 mV, and it takes a third of the
# CPU off every bench.
SPREAD = 10.0


def value(text):
    """A SPICE number with a scale suffix."""
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match.group(1)) * scales.get(match.group(2), 1.0)


def parse_device(line):
    """(name, nets, model, parameters) of a MOS instance line, or None for any other line."""
    words = line.split()
    if len(words) < 6 or not words[0][0] in "xX" or not MOS.match(words[5]):
        return None
    parameters = {}
    for word in words[6:]:
        key, equals, text = word.partition("=")
        if not equals:
            raise ValueError(f"unread word {word!r} in: {line}")
        parameters[key.lower()] = text
    for key in ("w", "l", *AREAS):
        if key not in parameters:
            raise ValueError(f"no {key} in: {line}")
        value(parameters[key])
    return words[0], words[1:5], words[5], parameters


def net_of(node):
    """The net of a resistance-extraction subnode, whose name is the net, two underscores and a piece."""
    return node.partition("__")[0]


@dataclasses.dataclass
class Element:
    name: str
    nodes: list
    model: str
    words: list
    line: str


def read(text):
    """Every line as a comment or card string, or as an Element. Any line that is not understood fails."""
    entries, ports = [], []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0][0] == "*":
            entries.append(line)
            continue
        if words[0][0] == "+":
            raise ValueError(f"continued line {number} is not read: {line}")
        if words[0][0] == ".":
            if words[0].lower() == ".subckt":
                if ports:
                    raise ValueError(f"more than one subcircuit, at line {number}")
                ports = words[2:]
            entries.append(line)
            continue
        letter = words[0][0].upper()
        if letter in "RC":
            if len(words) != 4:
                raise ValueError(f"line {number} is not a two-node {letter}: {line}")
            value(words[3])
            entries.append(Element(words[0], words[1:3], "", words[3:], line))
        elif letter == "X":
            first = next((n for n, word in enumerate(words) if "=" in word), len(words))
            if first < 4 or any("=" not in word for word in words[first:]):
                raise ValueError(f"line {number} is not an instance with its model and parameters: {line}")
            if MOS.match(words[first - 1]):
                parse_device(line)
            entries.append(Element(words[0], words[1:first - 1], words[first - 1], words[first:], line))
        else:
            raise ValueError(f"line {number} is no device, resistor or capacitor of an extraction: {line}")
    return entries, ports


def is_wire(element):
    return element.name[:2].lower() == "rw"


@dataclasses.dataclass
class Group:
    fingers: list
    drain: str
    roles: dict
    terminals: dict
    kept_apart: str = ""

    def node(self, element, role):
        return next(element.nodes[n] for n in range(4) if self.terminals[element.name, n] == role)

    def split(self, role):
        """The fingers as one group for each subnode of that terminal."""
        return [group_of([element for element in self.fingers if self.node(element, role) == node], self.drain)
                for node in sorted(self.roles[role])]


def group_of(fingers, first):
    """The fingers' subnodes on each terminal of the merged device, whose drain is on the net first."""
    roles, terminals = {role: collections.Counter() for role in ROLES}, {}
    for element in fingers:
        for number, role in enumerate(ROLES if net_of(element.nodes[0]) == first else "sgdb"):
            roles[role][element.nodes[number]] += 1
            terminals[element.name, number] = role
    return Group(fingers, first, roles, terminals)


def find_groups(elements):
    """Equal fingers whose terminals lie on the same four nets, drain and source taken either way round."""
    groups = collections.defaultdict(list)
    for element in elements:
        if not MOS.match(element.model or ""):
            continue
        _, nodes, model, parameters = parse_device(element.line)
        if parameters.get("ng", "1") != "1" or parameters.get("m", "1") != "1":
            raise ValueError(f"already a multi-finger device: {element.line}")
        drain, gate, source, bulk = map(net_of, nodes)
        first, second = sorted((drain, source))
        rest = tuple(sorted((k, v) for k, v in parameters.items() if k not in AREAS))
        key = (model, gate, bulk, first, second, rest) if drain != source else (element.name,)
        groups[key].append(element)
    return [group_of(fingers, key[3] if len(key) > 1 else "") for key, fingers in groups.items()]


def eliminate(links, subnodes, held, merged, spread=SPREAD):
    """Join one terminal's subnodes in a new node, given that the fingers' currents stay equal.

    subnodes counts the fingers on each subnode. Those in held keep their other elements and stay,
    and the rest are eliminated. With the pattern of currents held, the network seen from the merged
    node and every remaining node is exact, and the merged node reads the fingers' mean voltage. The
    fingers' currents differ only through the strap's own drops, so the error is of second order in
    them. Returns why the terminal cannot be joined, with links untouched, or an empty string.
    """
    total = sum(subnodes.values())
    free = {node: n for n, node in enumerate(sorted(set(subnodes) - held))}
    kept = sorted(({other for node in free for other in links[node]} - set(free)) | (set(subnodes) & held))
    outside = {node: n for n, node in enumerate(kept)}
    conductance = np.zeros((len(free), len(free)))
    coupling = np.zeros((len(free), len(kept)))
    for node, n in free.items():
        for other, siemens in links[node].items():
            conductance[n, n] += siemens
            if other in free:
                conductance[n, free[other]] -= siemens
            else:
                coupling[n, outside[other]] += siemens
    if np.linalg.matrix_rank(conductance) < len(free):
        return "some contacts are wired to nothing else"
    inner = np.array([subnodes[node] / total for node in free])
    direct = np.array([subnodes.get(node, 0) / total for node in kept])
    solved = np.linalg.solve(conductance, np.column_stack([inner, coupling]))
    ohms = inner @ solved[:, 0]
    shares = coupling.T @ solved[:, 0] + direct
    through = coupling.T @ solved[:, 1:]

    # contacts' spread for the group's current shared equally, every other node held at 0 V
    voltages = dict.fromkeys(subnodes, 0.0) | dict(zip(free, solved[:, 0]))
    deviation = sum(count * (voltages[node] - ohms) ** 2 for node, count in subnodes.items()) / total
    if total * deviation ** 0.5 > spread:
        return f"its contacts spread {total * deviation ** 0.5:.3g} ohm a finger"

    for node in free:
        for other in links.pop(node):
            links[other].pop(node, None)
    for other, share in zip(kept, shares):
        if share:
            links[merged][other] = links[other][merged] = share / ohms
    for (a, i), (b, j) in itertools.combinations(outside.items(), 2):
        add(links, a, b, through[i, j], -shares[i] * shares[j] / ohms)
    return ""


def add(links, a, b, *changes):
    """Add conductances to a link. What cancels to rounding is no link."""
    old = links[a].get(b, 0.0)
    siemens = old + sum(changes)
    if abs(siemens) <= 1e-9 * (abs(old) + sum(map(abs, changes))):
        links[a].pop(b, None)
        links[b].pop(a, None)
    else:
        links[a][b] = links[b][a] = siemens


def fewer(links, loose):
    """Nodes of the loose set folded into their neighbours, where that leaves fewer resistors."""
    queue = sorted(loose)
    while queue:
        node = queue.pop()
        if node not in links:
            continue
        around = links[node]
        pairs = list(itertools.combinations(around, 2))
        if sum(b not in links[a] for a, b in pairs) >= len(around) > 1 or min(around.values()) <= 0:
            continue
        total = sum(around.values())
        for a, b in pairs:
            add(links, a, b, around[a] * around[b] / total)
        for other in links.pop(node):
            del links[other][node]
            if other in loose:
                queue.append(other)


def merged_line(group, nodes):
    """One device of m fingers with the group's mean areas, each area on the net it belongs to."""
    sums = collections.Counter()
    for element in group.fingers:
        parameters = parse_device(element.line)[3]
        turned = group.terminals[element.name, 0] != "d"
        for key in AREAS:
            own = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[key] if turned else key
            sums[own] += value(parameters[key])
    _, _, model, parameters = parse_device(group.fingers[0].line)
    fingers = len(group.fingers)
    words = [group.fingers[0].name, *nodes, model,
             f"ad={sums['ad'] / fingers:.6g}", f"pd={sums['pd'] / fingers:.6g}",
             f"as={sums['as'] / fingers:.6g}", f"ps={sums['ps'] / fingers:.6g}",
             f"w={parameters.pop('w')}", f"l={parameters.pop('l')}"]
    words += [f"{k}={v}" for k, v in parameters.items() if k not in AREAS]
    if fingers > 1:
        words.append(f"m={fingers}")
    return " ".join(words)


def merge(text, report=None, spread=SPREAD):
    """The netlist with every group of parallel, equal fingers written as one device of m fingers.

    Each terminal's subnodes are joined in one node, and the wiring between them is reduced with
    the fingers' currents held equal. PSP's nf would treat the group as one device with shared
    diffusions, which gives half the off-state coupling of the separate fingers, so the
    multiplier m is used instead. A group whose contacts on one terminal spread further than spread
    ohms a finger stays apart. Groups left apart are listed in report.
    """
    entries, ports = read(text)
    elements = [entry for entry in entries if isinstance(entry, Element)]
    groups = find_groups(elements)
    taken = {node.lower() for element in elements for node in element.nodes}

    # wiring as links in siemens
    links = collections.defaultdict(dict)
    for element in elements:
        if is_wire(element):
            a, b = element.nodes
            if a != b:
                links[a][b] = links[b][a] = links[a].get(b, 0.0) + 1 / value(element.words[0])

    # every other use of a node
    uses = collections.defaultdict(set)
    for element in elements:
        if not is_wire(element):
            for number, node in enumerate(element.nodes):
                uses[node].add((element.name, number))
    for node in ports:
        uses[node].add(("", 0))

    # each group's terminals joined, one terminal at a time
    touched, merged, apart = set(), {}, []
    while groups:
        group = groups.pop(0)
        if len(group.fingers) < 2:
            continue
        before = copy.deepcopy(links)
        nodes = []
        for role, subnodes in group.roles.items():
            if len(subnodes) == 1:
                nodes.append(next(iter(subnodes)))
                continue
            net = net_of(next(iter(subnodes)))
            node = f"{net}__{group.fingers[0].name.lower()}{role}"
            if node.lower() in taken:
                raise ValueError(f"the merged node {node} is taken")
            held = {key for key in subnodes if "__" not in key
                    or any(group.terminals.get(use) != role for use in uses[key])}
            if held >= set(subnodes):
                # Where every subnode holds something else, each subnode's fingers make a group of their own.
                groups += group.split(role)
                break
            group.kept_apart = eliminate(links, subnodes, held, node, spread)
            if group.kept_apart:
                group.kept_apart = f"{role} terminal: {group.kept_apart}"
                apart.append(group)
                break
            nodes.append(node)
        else:
            touched |= {net_of(node) for node in nodes}
            merged[group.fingers[0].name] = (group, merged_line(group, nodes))
            for number, node in enumerate(nodes):
                uses[node].add((group.fingers[0].name, number))
            continue
        links.clear()
        links.update(before)

    # wiring nodes left with nothing on them
    fewer(links, {node for node in links if net_of(node) in touched and not uses[node] and "__" in node})

    # lines in their old order, the reduced wiring where the first of its lines stood
    dropped = {element.name for group, _ in merged.values() for element in group.fingers[1:]}
    numbers = [re.fullmatch(r"[Rr][Ww](\d+)", element.name) for element in elements]
    number = max([int(match.group(1)) for match in numbers if match], default=-1) + 1
    wiring = []
    for a, around in sorted(links.items()):
        for b, siemens in sorted(around.items()):
            if a < b and net_of(a) in touched:
                wiring.append(f"Rw{number} {a} {b} {1 / siemens:.9g}")
                number += 1
    out, placed = [], False
    for entry in entries:
        if not isinstance(entry, Element):
            out.append(entry)
        elif entry.name in merged:
            out.append(merged[entry.name][1])
        elif is_wire(entry) and net_of(entry.nodes[0]) in touched:
            if not placed:
                out += wiring
                placed = True
        elif entry.name not in dropped:
            out.append(entry.line)
    if report is not None:
        report += apart
    return "\n".join(out) + "\n"


def count(text):
    return sum(1 for line in text.splitlines() if parse_device(line) is not None)


def sizes(text):
    """MOS instances, fingers, resistors and nodes of a netlist."""
    entries, _ = read(text)
    elements = [entry for entry in entries if isinstance(entry, Element)]
    devices = [element for element in elements if MOS.match(element.model or "")]
    fingers = sum(int(value(parse_device(element.line)[3].get("m", "1"))) for element in devices)
    resistors = sum(element.name[0].upper() == "R" for element in elements)
    nodes = {node for element in elements for node in element.nodes} - {"0"}
    return len(devices), fingers, resistors, len(nodes)


def main():
    parser = argparse.ArgumentParser(description="Merge the parallel MOS fingers of an extracted netlist")
    parser.add_argument("source", type=pathlib.Path)
    parser.add_argument("target", type=pathlib.Path)
    parser.add_argument("--spread", type=float, default=SPREAD,
                        help=f"largest spread of a terminal's contacts, in ohms a finger (default {SPREAD:g})")
    args = parser.parse_args()
    source, target = args.source, args.target
    text = source.read_text()
    apart = []
    merged = merge(text, apart, args.spread)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(merged)
    before, after = sizes(text), sizes(merged)
    print(f"merged {source}: {before[1]} MOS fingers into {after[0]} devices, "
          f"{before[2]} resistors into {after[2]}, {before[3]} nodes into {after[3]}, wrote {target}")
    for group in apart:
        print(f"  {len(group.fingers)} fingers of {group.fingers[0].name} kept apart: {group.kept_apart}")


if __name__ == "__main__":
    main()
