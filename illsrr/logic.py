"""Calibration logic benches in Icarus."""

import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
BUILD = ROOT / "build/logic"
RTL = ROOT / "rtl/cal_fsm.sv"
BENCH_DIR = ROOT / "benches/logic"

# figure printed by each bench, and its sources besides the logic
BENCHES = {
    "cal_bench": ("failures", ["cal_bench.sv", "cal_model.sv", "front_end.sv"]),
    "reset_test": ("unknown_outputs", ["reset_test.sv"]),
}

# Icarus reports a failed elaboration as "error" or "sorry", and a failed run as "ERROR".
PROBLEM = re.compile(r"\b(error|sorry|fatal)\b", re.IGNORECASE)


class LogicError(RuntimeError):
    pass


def problem(text):
    """First line in which Icarus reports an error, or None."""
    for line in text.splitlines():
        if PROBLEM.search(line):
            return line.strip()
    return None


def summary(text, figure):
    """Count on the one line "FIGURE = N" that a bench prints last."""
    lines = [line for line in text.splitlines() if line.startswith(f"{figure} ")
             or line.startswith(f"{figure}=")]
    if len(lines) != 1:
        raise LogicError(f"expected one '{figure} = N' line, found {len(lines)}")
    match = re.fullmatch(rf"{figure} = (\d+)", lines[0].strip())
    if not match:
        raise LogicError(f"garbled summary line: {lines[0]!r}")
    return int(match.group(1))


def run_tool(command, what):
    """Run Icarus, failing on a non-zero exit or a reported error."""
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    output = result.stdout + result.stderr
    if result.returncode != 0:
        raise LogicError(f"{what} exited with {result.returncode}: {problem(output) or output[-500:]}")
    found = problem(output)
    if found:
        raise LogicError(f"{what} reported: {found}")
    return output


def compile_bench(top, sources, build=BUILD):
    build.mkdir(parents=True, exist_ok=True)
    image = build / f"{top}.vvp"
    image.unlink(missing_ok=True)
    run_tool(["iverilog", "-g2012", "-o", str(image), "-s", top, *map(str, sources)],
             f"iverilog {top}")
    return image


def simulate(top, image, build=BUILD):
    output = run_tool(["vvp", "-n", str(image)], f"vvp {top}")
    (build / f"{top}.log").write_text(output)
    return output


def run_bench(top, figure, sources, build=BUILD):
    """Compile and run one bench, relay its progress and return its count."""
    print(f"{top}: compiling", flush=True)
    image = compile_bench(top, sources, build)
    print(f"{top}: running", flush=True)
    output = simulate(top, image, build)
    count = summary(output, figure)
    for line in output.splitlines():
        if not line.startswith(figure) and "$finish" not in line:
            print(f"  {line}", flush=True)
    return count


def main():
    counts = {}
    try:
        for top, (figure, files) in BENCHES.items():
            sources = [BENCH_DIR / name for name in files] + [RTL]
            counts[figure] = run_bench(top, figure, sources)
    except (LogicError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    for figure, count in counts.items():
        print(f"{figure} = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
