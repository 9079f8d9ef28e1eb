"""Waveform files written by ngspice"""

import os
import re
import sys
from pathlib import Path

import numpy as np


class WaveError(Exception):
    pass


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise WaveError("SIGNOFF_DIR is not set: run this script as a bench's post, or give the files' paths")
    return Path(folder)


def locate(name):
    path = Path(name)
    if not path.is_absolute() and not path.exists():
        path = run_folder() / path
    if not path.is_file():
        raise WaveError(f"{path}: no such file")
    return path


def read_table(name):
    """A wrdata file written with wr_singlescale and wr_vecnames, as {vector name: array}."""
    path = locate(name)
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise WaveError(f"{path}: empty file")
    names = lines[0].split()
    if len(names) < 2 or names[0].lower() != "time":
        raise WaveError(f"{path}: first line is not a header starting with 'time' (set wr_singlescale and wr_vecnames)")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise WaveError(f"{path}:{number}: {len(fields)} fields where the header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise WaveError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    if len(rows) < 2:
        raise WaveError(f"{path}: fewer than two data rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise WaveError(f"{path}: time does not increase")
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


def read_raw(name):
    """A binary ngspice raw file of one transient, as {vector name: array}."""
    path = locate(name)
    blob = path.read_bytes()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise WaveError(f"{path}: not a binary raw file (no 'Binary:' line)")
    header = blob[:marker].decode(errors="replace")
    counts = {key.lower(): int(value) for key, value in re.findall(r"(?m)^No\. (Variables|Points):\s*(\d+)", header)}
    if set(counts) != {"variables", "points"}:
        raise WaveError(f"{path}: header gives no variable or point count")
    if "complex" in re.search(r"(?m)^Flags:(.*)$", header)[1].lower():
        raise WaveError(f"{path}: complex data, not a transient")
    if "\nVariables:" not in header:
        raise WaveError(f"{path}: header has no variable list")
    names = re.findall(r"(?m)^\s+\d+\s+(\S+)\s+\S+", header.split("\nVariables:", 1)[1])
    if len(names) != counts["variables"]:
        raise WaveError(f"{path}: header lists {len(names)} variables, not {counts['variables']}")
    body = np.frombuffer(blob, dtype="<f8", offset=marker + len(b"Binary:\n"))
    points = len(body) // counts["variables"]
    if points < 2 or points < counts["points"] - 1:
        raise WaveError(f"{path}: holds {points} points of {counts['points']}")
    data = body[: points * counts["variables"]].reshape(points, counts["variables"])
    return {vector.lower(): data[:, index] for index, vector in enumerate(names)}


def column(table, name):
    key = name.lower()
    if key not in table:
        raise WaveError(f"no vector {name} among {', '.join(sorted(table))}")
    return table[key]


def at(table, name, times):
    """The vector's value at each time, linearly interpolated; a time outside the record is an error."""
    time, values = column(table, "time"), column(table, name)
    times = np.atleast_1d(np.asarray(times, dtype=float))
    if times.min() < time[0] or times.max() > time[-1]:
        raise WaveError(f"a read time lies outside the record {time[0]:g} to {time[-1]:g} s")
    return np.interp(times, time, values)


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)
