from pathlib import Path

import numpy as np

from measure import MeasurementError


def read_columns(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"missing file: {path}")
    try:
        raw = path.read_bytes()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from None

    # wrdata writes plain ASCII, so anything else is a damaged or foreign file
    if b"\0" in raw:
        raise MeasurementError(f"binary data in {path}: not a wrdata table")
    try:
        text = raw.decode("ascii")
    except UnicodeDecodeError as error:
        raise MeasurementError(f"binary data in {path} at byte {error.start}: not a wrdata table") from None
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise MeasurementError(f"empty file: {path}")

    # header
    names = lines[0]
    if is_number(names[0]):
        raise MeasurementError(f"no column names in {path}: write it with wr_vecnames set")
    if len(set(names)) != len(names):
        raise MeasurementError(f"repeated column name in {path}: {' '.join(names)}")
    if len(lines) < 2:
        raise MeasurementError(f"no data rows in {path}")

    # rows
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(names):
            raise MeasurementError(f"garbled line {number} in {path}: {len(row)} fields for {len(names)} columns")
    try:
        data = np.array(lines[1:], dtype=float)
    except ValueError as error:
        raise MeasurementError(f"garbled number in {path}: {error}") from None
    if not np.all(np.isfinite(data)):
        row = int(np.argwhere(~np.isfinite(data))[0][0]) + 2
        raise MeasurementError(f"NaN or infinite value in {path} at line {row}")

    # wrdata prints nine digits, so two close time points can print equal. The later one is kept.
    time = data[:, 0]
    step = np.diff(time)
    if np.any(step < 0):
        row = int(np.argmax(step < 0)) + 3
        raise MeasurementError(f"time column of {path} is not monotonic at line {row}")
    keep = np.append(step > 0, True)
    data = data[keep]

    return {name: data[:, index] for index, name in enumerate(names)}


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def require(columns, names, source):
    missing = [name for name in names if name not in columns]
    if missing:
        raise MeasurementError(f"{source} has no column {', '.join(missing)} (columns: {' '.join(columns)})")
    return [columns[name] for name in names]


def falling_edges(time, value, threshold):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1:
        raise MeasurementError("time and value must be one-dimensional and of equal length")
    crossing = np.flatnonzero((value[:-1] >= threshold) & (value[1:] < threshold))
    before = value[crossing]
    after = value[crossing + 1]
    fraction = (before - threshold) / (before - after)
    return time[crossing] + fraction * (time[crossing + 1] - time[crossing])


def rising_edges(time, value, threshold):
    return falling_edges(time, -np.asarray(value, dtype=float), -threshold)


def pulse_widths(time, value, threshold):
    """Width of every whole pulse above threshold, from its rising to its falling crossing."""
    rises = rising_edges(time, value, threshold)
    falls = falling_edges(time, value, threshold)
    if rises.size == 0:
        raise MeasurementError("no rising edge in the record")
    falls = falls[falls > rises[0]]
    count = min(rises.size, falls.size)
    if count == 0 or np.any(falls[:count] < rises[:count]) or np.any(rises[1:count] < falls[:count - 1]):
        raise MeasurementError("rising and falling edges do not alternate")
    return falls[:count] - rises[:count]


def value_at(time, value, instants):
    time = np.asarray(time, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasurementError(
            f"instants from {instants.min():.6g} s to {instants.max():.6g} s lie outside "
            f"the record from {time[0]:.6g} s to {time[-1]:.6g} s")
    return np.interp(instants, time, value)


def clock_period(edges):
    """The median spacing of clock edges, which must all lie within 1 % of it.

    A missing or extra clock pulse would shift every later sample taken at these edges.
    """
    spacing = np.diff(np.asarray(edges, dtype=float))
    period = float(np.median(spacing))
    if np.max(np.abs(spacing - period)) > 0.01 * period:
        raise MeasurementError(f"p1 edges are not evenly spaced: {spacing.min():.6g} s to {spacing.max():.6g} s")
    return period
