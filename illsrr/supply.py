"""Supply drop to the buffer loads and the oscillator's DC currents, on the drawn cell as extracted."""

import argparse
import pathlib
import re
import sys

from illsrr import crossings, ngspice

LOAD = re.compile(r"^(x\S+)\s+(\S+)\s+(\S+)\s+\S+\s+rppd\b.*\bw=8u\b", re.IGNORECASE | re.MULTILINE)
DECK = ngspice.ROOT / "benches/blocks/oscillator.sp"


class SupplyError(Exception):
    pass


def load_nodes(netlist):
    """The supply-side node of each buffer load in an extracted oscillator, by its collector net."""
    body = netlist.split(".subckt oscillator", 1)
    if len(body) != 2:
        raise SupplyError("no oscillator subcircuit in the netlist")
    found = {}
    for _, first, second in LOAD.findall(body[1].split(".ends", 1)[0]):
        nets = {node.split("__")[0]: node for node in (first, second)}
        collector = [net for net in nets if net.startswith("col")]
        if "vdd" not in nets or len(collector) != 1:
            raise SupplyError(f"a load between {first} and {second} is not between vdd and a collector")
        found[collector[0]] = nets["vdd"]
    if sorted(found) != ["col1", "col2"]:
        raise SupplyError(f"loads found on {sorted(found)} instead of col1 and col2")
    return found


def deck(nodes):
    """The oscillator block bench with the drop to each load measured over the run."""
    text = DECK.read_text()
    if "\n.endc" not in text:
        raise SupplyError(f"{DECK} has no control block to extend")
    saves = " ".join(f"v(xosc.{node})" for node in nodes.values())
    head, _, rest = text.partition("\n.control")
    lines = [head, f".save {saves}", ".control" + rest.rsplit("\n.endc", 1)[0]]
    lines += ["let core_now = -1000*i(vcore)", "let block_now = -1000*i(vblk)",
              "meas tran core_peak max core_now", "meas tran block_peak max block_now",
              "echo \"core_peak_ma = $&core_peak\"", "echo \"block_peak_ma = $&block_peak\""]
    for collector, node in sorted(nodes.items()):
        lines += [f"let drop_{collector} = 1000*(v(vdd) - v(xosc.{node}))",
                  f"meas tran peak_{collector} max drop_{collector}",
                  f"meas tran on_{collector} avg drop_{collector} from=7n to=8.1n",
                  f"echo \"drop_{collector}_mv = $&peak_{collector}\"",
                  f"echo \"drop_on_{collector}_mv = $&on_{collector}\""]
    return "\n".join(lines) + "\n.endc\n.end\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner", nargs="?", default="fast_hot")
    args = parser.parse_args()
    netlist = crossings.netlist()
    nodes = load_nodes(netlist)
    folder = ngspice.ROOT / "build/runs/supply" / args.corner
    print(f"supply drop at {args.corner} in {folder}", flush=True)
    text = ngspice.compose(deck(nodes), ngspice.corner_header(args.corner))
    log = ngspice.run(text, folder, netlist)
    figures = crossings.figures_of(log)
    wanted = ["drop_col1_mv", "drop_col2_mv", "drop_on_col1_mv", "drop_on_col2_mv", "buffer_on_ma", "core_on_ma", "core_avg_ma", "core_peak_ma", "idle_ma",
              "buffer_bias_avg_ma", "block_peak_ma"]
    missing = [name for name in wanted if name not in figures]
    if missing:
        raise SystemExit(f"supply: no {', '.join(missing)} in {folder}/run.log")
    for name in wanted:
        print(f"{name} = {figures[name]:.4g}")


if __name__ == "__main__":
    sys.exit(main())
