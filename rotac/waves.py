"""Reading simulator output."""

from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A waveform or result that can't be measured. It must fail the bench, never pass as zero."""


def read_wrdata(path, names, sweep=False):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns the scale (time, or a swept source) and a dict of the named columns. Every name
    must be present and every value a number. Time must strictly increase, a sweep must be
    strictly monotonic in either direction.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: holds no data")
    header = [word.lower() for word in lines[0].split()]
    columns = {}
    for name in names:
        if name.lower() not in header:
            raise MeasureError(f"{path}: no column {name} (has {' '.join(header)})")
        columns[name] = header.index(name.lower())
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: rows do not match the header's {len(header)} columns")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds a value that is not finite")
    time = data[:, 0]
    steps = np.diff(time)
    if not (np.all(steps > 0) or sweep and np.all(steps < 0)):
        raise MeasureError(f"{path}: the scale is not monotonic")
    return time, {name: data[:, index] for name, index in columns.items()}


def figure(name, value):
    """Print one figure in the form that the sign-off reads."""
    if value is None or not np.isfinite(value):
        raise MeasureError(f"{name} has no finite value")
    print(f"{name} = {value:.6g}", flush=True)
