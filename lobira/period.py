"""Period of FOUT from a sampled waveform."""

from pathlib import Path
from typing import NamedTuple

import numpy as np


class Period(NamedTuple):
    mean: float
    periods: list


def rising_crossings(time, voltage, threshold):
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    check_waveform(time, voltage)

    below = voltage[:-1] < threshold
    above = voltage[1:] >= threshold
    index = np.nonzero(below & above)[0]

    # linear interpolation between the two samples
    t0, t1 = time[index], time[index + 1]
    v0, v1 = voltage[index], voltage[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def measure_period(time, voltage, supply, periods, threshold=None):
    if periods < 1:
        raise ValueError(f"need at least one period, got {periods}")
    if threshold is None:
        threshold = 0.5 * supply

    crossings = rising_crossings(time, voltage, threshold)
    if len(crossings) < periods + 1:
        raise ValueError(
            f"{periods} full periods need {periods + 1} rising crossings of {threshold:g} V, "
            f"found {len(crossings)}"
        )

    spans = np.diff(crossings[-(periods + 1):])
    return Period(float(np.mean(spans)), [float(span) for span in spans])


def check_waveform(time, voltage):
    if time.ndim != 1 or voltage.ndim != 1:
        raise ValueError("time and voltage must be one-dimensional")
    if len(time) != len(voltage):
        raise ValueError(f"time has {len(time)} samples but voltage has {len(voltage)}")
    if len(time) < 2:
        raise ValueError(f"waveform has {len(time)} samples, too few for a crossing")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(voltage)):
        raise ValueError("waveform holds NaN or infinite samples")
    steps = np.diff(time)
    if np.any(steps <= 0):
        first = int(np.argmax(steps <= 0))
        raise ValueError(
            f"time does not increase at sample {first + 1} ({time[first]:g} s then {time[first + 1]:g} s)"
        )


def read_wrdata(path):
    """Time and value columns of an ngspice wrdata file with one vector."""
    path = Path(path)
    rows = []
    with path.open() as stream:
        for number, line in enumerate(stream, start=1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2:
                raise ValueError(f"{path}:{number}: expected time and value, got {line.strip()!r}")
            try:
                row = [float(field) for field in fields]
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number in {line.strip()!r}") from None
            if not all(np.isfinite(row)):
                raise ValueError(f"{path}:{number}: non-finite value in {line.strip()!r}")
            rows.append(row)

    if not rows:
        raise ValueError(f"{path}: file holds no samples")
    data = np.array(rows)
    return data[:, 0], data[:, 1]
