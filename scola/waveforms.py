"""ngspice wrdata files"""

from pathlib import Path

import numpy as np


def read_wrdata(path, names):
    """Read a wrdata file of len(names) vectors into a time vector and a dict of vectors."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no waveform file")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: unreadable waveform file ({error})") from error
    if data.shape[0] < 2 or data.shape[1] != 2 * len(names):
        raise ValueError(f"{path}: expected {2 * len(names)} columns of data, found shape {data.shape}")
    time = data[:, 0]
    if np.any(np.diff(time) < 0) or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: time must rise and every value must be finite")
    for column in range(2, data.shape[1], 2):
        if not np.array_equal(data[:, column], time):
            raise ValueError(f"{path}: the vectors do not share one time axis")
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(names)}
