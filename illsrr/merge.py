"""Parallel MOS fingers of an extracted netlist written as one device with a multiplier."""

import pathlib
import re
import sys

MOS = re.compile(r"sg13_(lv|hv)_(nmos|pmos)$")
AREAS = ("ad", "as", "pd", "ps")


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
    return words[0], words[1:5], words[5], parameters


def merge(text):
    """The netlist with every group of parallel, equal fingers written as one device of m fingers.

    PSP's nf would treat the group as one device with shared diffusions, which gives half the
    off-state coupling of the separate fingers, so the multiplier m is used instead.
    """
    lines = text.splitlines()
    for number, line in enumerate(lines):
        if line.startswith("+") and parse_device(lines[number - 1]) is not None:
            raise ValueError(f"continued MOS line is not read: {lines[number - 1]}")

    groups = {}
    kept = []
    for line in lines:
        device = parse_device(line)
        if device is None:
            kept.append(line)
            continue
        name, (drain, gate, source, bulk), model, parameters = device
        if parameters.get("ng", "1") != "1" or parameters.get("m", "1") != "1":
            raise ValueError(f"already a multi-finger device: {line}")
        first, second = sorted((drain, source))
        rest = tuple(sorted((k, v) for k, v in parameters.items() if k not in AREAS))
        key = (model, gate, bulk, first, second, rest)
        if key not in groups:
            groups[key] = {"name": name, "fingers": 0, **{k: [0.0, 0.0] for k in ("area", "perimeter")}}
            kept.append(key)
        group = groups[key]
        group["fingers"] += 1

        # drain and source areas follow their nets, since fingers alternate orientation
        at_first = ("ad", "pd") if drain == first else ("as", "ps")
        at_second = ("as", "ps") if drain == first else ("ad", "pd")
        group["area"][0] += value(parameters[at_first[0]])
        group["perimeter"][0] += value(parameters[at_first[1]])
        group["area"][1] += value(parameters[at_second[0]])
        group["perimeter"][1] += value(parameters[at_second[1]])

    # m copies of one finger with the group's mean areas simulate exactly as the separate fingers
    out = []
    for entry in kept:
        if isinstance(entry, str):
            out.append(entry)
            continue
        model, gate, bulk, first, second, rest = entry
        group = groups[entry]
        fingers = group["fingers"]
        parameters = dict(rest)
        words = [group["name"], first, gate, second, bulk, model,
                 f"ad={group['area'][0] / fingers:.6g}", f"pd={group['perimeter'][0] / fingers:.6g}",
                 f"as={group['area'][1] / fingers:.6g}", f"ps={group['perimeter'][1] / fingers:.6g}",
                 f"w={parameters.pop('w')}", f"l={parameters.pop('l')}"]
        words += [f"{k}={v}" for k, v in parameters.items()]
        if fingers > 1:
            words.append(f"m={fingers}")
        out.append(" ".join(words))
    return "\n".join(out) + "\n"


def count(text):
    return sum(1 for line in text.splitlines() if parse_device(line) is not None)


def main():
    source, target = pathlib.Path(sys.argv[1]), pathlib.Path(sys.argv[2])
    text = source.read_text()
    merged = merge(text)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(merged)
    print(f"merged {source}: {count(text)} MOS fingers into {count(merged)} devices, wrote {target}")


if __name__ == "__main__":
    main()
