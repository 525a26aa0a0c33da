"""Reader for the ngspice raw files that the benches write."""

import pathlib

import numpy as np


class WaveformError(Exception):
    """A raw file that is missing, cut short or not understood."""


def read_raw(path):
    """Vectors of the first real plot in an ngspice raw file, by lower-case name."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise WaveformError(f"no waveform file {path}")
    data = path.read_bytes()

    names = []
    points = None
    count = None
    position = 0
    flags = ""
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise WaveformError(f"{path}: header ends without data")
        line = data[position:end].decode("ascii", errors="replace").rstrip("\r")
        position = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "flags":
            flags = value.strip().lower()
        elif key == "no. variables":
            count = int(value)
        elif key == "no. points":
            points = int(value)
        elif key == "variables":
            if count is None:
                raise WaveformError(f"{path}: variables before their count")
            for _ in range(count):
                end = data.find(b"\n", position)
                fields = data[position:end].decode("ascii", errors="replace").split()
                position = end + 1
                if len(fields) < 3:
                    raise WaveformError(f"{path}: garbled variable line")
                names.append(fields[1].lower())
        elif key in ("binary", "values"):
            break
        elif not line.strip() and not names and count is None and position >= len(data):
            raise WaveformError(f"{path}: empty")

    if "complex" in flags:
        raise WaveformError(f"{path}: complex data is not a transient")
    if not names or points is None:
        raise WaveformError(f"{path}: no variables")

    if key == "binary":
        expected = points * len(names) * 8
        block = data[position:position + expected]
        if len(block) < expected:
            raise WaveformError(f"{path}: {len(block)} of {expected} data bytes")
        table = np.frombuffer(block, dtype="<f8").reshape(points, len(names))
    else:
        fields = data[position:].decode("ascii", errors="replace").split()
        table = []
        try:
            index = 0
            for _ in range(points):
                index += 1
                row = [float(fields[index + k]) for k in range(len(names))]
                index += len(names)
                table.append(row)
        except (IndexError, ValueError) as error:
            raise WaveformError(f"{path}: garbled values ({error})") from None
        table = np.array(table)
    if not np.all(np.isfinite(table)):
        raise WaveformError(f"{path}: values that are not finite")
    return {name: table[:, k].copy() for k, name in enumerate(names)}


def vector(waves, name):
    """One vector by name, with v(...) accepted for a plain node name."""
    key = name.lower()
    for candidate in (key, f"v({key})", key.removeprefix("v(").removesuffix(")")):
        if candidate in waves:
            return waves[candidate]
    raise WaveformError(f"no vector {name}")
