"""Trim code search on measured FOUT."""

import math
from typing import NamedTuple

LOWEST_CODE = 0
HIGHEST_CODE = 31


class TrimResult(NamedTuple):
    code: int
    frequency: float
    error_pct: float
    measured: list


def search_code(measure, target=50e3, lowest=LOWEST_CODE, highest=HIGHEST_CODE):
    """Pick the trim code whose frequency is closest to target.

    measure(code) returns FOUT in Hz, and a higher code is expected to give a higher frequency. We
    bisect for the lowest code at or above target and keep it or the code below, whichever is closer
    (the upper one on a tie). Below-target codes all the way give the highest code, and a lowest code
    already above target gives the lowest.

    On a table that is not monotonic the bisection still ends on a code at or above target whose lower
    neighbour is below it, so the answer is the closer of one such pair. That pair need not hold the
    code closest to target over the whole range.
    """
    cache = {}
    measured = []

    def frequency(code):
        if code not in cache:
            value = measure(code)
            try:
                value = float(value)
            except (TypeError, ValueError):
                raise ValueError(f"code {code} measured {value!r}, not a frequency") from None
            if not math.isfinite(value) or value <= 0:
                raise ValueError(f"code {code} measured a frequency of {value!r} Hz")
            cache[code] = value
            measured.append((code, value))
        return cache[code]

    # bisection over [low, high), high past the range until a code reaches target
    low, high = lowest, highest + 1
    while low < high:
        middle = (low + high) // 2
        if frequency(middle) >= target:
            high = middle
        else:
            low = middle + 1

    if low > highest:
        code = highest
    elif low == lowest:
        code = lowest
    else:
        # low - 1 was measured below target on the way, so this costs no run
        above, below = frequency(low), frequency(low - 1)
        code = low if abs(above - target) <= abs(below - target) else low - 1

    chosen = frequency(code)
    return TrimResult(code, chosen, 100.0 * (chosen - target) / target, measured)
