import math

import numpy as np
import pytest

from lobira.count_noise import averaged_sigma, count_sigma, read_figure, read_spectrum, reciprocal_sigma_hz



def white(level=1e-12, low=1e-2, high=1e7, points=4000):
    frequency = np.logspace(math.log10(low), math.log10(high), points)
    return frequency, np.full_like(frequency, level)


def test_white_noise_averages_as_one_over_two_windows():
    frequency, density = white()
    for window in (1e-3, 4e-3):
        expected = 1e-12 / math.sqrt(2 * window)
        assert averaged_sigma(frequency, density, window) == pytest.approx(expected, rel=0.01)


def test_longer_window_averages_more():
    frequency, density = white()
    short, long = (averaged_sigma(frequency, density, window) for window in (1e-3, 16e-3))
    assert long == pytest.approx(short / 4, rel=0.01)


def test_count_sigma_scales_with_counts():
    frequency, density = white()
    sigma = count_sigma(frequency, density, current=100e-9, fout=50e3, window=1e-3)
    expected = 50e3 * 1e-3 * (1e-12 / math.sqrt(2e-3)) / 100e-9
    assert sigma == pytest.approx(expected, rel=0.01)
    with pytest.raises(ValueError):
        count_sigma(frequency, density, current=-100e-9, fout=50e3, window=1e-3)


def test_reciprocal_sigma_averages_over_its_periods():
    frequency, density = white()
    sigma = reciprocal_sigma_hz(frequency, density, current=100e-9, fout=50e3, periods=32)
    expected = 50e3 * (1e-12 / math.sqrt(2 * 32 / 50e3)) / 100e-9
    assert sigma == pytest.approx(expected, rel=0.01)
    longer = reciprocal_sigma_hz(frequency, density, current=100e-9, fout=50e3, periods=128)
    assert longer == pytest.approx(sigma / 2, rel=0.01)
    with pytest.raises(ValueError):
        reciprocal_sigma_hz(frequency, density, current=100e-9, fout=50e3, periods=0)


def test_spectrum_file(tmp_path):
    good = tmp_path / "good.dat"
    rows = [" frequency         inoise_spectrum"] + [f" {10.0 ** k:.6e}  {1e-12:.6e}" for k in range(12)]
    good.write_text("\n".join(rows) + "\n")
    frequency, density = read_spectrum(good)
    assert len(frequency) == 12 and density[0] == pytest.approx(1e-12)


@pytest.mark.parametrize("text", [
    "",
    " frequency inoise_spectrum\n 1 2\n",
    " frequency inoise_spectrum\n" + "".join(f" {k} nan\n" for k in range(1, 13)),
    " frequency inoise_spectrum\n" + "".join(f" {13 - k} 1e-12\n" for k in range(1, 13)),
    " frequency inoise_spectrum\n" + "".join(f" {k} x\n" for k in range(1, 13)),
])
def test_garbled_spectrum_fails(tmp_path, text):
    path = tmp_path / "bad.dat"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_spectrum(path)


def test_missing_figure_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("ring_na = 146.5\nother = 1\n")
    assert read_figure(log, "ring_na") == pytest.approx(146.5)
    with pytest.raises(ValueError):
        read_figure(log, "fout_khz")
