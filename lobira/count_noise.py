"""Count noise of one conversion, estimated from the ring current's .noise spectrum."""

import os
import re
import sys
from pathlib import Path

import numpy as np

CLOCK = 1e6
WINDOWS = [2 ** (10 + 2 * window) / CLOCK for window in range(4)]
RECIPROCAL_PERIODS = [2 ** (5 + 2 * window) for window in range(4)]


def read_spectrum(path):
    """Frequency and noise density columns of an ngspice wrdata file with a title row."""
    rows = Path(path).read_text().split("\n")
    if not rows or "frequency" not in rows[0]:
        raise ValueError(f"{path} has no frequency column title")
    try:
        table = np.array([[float(field) for field in row.split()] for row in rows[1:] if row.strip()])
    except ValueError as failure:
        raise ValueError(f"{path} holds a line that is not numbers: {failure}") from None
    if table.ndim != 2 or table.shape[1] != 2 or len(table) < 10:
        raise ValueError(f"{path} must hold at least 10 rows of two columns")
    frequency, density = table[:, 0], table[:, 1]
    if not np.all(np.isfinite(table)) or np.any(density < 0) or np.any(np.diff(frequency) <= 0):
        raise ValueError(f"{path} holds a non-finite, negative or unsorted value")
    return frequency, density


def averaged_sigma(frequency, density, window):
    """RMS of the noise averaged over one window, over the band of the spectrum.

    A count is the mean frequency over the window, so the noise passes a sinc filter of the window
    length. Flicker noise makes the integral grow as the band reaches lower, so the answer holds for
    the band of the spectrum alone.
    """
    if window <= 0:
        raise ValueError(f"window must be positive, got {window!r}")
    argument = np.pi * frequency * window
    weight = np.sinc(argument / np.pi) ** 2
    return float(np.sqrt(np.trapezoid(density ** 2 * weight, frequency)))


def count_sigma(frequency, density, current, fout, window):
    """Count noise in counts, for FOUT proportional to the ring current."""
    if current <= 0 or fout <= 0:
        raise ValueError("ring current and FOUT must be positive")
    return fout * window * averaged_sigma(frequency, density, window) / current


def reciprocal_sigma_hz(frequency, density, current, fout, periods):
    """FOUT noise in Hz of a reciprocal reading, which averages the frequency over its periods."""
    if current <= 0 or fout <= 0 or periods <= 0:
        raise ValueError("ring current, FOUT and periods must be positive")
    return fout * averaged_sigma(frequency, density, periods / fout) / current


def read_figure(log, name):
    found = re.findall(rf"^{name} = ([-+0-9.eE]+)\s*$", Path(log).read_text(), re.MULTILINE)
    if not found:
        raise ValueError(f"{log} holds no line '{name} = number'")
    return float(found[-1])


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    frequency, density = read_spectrum(folder / "ring_noise.dat")
    current = read_figure(folder / "run.log", "ring_na") * 1e-9
    fout = 50e3
    print(f"band_low_hz = {frequency[0]:g}")
    for index, window in enumerate(WINDOWS):
        print(f"count_sigma_w{index} = {count_sigma(frequency, density, current, fout, window):.4g}")
    for index, periods in enumerate(RECIPROCAL_PERIODS):
        print(f"reciprocal_sigma_hz_w{index} = {reciprocal_sigma_hz(frequency, density, current, fout, periods):.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (KeyError, OSError, ValueError) as failure:
        print(f"count_noise: {failure}", file=sys.stderr)
        sys.exit(1)
