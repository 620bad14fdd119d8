import pytest

from lobira.drift_bench import worst_drift
from lobira.wakeup_bench import wake_figures


# drift

def test_drift_known_answer():
    worst, point = worst_drift(50e3, {(27, 1.2): 50e3, (-40, 1.14): 53e3, (105, 1.26): 48e3})
    assert worst == pytest.approx(6.0)
    assert point == (-40, 1.14)


@pytest.mark.parametrize("low, high", [(46e3, 52e3), (48e3, 55e3)])
def test_drift_picks_larger_in_both_orders(low, high):
    expected = max(abs(low / 50e3 - 1), abs(high / 50e3 - 1)) * 100
    one, _ = worst_drift(50e3, {"a": low, "b": high})
    other, _ = worst_drift(50e3, {"a": high, "b": low})
    assert one == pytest.approx(expected)
    assert other == pytest.approx(expected)


def test_drift_is_a_magnitude():
    worst, _ = worst_drift(50e3, {"cold": 45e3})
    assert worst == pytest.approx(10.0)


@pytest.mark.parametrize("reference, points", [(0.0, {"a": 1.0}), (50e3, {})])
def test_drift_bad_input(reference, points):
    with pytest.raises(ValueError):
        worst_drift(reference, points)


# wake-up

def edges(first, periods):
    times = [first]
    for period in periods:
        times.append(times[-1] + period)
    return times


def test_wake_known_answer():
    # 25 us to the first edge, a long first period, then 20 us periods
    crossings = edges(26.005e-6, [24e-6, 20.1e-6] + [20e-6] * 6)
    figures = wake_figures(crossings, enable=1.005e-6)
    assert figures["first_edge_us"] == pytest.approx(25.0)
    assert figures["period2_error_pct"] == pytest.approx(0.5)
    assert figures["period2_end_us"] == pytest.approx(25.0 + 24.0 + 20.1)
    assert figures["settled_khz"] == pytest.approx(50.0)


def test_wake_second_period_not_first():
    fast_second = wake_figures(edges(10e-6, [30e-6, 19e-6] + [20e-6] * 5), enable=0.0)
    slow_second = wake_figures(edges(10e-6, [19e-6, 30e-6] + [20e-6] * 5), enable=0.0)
    assert fast_second["period2_error_pct"] == pytest.approx(-5.0)
    assert slow_second["period2_error_pct"] == pytest.approx(50.0)


@pytest.mark.parametrize("crossings", [
    [1e-5, 2e-5, 3e-5],
    edges(10e-6, [20e-6, -5e-6] + [20e-6] * 5),
    edges(0.5e-6, [20e-6] * 7),
])
def test_wake_bad_input(crossings):
    with pytest.raises(ValueError):
        wake_figures(crossings, enable=1e-6)
