import math

import numpy as np
import pytest

from lobira.electrode_bench import (
    INPUTS, SUPPLIES, TEMPS, count_step_volts, input_deck, largest_settled, ready_time, referred, settling_error,
)


def test_count_step_at_nominal_gain():
    # 53.3 Hz/mV over 65.536 ms is 3.49 counts a mV, so a tenth of a count is 28.6 uV
    assert count_step_volts(53.3e3) == pytest.approx(28.63e-6, rel=1e-3)


@pytest.mark.parametrize("gain", [0.0, -53.3e3, float("nan")])
def test_count_step_refuses_a_gain_that_is_not_positive(gain):
    with pytest.raises(ValueError):
        count_step_volts(gain)


def test_settling_error_interpolates_and_takes_the_magnitude():
    time = np.array([0.0, 1e-6, 2e-6])
    vin = np.array([0.3, 0.302, 0.2995])
    assert settling_error(time, vin, 0.5e-6, 0.3) == pytest.approx(1e-3)
    assert settling_error(time, vin, 2e-6, 0.3) == pytest.approx(0.5e-3)


def test_settling_error_refuses_a_moment_outside_the_run():
    time = np.array([0.0, 1e-6])
    with pytest.raises(ValueError):
        settling_error(time, np.array([0.3, 0.3]), 2e-6, 0.3)


def exponential_kick(kick=1e-3, delay=130e-6, capacitance=5e-12):
    return lambda resistance: kick * math.exp(-delay / (resistance * capacitance))


def test_largest_settled_finds_the_exponential_answer():
    # 1 mV decaying with R times 5 pF must fall to 28.6 uV in 130 us: R = 130u / (5p ln(1m/28.6u))
    expected = 130e-6 / (5e-12 * math.log(1e-3 / 28.6e-6))
    resistance, bounded = largest_settled(exponential_kick(), 28.6e-6, steps=20)
    assert bounded
    assert resistance == pytest.approx(expected, rel=1e-3)
    assert resistance <= expected


def test_largest_settled_halves_with_twice_the_capacitance():
    single, _ = largest_settled(exponential_kick(), 28.6e-6, steps=20)
    double, _ = largest_settled(exponential_kick(capacitance=10e-12), 28.6e-6, steps=20)
    assert double == pytest.approx(single / 2, rel=1e-3)


def test_largest_settled_reports_both_ends_as_unbounded():
    assert largest_settled(lambda resistance: 1.0, 1e-6) == (1e6, False)
    assert largest_settled(lambda resistance: 0.0, 1e-6) == (1e9, False)


def grid(tc_hz_per_k, supply_hz_per_v, gain=53.3e3):
    """FOUT over the grid for a linear transfer with known temperature and supply slopes."""
    return {
        (vin, temp, vdd): 50e3 + gain * (vin - 0.3) + tc_hz_per_k * (temp - 27) + supply_hz_per_v * (vdd - 1.2)
        for vin in INPUTS for temp in TEMPS for vdd in SUPPLIES
    }


def test_referred_figures_of_a_known_grid():
    # 18.7 Hz/K at 53.3 Hz/mV is 0.351 mV/K, and -3.75 kHz/V is -70.4 mV/V
    tc, sensitivity = referred(grid(18.7, -3.75e3), 53.3e3, 0.3)
    assert tc == pytest.approx(0.3508, rel=1e-3)
    assert sensitivity == pytest.approx(-70.36, rel=1e-3)


def test_referred_signs_follow_the_slopes():
    tc, sensitivity = referred(grid(-18.7, 3.75e3), 53.3e3, 0.1)
    assert tc < 0 < sensitivity


def test_referred_picks_the_largest_supply_sensitivity_in_either_order():
    for hot, cold in ((2e3, -5e3), (-5e3, 2e3)):
        frequencies = grid(0.0, 0.0)
        for vdd in SUPPLIES:
            frequencies[(0.5, TEMPS[-1], vdd)] += hot * (vdd - 1.2)
            frequencies[(0.5, TEMPS[0], vdd)] += cold * (vdd - 1.2)
        _, sensitivity = referred(frequencies, 50e3, 0.5)
        assert sensitivity == pytest.approx(-5e3 / 50e3 * 1e3, rel=1e-6)


def test_referred_refuses_a_missing_point_and_a_bad_gain():
    frequencies = grid(0.0, 0.0)
    del frequencies[(0.3, TEMPS[0], 1.2)]
    with pytest.raises(KeyError):
        referred(frequencies, 53.3e3, 0.3)
    with pytest.raises(ValueError):
        referred(grid(0.0, 0.0), 0.0, 0.3)


def test_ready_time_interpolates_the_first_rise():
    time = np.array([0.0, 1e-6, 2e-6, 3e-6])
    ready = np.array([0.0, 0.0, 1.2, 1.2])
    assert ready_time(time, ready, 1.2) == pytest.approx(1.5e-6)


def test_ready_time_fails_when_ready_never_rises():
    with pytest.raises(ValueError):
        ready_time(np.array([0.0, 1e-6]), np.array([0.0, 0.1]), 1.2)


def test_input_deck_parks_the_ring_and_sets_the_electrode(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    deck = input_deck(20e6, False, 1e-3, 1.2, 0.3, output="low.dat")
    assert "relectrode emf vin 2e+07" in deck
    assert "vrun run_drive 0 0" in deck
    assert "ven en_drive 0 0" in deck
    assert "wrdata low.dat" in deck


def test_input_deck_fails_when_the_pins_change(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setattr("lobira.electrode_bench.INPUT_DECK", "relectrode emf vin 10meg\n")
    with pytest.raises(ValueError):
        input_deck(20e6, True, 1e-3, 1.2, 0.3)
