"""ngspice waveform files"""
import math
import warnings
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


@dataclass
class Waves:
    """Time and named columns of one wrdata file, names looked up without regard to case."""

    path: str
    time: np.ndarray
    columns: dict = field(default_factory=dict)

    def __post_init__(self):
        self._lower = {name.lower(): name for name in self.columns}

    @property
    def names(self):
        return list(self.columns)

    def __contains__(self, name):
        return name.lower() in self._lower

    def __getitem__(self, name):
        key = self._lower.get(name.lower())
        if key is None:
            raise ValueError(f"{self.path}: no column {name!r} (columns: {' '.join(self.names)})")
        return self.columns[key]


def _rows(path, first):
    lines = path.read_text(errors="replace").splitlines()
    return [(index + 1, line.split()) for index, line in enumerate(lines) if index >= first and line.strip()]


def _fault(path, rows, width):
    for line, tokens in rows:
        if len(tokens) != width:
            return f"{path}: line {line} has {len(tokens)} fields, the header has {width}"
        for token in tokens:
            try:
                value = float(token)
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                return f"{path}: line {line} has {token!r}, not a finite number"
    return None


def read_wrdata(path, names=()):
    """Read a file written by wrdata with wr_singlescale and wr_vecnames set.

    Every name in names must be present. Rows with the same time as the next row are dropped, so each instant
    keeps its last row; time that falls, and any other fault, raises ValueError naming the file.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such waveform file")
    with open(path, errors="replace") as file:
        header_index, header = next(((index, line.split()) for index, line in enumerate(file) if line.strip()),
                                    (None, None))
    if header_index is None:
        raise ValueError(f"{path}: empty waveform file")

    # Check the header
    if header[0].lower() != "time":
        raise ValueError(f"{path}: line {header_index + 1} has no time column first (header {' '.join(header)[:60]!r}); "
                         "set wr_vecnames and wr_singlescale before wrdata")
    lowered = [name.lower() for name in header]
    repeated = sorted({name for name in lowered if lowered.count(name) > 1})
    if repeated:
        raise ValueError(f"{path}: header repeats {' '.join(repeated)}; set wr_singlescale before wrdata")

    # Parse the rows, then find any fault line by line
    width = len(header)
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            data = np.loadtxt(path, dtype=float, skiprows=header_index + 1, ndmin=2, comments=None)
        good = data.shape[1] == width and np.all(np.isfinite(data))
    except ValueError:
        good = False
    if not good:
        rows = _rows(path, header_index + 1)
        if len(rows) < 2:
            raise ValueError(f"{path}: {len(rows)} data rows, at least 2 needed")
        raise ValueError(_fault(path, rows, width) or f"{path}: unreadable rows")
    if len(data) < 2:
        raise ValueError(f"{path}: {len(data)} data rows, at least 2 needed")

    # Require time never to fall
    time = data[:, 0]
    steps = np.diff(time)
    if np.any(steps < 0):
        bad = int(np.argmax(steps < 0))
        line = _rows(path, header_index + 1)[bad + 1][0]
        raise ValueError(f"{path}: time falls at line {line} ({time[bad]:.12e} then {time[bad + 1]:.12e})")

    # Merge equal times into their last row. ngspice's step control differs from host to host, and two points
    # closer than the printed digits can print alike, so an equal time is one instant and never a fault.
    last = np.append(steps > 0, True)
    data = data[last]
    time = data[:, 0]
    if len(data) < 2:
        raise ValueError(f"{path}: {len(data)} distinct times, at least 2 needed")

    waves = Waves(str(path), time, {name: data[:, index] for index, name in enumerate(header)})
    missing = [name for name in names if name not in waves]
    if missing:
        raise ValueError(f"{path}: no column {' '.join(missing)} (columns: {' '.join(waves.names)})")
    return waves
