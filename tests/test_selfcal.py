import pytest

from lobira.selfcal_bench import BUFFERS, drifts, line_through, ratio


def test_ratio_known_answer():
    assert ratio(40e3, 30e3, 80e3) == pytest.approx(0.2)
    assert ratio(30e3, 30e3, 80e3) == 0.0
    assert ratio(80e3, 30e3, 80e3) == 1.0


def test_ratio_refuses_reversed_references():
    with pytest.raises(ValueError, match="VREF_HI"):
        ratio(40e3, 80e3, 30e3)
    with pytest.raises(ValueError, match="VREF_HI"):
        ratio(40e3, 50e3, 50e3)


def test_line_through_buffers():
    line = line_through(20e3, 60e3)
    assert line(20e3) == pytest.approx(BUFFERS[0])
    assert line(60e3) == pytest.approx(BUFFERS[1])
    assert line(40e3) == pytest.approx(0.3)
    with pytest.raises(ValueError):
        line_through(1.0, 1.0)


def test_drifts_known_answer():
    # 10 uV/K below 27 C, 20 uV/K above, and 5 mV over the supply range at 105 C
    estimates = {}
    for temp, base in ((-40.0, 0.3 - 67 * 10e-6), (27.0, 0.3), (105.0, 0.3 + 78 * 20e-6)):
        estimates[(temp, 1.2)] = base
        estimates[(temp, 1.14)] = base
        estimates[(temp, 1.26)] = base + (5e-3 if temp == 105.0 else 0.0)
    temperature, supply = drifts(estimates)
    assert temperature == pytest.approx(20e-6)
    assert supply == pytest.approx(5e-3 / 0.12)
