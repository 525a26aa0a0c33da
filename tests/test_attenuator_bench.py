"""Isolation measurement of the attenuator bench, on synthetic outputs."""

import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "attenuator.sp"

CLOCK = ("vclock clk 0 pwl(0 0 0.48n 0 0.52n 1.2 3.48n 1.2 3.52n 0 4.48n 0 4.52n 1.2 5.48n 1.2"
         " 5.52n 0 6n 0)")
ONE_EDGE = "vclock clk 0 pwl(0 0 0.48n 0 0.52n 1.2 6n 1.2)"


def carrier(closed, opened):
    # A 50 mV start-up burst lies before the closed window and must not count.
    return (f"bsignal signal 0 v=((time > 0.6n && time < 1.4n) ? 50m : (time > 1.4n && time < 3.5n)"
            f" ? {closed} : (time > 4.5n && time < 5.5n) ? {opened} : 0) * sin(2*pi*24g*time)")


def differential(closed="1m", opened="100m"):
    # Drive outp and outn in antiphase, so that only the differential output carries the signal.
    return [carrier(closed, opened), "rsignal signal 0 1k",
            "eoutp outp 0 signal 0 0.5", "eoutn outn 0 signal 0 -0.5"]


def measurement_lines():
    control = BENCH.read_text().split(".control", 1)[1].split(".endc", 1)[0]
    after_tran = control.split("\ntran ", 1)[1].split("\n", 1)[1]
    return [line for line in after_tran.splitlines() if line and not line.startswith("*")]


def run_measurement(folder, clock, circuit):
    deck = "\n".join(["* synthetic attenuator outputs", clock, *circuit, ".control",
                      "set num_threads=1", "tran 0.2p 6n", *measurement_lines(), ".endc", ".end", ""])
    (folder / "run.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    return log, re.search(r"^isolation_db = (\S+)", log, re.MULTILINE)


def test_known_ratio_reads_40_db(tmp_path):
    log, found = run_measurement(tmp_path, CLOCK, differential())
    assert found, log
    assert float(found.group(1)) == pytest.approx(40.0, abs=0.2)


def test_swapped_states_read_negative(tmp_path):
    log, found = run_measurement(tmp_path, CLOCK, differential(closed="100m", opened="1m"))
    assert found, log
    assert float(found.group(1)) == pytest.approx(-40.0, abs=0.2)


def test_common_mode_does_not_count(tmp_path):
    circuit = differential()[:2] + ["eoutp outp 0 signal 0 0.5", "eoutn outn 0 signal 0 0.5"]
    log, found = run_measurement(tmp_path, CLOCK, circuit)
    assert "error" in log.lower()
    assert not found


def test_missing_output_fails(tmp_path):
    log, found = run_measurement(tmp_path, CLOCK, differential()[:2])
    assert "error" in log.lower()
    assert not found


def test_single_clock_edge_fails(tmp_path):
    log, found = run_measurement(tmp_path, ONE_EDGE, differential())
    assert "edge_open" in log and "failed" in log.lower()
    assert not found
