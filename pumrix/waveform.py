import math
import re
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


class Waveforms:
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""

    def __init__(self, columns):
        if "time" not in columns and "frequency" not in columns:
            raise WaveformError("no time or frequency column")
        self.columns = columns
        scale = columns.get("time", columns.get("frequency"))
        if len(scale) < 2 or np.any(np.diff(scale) < 0):
            raise WaveformError("scale column is too short or not monotonic")
        self.scale = scale

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.columns:
            raise WaveformError(f"no column {name}; have {', '.join(self.columns)}")
        return self.columns[key]

    def __contains__(self, name):
        return name.lower() in self.columns

    def at(self, name, instants):
        values = self[name]
        instants = np.asarray(instants, dtype=float)
        if np.any(instants < self.scale[0]) or np.any(instants > self.scale[-1]):
            raise WaveformError(f"instant outside the run for {name}")
        return np.interp(instants, self.scale, values)


def read_wrdata(path):
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"missing waveform file {path}")
    lines = path.read_text().splitlines()
    if not lines:
        raise WaveformError(f"empty waveform file {path}")
    names = [name.lower() for name in lines[0].split()]
    if not names or len(set(names)) != len(names):
        raise WaveformError(f"bad header in {path}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise WaveformError(f"{path}:{number}: {error}") from None
    if len(rows) < 2:
        raise WaveformError(f"no data rows in {path}")

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise WaveformError(f"non-finite value in {path}")
    return Waveforms({name: table[:, index] for index, name in enumerate(names)})


FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def read_figures(path):
    """The `name = number` lines that a deck echoed into its log."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"missing log {path}")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            continue
        if math.isfinite(value):
            figures[match.group(1)] = value
    return figures


def need(figures, *names):
    missing = [name for name in names if name not in figures]
    if missing:
        raise WaveformError(f"missing figures: {', '.join(missing)}")
    return [figures[name] for name in names]


def read_raw_point(path):
    """Vectors of a one-point ngspice raw file written with filetype=ascii, such as an integrated noise plot."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"missing raw file {path}")
    lines = path.read_text(errors="replace").splitlines()
    try:
        start = lines.index("Variables:")
        stop = lines.index("Values:")
    except ValueError:
        raise WaveformError(f"no variable or value section in {path}") from None

    names = []
    for line in lines[start + 1:stop]:
        fields = line.split()
        if len(fields) < 3:
            raise WaveformError(f"bad variable line in {path}: {line!r}")
        names.append(re.sub(r"^[vi]\((.*)\)$", r"\1", fields[1]).lower())

    # the first value of the point carries its index in front
    fields = " ".join(lines[stop + 1:]).split()
    if len(fields) != len(names) + 1:
        raise WaveformError(f"{path}: {len(fields) - 1} values for {len(names)} variables")
    try:
        values = [float(field) for field in fields[1:]]
    except ValueError as error:
        raise WaveformError(f"{path}: {error}") from None
    return dict(zip(names, values))
