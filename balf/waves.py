"""Reader for ngspice wrdata files written with wr_singlescale and wr_vecnames."""

import os

import numpy as np


class WaveError(Exception):
    """A waveform file that cannot be used."""


class Waves:
    """Named columns of one wrdata file, with time as the first column."""

    def __init__(self, path, names, data):
        self.path = path
        self.names = list(names)
        self._data = data
        self._index = {name: i for i, name in enumerate(self.names)}

    def __contains__(self, name):
        return name.lower() in self._index

    def __getitem__(self, name):
        key = name.lower()
        if key not in self._index:
            raise WaveError(f"{self.path}: no column '{name}' (columns: {' '.join(self.names)})")
        return self._data[:, self._index[key]]

    @property
    def time(self):
        return self._data[:, 0]

    def require(self, names):
        missing = [name for name in names if name.lower() not in self._index]
        if missing:
            raise WaveError(f"{self.path}: missing column(s) {', '.join(missing)}")


def _column_name(name):
    # ngspice writes v(node) for some vectors; benches refer to the bare node
    name = name.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


def _parse(path, body, width):
    """Numeric rows of the file body, naming the first bad line on failure."""
    fields = body.split()
    if len(fields) % width == 0:
        try:
            return np.array(fields, dtype=float).reshape(-1, width)
        except ValueError:
            pass

    # Slow pass, only to say where the file is broken
    for number, line in enumerate(body.splitlines(), start=2):
        row = line.split()
        if not row:
            continue
        if len(row) != width:
            raise WaveError(f"{path}:{number}: {len(row)} fields, header has {width}")
        try:
            [float(field) for field in row]
        except ValueError:
            raise WaveError(f"{path}:{number}: non-numeric field in '{line.strip()[:60]}'") from None
    raise WaveError(f"{path}: rows do not match the header")


def read(path, required=()):
    """Read a wrdata file into a Waves object, failing clearly on bad input."""
    if not os.path.isfile(path):
        raise WaveError(f"{path}: no such file")

    with open(path, encoding="ascii", errors="replace") as handle:
        header = handle.readline()
        if not header.strip():
            raise WaveError(f"{path}: empty file, or no header row of vector names")
        names = [_column_name(name) for name in header.split()]
        if names[0] != "time":
            raise WaveError(f"{path}: first column is '{names[0]}', expected 'time' "
                            "(write it with set wr_singlescale and set wr_vecnames)")
        if len(set(names)) != len(names):
            raise WaveError(f"{path}: repeated column names in the header")

        body = handle.read()

    data = _parse(path, body, len(names))
    if data.shape[0] < 2:
        raise WaveError(f"{path}: fewer than two data rows")
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path}: NaN or infinite values")

    time = data[:, 0]
    steps = np.diff(time)
    if np.any(steps < 0):
        row = int(np.argmax(steps < 0)) + 3
        raise WaveError(f"{path}:{row}: time goes backwards")
    # wrdata repeats a time point at a breakpoint; keep the later sample
    keep = np.append(steps > 0, True)
    data = data[keep]

    waves = Waves(path, names, data)
    waves.require(required)
    return waves
