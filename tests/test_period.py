from pathlib import Path

import numpy as np
import pytest

from lobira.period import measure_period, read_wrdata, rising_crossings

CASES = Path(__file__).resolve().parent / "cases"


def trapezoid(periods, highs, ramp=2e-6, supply=1.2, step=0.37e-6, start=1e-6):
    """Coarsely sampled pulse train with linear edges; returns samples and the rising-edge midpoints."""
    corners_t, corners_v, rising = [0.0], [0.0], []
    t = start
    for period, high in zip(periods, highs):
        corners_t += [t, t + ramp, t + ramp + high, t + 2 * ramp + high]
        corners_v += [0.0, supply, supply, 0.0]
        rising.append(t + ramp / 2)
        t += period
    corners_t.append(t)
    corners_v.append(0.0)
    time = np.arange(0.0, t, step)
    return time, np.interp(time, corners_t, corners_v), np.array(rising)


# known answers

def test_unequal_high_and_low_times():
    time, voltage, rising = trapezoid([20e-6] * 6, [5e-6] * 6)
    result = measure_period(time, voltage, supply=1.2, periods=4)
    assert result.mean == pytest.approx(20e-6, rel=1e-9)
    assert result.periods == pytest.approx([20e-6] * 4, rel=1e-9)


def test_crossings_are_rising_edges():
    time, voltage, rising = trapezoid([20e-6] * 4, [5e-6] * 4)
    crossings = rising_crossings(time, voltage, 0.6)
    assert crossings == pytest.approx(rising, abs=1e-12)

    # falling midpoints sit a ramp and a high time later, and must not be reported
    falling = rising + 2e-6 + 5e-6
    assert not np.allclose(crossings, falling, atol=1e-7)


def test_last_periods_of_a_varying_train():
    periods = [20e-6, 22e-6, 19e-6, 25e-6, 21e-6, 18e-6]
    highs = [5e-6, 12e-6, 7e-6, 3e-6, 9e-6, 6e-6]
    time, voltage, rising = trapezoid(periods, highs)
    result = measure_period(time, voltage, supply=1.2, periods=3)

    # rising to rising over the last three; falling to falling would give 23, 27 and 15 us
    assert result.periods == pytest.approx(list(np.diff(rising)[-3:]), rel=1e-9)
    assert result.periods == pytest.approx([19e-6, 25e-6, 21e-6], rel=1e-9)
    assert result.mean == pytest.approx(65e-6 / 3, rel=1e-9)


def test_threshold_from_supply_and_explicit():
    time, voltage, rising = trapezoid([20e-6] * 3, [5e-6] * 3, ramp=4e-6)

    # half of 1.2 V is the ramp's midpoint, a quarter of the ramp's height is 1 us into it
    assert rising_crossings(time, voltage, 0.6)[0] == pytest.approx(1e-6 + 2e-6, abs=1e-12)
    assert rising_crossings(time, voltage, 0.3)[0] == pytest.approx(1e-6 + 1e-6, abs=1e-12)

    # a 2 V supply puts the threshold at 1 V, 10/3 us into the ramp
    assert rising_crossings(time, voltage, 1.0)[0] == pytest.approx(1e-6 + 10e-6 / 3, abs=1e-12)
    result = measure_period(time, voltage, supply=2.0, periods=1)
    assert result.mean == pytest.approx(20e-6, rel=1e-9)


def test_ngspice_wrdata_square():
    time, voltage = read_wrdata(CASES / "wrdata_square.dat")
    assert len(time) == len(voltage) == 245
    assert rising_crossings(time, voltage, 0.6) == pytest.approx([2e-6, 22e-6, 42e-6, 62e-6, 82e-6], abs=1e-12)
    result = measure_period(time, voltage, supply=1.2, periods=3)
    assert result.mean == pytest.approx(20e-6, rel=1e-9)


# bad input

def test_unequal_lengths():
    with pytest.raises(ValueError, match="samples"):
        measure_period([0, 1, 2], [0, 1], supply=1.2, periods=1)


@pytest.mark.parametrize("time", [[0, 1, 1, 2], [0, 2, 1, 3]])
def test_time_not_increasing(time):
    with pytest.raises(ValueError, match="does not increase"):
        measure_period(time, [0, 1, 0, 1], supply=1.2, periods=1)


@pytest.mark.parametrize("which", ["time", "voltage"])
def test_nan(which):
    time, voltage, rising = trapezoid([20e-6] * 4, [5e-6] * 4)
    if which == "time":
        time[10] = np.nan
    else:
        voltage[10] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        measure_period(time, voltage, supply=1.2, periods=2)


def test_too_few_crossings():
    time, voltage, rising = trapezoid([20e-6] * 3, [5e-6] * 3)
    assert measure_period(time, voltage, supply=1.2, periods=2).mean == pytest.approx(20e-6)
    with pytest.raises(ValueError, match="3 full periods need 4 rising crossings"):
        measure_period(time, voltage, supply=1.2, periods=3)


def test_flat_waveform():
    with pytest.raises(ValueError, match="found 0"):
        measure_period(np.arange(100.0), np.full(100, 1.2), supply=1.2, periods=1)


def test_no_periods_asked():
    time, voltage, rising = trapezoid([20e-6] * 3, [5e-6] * 3)
    with pytest.raises(ValueError):
        measure_period(time, voltage, supply=1.2, periods=0)


def test_empty_arrays():
    with pytest.raises(ValueError):
        measure_period([], [], supply=1.2, periods=1)


@pytest.mark.parametrize(
    "name, message",
    [
        ("wrdata_empty.dat", "no samples"),
        ("wrdata_text.dat", "expected time and value"),
        ("wrdata_nan.dat", "non-finite"),
        ("wrdata_columns.dat", "expected time and value"),
    ],
)
def test_garbled_wrdata(name, message):
    with pytest.raises(ValueError, match=message):
        read_wrdata(CASES / name)


def test_garbled_line_is_located():
    with pytest.raises(ValueError, match=r"wrdata_text.dat:7:"):
        read_wrdata(CASES / "wrdata_text.dat")


def test_text_value(tmp_path):
    path = tmp_path / "word.dat"
    path.write_text(" 0.0e+00  0.0e+00\n 1.0e-07  high\n")
    with pytest.raises(ValueError, match="word.dat:2: not a number"):
        read_wrdata(path)


def test_missing_wrdata(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_wrdata(tmp_path / "absent.dat")
