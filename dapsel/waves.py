"""Reading ngspice wrdata records and finding threshold crossings."""

import numpy as np


class RecordError(ValueError):
    """A record that is missing, empty or garbled."""


def read_wrdata(path, names):
    """Return time and a dict of named vectors from a wrdata file.

    wrdata writes one (time, value) column pair a vector, in the order of
    the wrdata line, so `names` must list the vectors in that order.
    """
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise RecordError(f"{path}: {error}") from error
    if data.shape[0] < 2:
        raise RecordError(f"{path}: fewer than two time points")
    if data.shape[1] != 2 * len(names):
        raise RecordError(
            f"{path}: {data.shape[1]} columns, expected {2 * len(names)} for {len(names)} vectors")
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path}: a value is not finite")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise RecordError(f"{path}: time runs backwards")
    return time, {name: data[:, 2 * k + 1] for k, name in enumerate(names)}


def crossings(time, values, level, direction):
    """Times where `values` crosses `level`, linearly interpolated.

    direction is +1 for upward crossings and -1 for downward ones.
    """
    above = values > level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = values[index], values[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def value_at(time, values, when):
    if when < time[0] or when > time[-1]:
        raise RecordError(f"no sample at {when:g} s (record covers {time[0]:g} to {time[-1]:g} s)")
    return float(np.interp(when, time, values))
