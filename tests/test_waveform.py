"""Raw file reading, on files that ngspice writes here."""

import subprocess

import numpy as np
import pytest

from illsrr.waveform import WaveformError, read_raw, vector

DECK = """* RC step
v1 in 0 pulse(0 1 1n 1p 1p 10n 20n)
r1 in out 1k
c1 out 0 1p
.control
{options}
tran 10p 5n
write rc.raw v(in) v(out)
.endc
.end
"""


def simulate(folder, ascii):
    options = "set filetype=ascii" if ascii else "set filetype=binary"
    (folder / "rc.sp").write_text(DECK.format(options=options))
    subprocess.run(["ngspice", "-b", "rc.sp"], cwd=folder, check=True, capture_output=True)
    return folder / "rc.raw"


@pytest.mark.parametrize("ascii", [False, True])
def test_rc_step_has_its_time_constant(tmp_path, ascii):
    waves = read_raw(simulate(tmp_path, ascii))
    t = vector(waves, "time")
    out = vector(waves, "out")
    # one time constant after the step the output is at 1 - 1/e
    assert np.interp(2e-9, t, out) == pytest.approx(1 - np.exp(-1), abs=0.01)
    assert np.interp(0.9e-9, t, vector(waves, "v(in)")) == pytest.approx(0.0, abs=1e-6)


def test_missing_file(tmp_path):
    with pytest.raises(WaveformError, match="no waveform"):
        read_raw(tmp_path / "absent.raw")


def test_truncated_file(tmp_path):
    path = simulate(tmp_path, ascii=False)
    data = path.read_bytes()
    (tmp_path / "cut.raw").write_bytes(data[: len(data) - 100])
    with pytest.raises(WaveformError, match="data bytes"):
        read_raw(tmp_path / "cut.raw")


def test_garbled_ascii_values(tmp_path):
    path = simulate(tmp_path, ascii=True)
    text = path.read_text().replace("e-", "x-", 5)
    (tmp_path / "bad.raw").write_text(text)
    with pytest.raises(WaveformError):
        read_raw(tmp_path / "bad.raw")


def test_not_a_raw_file(tmp_path):
    (tmp_path / "text.raw").write_text("hello\n")
    with pytest.raises(WaveformError):
        read_raw(tmp_path / "text.raw")


def test_unknown_vector(tmp_path):
    waves = read_raw(simulate(tmp_path, ascii=False))
    with pytest.raises(WaveformError, match="no vector"):
        vector(waves, "nowhere")
