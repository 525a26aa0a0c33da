"""Deck assembly and plain ngspice runs at a named corner."""

import os
import pathlib
import subprocess
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
PDK = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = PDK / "libs.tech/ngspice/models"
STDCELLS = PDK / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
OSDI = ["mosvar", "psp103", "psp103_nqs", "r3_cmc"]
LIMITS = ROOT / "signoff/illsrr.limits.toml"

# leaf blocks, in the order that the levels above expect them
BLOCKS = ["clock_tree", "skew_delay", "oscillator", "tank_inductor", "attenuator",
          "glitch_gen", "env_detector", "comparator"]


def corners():
    """Corner table of the locked limits, by name."""
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    return {corner["name"]: corner for corner in table["corner"]}


def corner_header(name, mismatch=False, seed=1):
    """Model and parameter lines for one corner, as signoff writes them."""
    return header_lines(corners()[name], mismatch, seed)


def header_lines(corner, mismatch=False, seed=1):
    """Model and parameter lines for a table of process, passives, supply and temperature."""
    suffix = "_mismatch" if mismatch else ""
    process = corner["process"]
    lines = [
        f"* run at {process}, {corner['vdd']} V, {corner['temp']} C",
        f".lib {MODELS}/cornerMOSlv.lib mos_{process}{suffix}",
        f".lib {MODELS}/cornerMOShv.lib mos_{process}{suffix}",
        f".lib {MODELS}/cornerRES.lib res_{corner.get('res', 'typ')}{suffix}",
        f".lib {MODELS}/cornerCAP.lib cap_{corner.get('cap', 'typ')}{suffix}",
        f".lib {MODELS}/cornerHBT.lib hbt_{corner.get('hbt', 'typ')}{suffix}",
        f".lib {MODELS}/cornerDIO.lib dio_{process if process in ('ss', 'ff') else 'tt'}",
        f".option seed={seed}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    for key, value in corner.get("params", {}).items():
        lines.append(f".param {key}={value}")
    return "\n".join(lines) + "\n"


def block_netlist():
    """Every leaf block that exists, as one file."""
    parts = []
    for block in BLOCKS:
        path = ROOT / "spice" / f"{block}.sp"
        if path.exists():
            parts.append(path.read_text())
    return "\n".join(parts) + "\n"


def spiceinit():
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {PDK}/libs.tech/ngspice/osdi/{name}.osdi" for name in OSDI]
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    return "\n".join(lines) + "\n"


def compose(deck_text, header, cells="cells.spice"):
    """Title line of the deck, then the header, the cells and the rest of the deck."""
    title, _, body = deck_text.partition("\n")
    body = body.replace("$ROOT", str(ROOT))
    return f"{title}\n{header}.include {cells}\n.include {STDCELLS}\n{body}"


def run(deck_text, folder, netlist=None):
    """Run ngspice in batch on a composed deck in its own folder; return the log text.

    With a netlist, it is written as the cells.spice that the deck includes.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    if netlist is not None:
        (folder / "cells.spice").write_text(netlist)
    (folder / "run.sp").write_text(deck_text)
    env = dict(os.environ, ROOT=str(ROOT))
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, env=env)
    text = (folder / "run.log").read_text(errors="replace")
    if result.returncode != 0:
        raise RuntimeError(f"ngspice exit {result.returncode}, see {folder}/run.log")
    return text


def main():
    import argparse
    parser = argparse.ArgumentParser(description="Run a deck at one corner outside signoff")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--dir", help="run folder (default build/runs/DECK/CORNER)")
    parser.add_argument("--mismatch", action="store_true")
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args()

    deck = pathlib.Path(args.deck)
    folder = args.dir or ROOT / "build/runs" / deck.stem / args.corner
    text = compose(deck.read_text(), corner_header(args.corner, args.mismatch, args.seed))
    print(f"running {deck} at {args.corner} in {folder}", flush=True)
    log = run(text, folder, block_netlist())
    for line in log.splitlines():
        if " = " in line and not line.startswith(("*", " ")):
            print(line)


if __name__ == "__main__":
    main()
