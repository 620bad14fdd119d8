import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from lobira import model_bench
from lobira.model_bench import (
    MirrorRun, converter_parameters, error_pct, icomp_parameters, mean_over, mirror_parameters, model_card,
    model_frequency, read_figures, ring_current, ring_parameters,
)
from lobira.model_records import end_point_inl, reversals, trim_samples, trim_summary

ROOT = Path(__file__).resolve().parent.parent

# the defaults of model/lobira_channel.va
DEFAULTS = {
    "converter_gain": 3.333e-6, "converter_offset": 0.0, "stage1_ratio": 0.2083,
    "stage2_fixed": 0.1468, "stage2_bit0": 0.00565, "stage2_bit1": 0.0113, "stage2_bit2": 0.0226,
    "stage2_bit3": 0.0452, "stage2_bit4": 0.0904, "icomp": 0.38e-6,
    "ring_current_low": 100e-9, "ring_frequency_low": 36e3,
    "ring_current_high": 200e-9, "ring_frequency_high": 72e3, "spread": 0.0,
    "converter_bend": 0.0, "converter_vin_low": 0.1, "converter_vin_high": 0.5, "ring_bend": 0.0,
    "icomp_slope": 0.0, "icomp_vin": 0.3,
    "vref_low": 0.15, "vref_high": 0.45, "vref_low_slope": 0.0, "vref_high_slope": 0.0,
}

# Both bows at once: the twin at 0.3 V drops by 2e-7 x 0.2 x 0.2 = 8 nA to 0.9919 uA, the ring current
# to 0.2372 (0.2083 x 0.9919 uA + 0.38 uA) = 139.1445 nA, and the ring adds
# -2e16 x 39.1445 nA x -60.8555 nA = 47.64 Hz to its line's 50092.04 Hz.
BENT = {"converter_bend": 2e-7, "ring_bend": -2e16}
BENT_CODE16 = 50139.68

# FOUT at VIN 0.3 V worked by hand from the defaults: the ring current is
# (0.1468 + 0.0904) (0.2083 x 0.9999 uA + 0.38 uA) = 139.5398 nA at code 16, and
# (0.1468 + 0.17515) (same) = 189.3965 nA at code 31, on a line of 360 Hz/nA from 36 kHz at 100 nA.
DEFAULT_CODE16 = 50234.33
DEFAULT_CODE31 = 68182.73


# converter

def test_converter_known_answer():
    # end points on 3.35 uA/V, and the middle point 4 nA under that line
    parameters = converter_parameters({0.1: 0.33e-6, 0.3: 0.996e-6, 0.5: 1.67e-6})
    assert parameters["converter_gain"] == pytest.approx(3.35e-6, rel=1e-9)
    assert parameters["converter_offset"] == pytest.approx(-5e-9, rel=1e-6)
    assert parameters["converter_bend"] == pytest.approx(4e-9 / 0.04, rel=1e-6)
    assert (parameters["converter_vin_low"], parameters["converter_vin_high"]) == (0.1, 0.5)


def test_converter_points_in_either_order():
    forward = converter_parameters({0.1: 0.34e-6, 0.3: 1.0e-6, 0.5: 1.66e-6})
    backward = converter_parameters({0.5: 1.66e-6, 0.3: 1.0e-6, 0.1: 0.34e-6})
    assert forward == backward
    assert forward["converter_offset"] == pytest.approx(+10e-9, rel=1e-6)
    assert forward["converter_bend"] == pytest.approx(0.0, abs=1e-15)


@pytest.mark.parametrize("points", [
    {0.1: 1.67e-6, 0.3: 1e-6, 0.5: 0.33e-6},
    {0.1: 1e-6, 0.3: 1e-6, 0.5: 1e-6},
    {0.1: 0.3e-6, 0.5: 1.7e-6},
    {0.1: 0.3e-6, 0.2: 0.6e-6, 0.3: 1e-6, 0.5: 1.7e-6},
])
def test_converter_bad_points(points):
    with pytest.raises(ValueError):
        converter_parameters(points)


# icomp

def test_icomp_known_answer():
    parameters = icomp_parameters({0.5: 0.398e-6, 0.1: 0.408e-6, 0.3: 0.403e-6})
    assert parameters["icomp"] == 0.403e-6
    assert parameters["icomp_vin"] == 0.3
    assert parameters["icomp_slope"] == pytest.approx(-25e-9, rel=1e-9)


def test_icomp_slope_in_the_ring_current():
    # 25 nA/V less icomp at 0.1 V than the model at 0.3 V takes, times G(16) = 0.2372
    sloped = dict(DEFAULTS, icomp_slope=-25e-9)
    change = ring_current(sloped, 0.1, 16) - ring_current(DEFAULTS, 0.1, 16)
    assert change == pytest.approx(0.2372 * 25e-9 * 0.2, rel=1e-9)
    assert ring_current(sloped, 0.3, 16) == pytest.approx(ring_current(DEFAULTS, 0.3, 16), rel=1e-12)


@pytest.mark.parametrize("points", [
    {0.1: 0.408e-6, 0.5: 0.398e-6},
    {0.1: 0.408e-6, 0.3: 0.0, 0.5: 0.398e-6},
    {0.1: -0.408e-6, 0.3: 0.403e-6, 0.5: 0.398e-6},
])
def test_icomp_bad_points(points):
    with pytest.raises(ValueError):
        icomp_parameters(points)


# mirror

RATIO = 0.2
GAINS = {0: 0.15, 1: 0.1561, 2: 0.1618, 4: 0.1745, 8: 0.1962, 16: 0.2436}


def mirror_runs(sink=0.4e-6, second_sink=0.01e-6, iin=1e-6):
    runs = [MirrorRun(code, iin, sink, GAINS[code] * (RATIO * iin + sink)) for code in GAINS]
    runs.append(MirrorRun(16, iin * 1.01, second_sink, GAINS[16] * (RATIO * iin * 1.01 + second_sink)))
    return runs


def test_mirror_known_answer():
    parameters = mirror_parameters(mirror_runs())
    assert parameters["stage1_ratio"] == pytest.approx(RATIO, rel=1e-9)
    assert parameters["stage2_fixed"] == pytest.approx(0.15, rel=1e-9)
    expected = [0.0061, 0.0118, 0.0245, 0.0462, 0.0936]
    for bit, weight in enumerate(expected):
        assert parameters[f"stage2_bit{bit}"] == pytest.approx(weight, rel=1e-7)


def test_mirror_run_order_does_not_matter():
    runs = mirror_runs()
    assert mirror_parameters(runs) == pytest.approx(mirror_parameters(runs[::-1]), rel=1e-12)


def test_mirror_sink_in_either_run():
    # the known sink in the code runs or in the second code-16 run
    one = mirror_parameters(mirror_runs(sink=0.4e-6, second_sink=0.0))
    other = mirror_parameters(mirror_runs(sink=0.0, second_sink=0.4e-6))
    assert one["stage1_ratio"] == pytest.approx(RATIO, rel=1e-9)
    assert other["stage1_ratio"] == pytest.approx(RATIO, rel=1e-9)
    assert other["stage2_bit4"] == pytest.approx(0.0936, rel=1e-7)


def test_mirror_missing_code():
    runs = [run for run in mirror_runs() if run.code != 4]
    with pytest.raises(ValueError, match="code 4"):
        mirror_parameters(runs)


def test_mirror_needs_two_code16_runs():
    runs = mirror_runs()
    with pytest.raises(ValueError, match="two code-16"):
        mirror_parameters(runs[:-1])
    with pytest.raises(ValueError, match="two code-16"):
        mirror_parameters(runs + [runs[-1]])


def test_mirror_same_sink_twice():
    with pytest.raises(ValueError, match="separate"):
        mirror_parameters(mirror_runs(sink=0.4e-6, second_sink=0.4e-6 * 1.01))


def test_mirror_dead_bit():
    # code 2 gives no more than code 0
    runs = [run._replace(iout=GAINS[0] * (RATIO * run.iin + run.sink)) if run.code == 2 else run
            for run in mirror_runs()]
    with pytest.raises(ValueError, match="stage2_bit1"):
        mirror_parameters(runs)


# ring

def test_ring_known_answer():
    # 40 and 60 kHz at 130 and 170 nA, and 30 Hz above that line at 150 nA
    parameters = ring_parameters([(130e-9, 40e3), (150e-9, 50.03e3), (170e-9, 60e3)])
    assert parameters["ring_current_low"] == 130e-9
    assert parameters["ring_frequency_high"] == 60e3
    assert parameters["ring_bend"] == pytest.approx(30 / (20e-9 * -20e-9), rel=1e-6)


def test_ring_points_sorted():
    low, middle, high = (130e-9, 46e3), (145e-9, 51e3), (160e-9, 56e3)
    assert ring_parameters([low, middle, high]) == ring_parameters([high, low, middle])


@pytest.mark.parametrize("points", [
    [(130e-9, 46e3), (160e-9, 56e3)],
    [(130e-9, 46e3), (130e-9, 47e3), (160e-9, 56e3)],
    [(130e-9, 56e3), (145e-9, 51e3), (160e-9, 46e3)],
    [(-130e-9, 46e3), (145e-9, 51e3), (160e-9, 56e3)],
])
def test_ring_bad_points(points):
    with pytest.raises(ValueError):
        ring_parameters(points)


# model equations and error figure

def test_model_frequency_known_answer():
    assert model_frequency(DEFAULTS, 0.3, 16) == pytest.approx(DEFAULT_CODE16, rel=1e-6)
    assert model_frequency(DEFAULTS, 0.3, 31) == pytest.approx(DEFAULT_CODE31, rel=1e-6)


def test_model_frequency_bows():
    assert model_frequency(dict(DEFAULTS, **BENT), 0.3, 16) == pytest.approx(BENT_CODE16, rel=1e-6)
    # the converter bow is zero at its end points
    assert model_frequency(dict(DEFAULTS, **BENT), 0.1, 16) == pytest.approx(
        model_frequency(dict(DEFAULTS, ring_bend=BENT["ring_bend"]), 0.1, 16), rel=1e-12)


def test_model_frequency_spread():
    spread = dict(DEFAULTS, spread=0.04)
    assert model_frequency(spread, 0.3, 16, sample=-1.5) == pytest.approx(DEFAULT_CODE16 * 0.94, rel=1e-6)


def test_model_frequency_bad_code():
    with pytest.raises(ValueError):
        model_frequency(DEFAULTS, 0.3, 32)


def test_error_known_answer_and_sign():
    assert error_pct(51e3, 50e3) == pytest.approx(2.0)
    assert error_pct(50e3, 51e3) == pytest.approx(-1.960784, rel=1e-6)


@pytest.mark.parametrize("model, transistor", [(0.0, 50e3), (50e3, 0.0), (math.nan, 50e3), (50e3, -1.0)])
def test_error_bad_input(model, transistor):
    with pytest.raises(ValueError):
        error_pct(model, transistor)


def test_mean_over_known_answer():
    time = np.linspace(0.0, 10.0, 11)
    assert mean_over(time, 2.0 * time, 2.5, 7.5) == pytest.approx(10.0)
    with pytest.raises(ValueError):
        mean_over(time, time, 5.0, 5.0)


# figures printed by the block decks

def test_figures_read():
    text = "noise\ntwin_300mv = 9.8945628036e-07\nsink_300mv = 4.0280419378e-07\nother = 3\n"
    figures = read_figures(text, ["twin_300mv", "sink_300mv"])
    assert figures == {"twin_300mv": 9.8945628036e-07, "sink_300mv": 4.0280419378e-07}


@pytest.mark.parametrize("text", [
    "twin_300mv = 1e-6\n",
    "twin_300mv = 1e-6\nsink_300mv = nan\n",
    "twin_300mv = 1e-6\nsink_300mv = 4e-07A\n",
    "twin_300mv = 1e-6\nsink_300mv = 4e-7\ntwin_300mv = 1e-6\n",
    "",
])
def test_figures_missing_or_garbled(text):
    with pytest.raises(ValueError):
        read_figures(text, ["twin_300mv", "sink_300mv"])


def test_card_holds_every_parameter():
    card = model_card(DEFAULTS, sample=-0.5)
    for name, value in DEFAULTS.items():
        assert f"+ {name}={value:.9g}" in card
    assert "+ sample=-0.5" in card
    incomplete = dict(DEFAULTS)
    del incomplete["icomp"]
    with pytest.raises(ValueError, match="icomp"):
        model_card(incomplete)


# the compiled model in ngspice

@pytest.fixture
def compiled_model(tmp_path, monkeypatch):
    if shutil.which("openvaf") is None:
        pytest.fail("openvaf is not installed")
    osdi = tmp_path / "lobira_channel.osdi"
    subprocess.run(["openvaf", str(ROOT / "model" / "lobira_channel.va"), "-o", str(osdi)], check=True)
    monkeypatch.setattr(model_bench, "OSDI", osdi)
    card = tmp_path / "defaults.spice"
    card.write_text(".model channel lobira_channel\n")
    return card


@pytest.mark.parametrize("code, expected", [(16, DEFAULT_CODE16), (31, DEFAULT_CODE31)])
def test_model_in_ngspice_at_defaults(compiled_model, tmp_path, code, expected):
    frequency = model_bench.run_model(tmp_path, compiled_model, 1.2, 0.3, code, f"defaults_code{code}")
    assert frequency == pytest.approx(expected, rel=1e-3)


def test_model_in_ngspice_with_bows(compiled_model, tmp_path):
    card = tmp_path / "bent.spice"
    card.write_text(".model channel lobira_channel converter_bend=2e-7 ring_bend=-2e16\n")
    frequency = model_bench.run_model(tmp_path, card, 1.2, 0.3, 16, "bent")
    assert frequency == pytest.approx(BENT_CODE16, rel=3e-4)


# records

def test_inl_known_answer():
    vin = [0.1, 0.2, 0.3, 0.4, 0.5]
    # the line runs 40 to 60 kHz, and 0.2 V sits 100 Hz above it: 0.5% of span
    frequency = [40e3, 45.1e3, 50e3, 55e3, 60e3]
    inl, where = end_point_inl(vin, frequency)
    assert inl == pytest.approx(0.5)
    assert where == 0.2


def test_inl_largest_of_either_sign():
    vin = [0.1, 0.2, 0.3, 0.4, 0.5]
    above = end_point_inl(vin, [40e3, 45.1e3, 49.8e3, 55e3, 60e3])
    below = end_point_inl(vin, [40e3, 44.8e3, 50.1e3, 55e3, 60e3])
    assert above == (pytest.approx(1.0), 0.3)
    assert below == (pytest.approx(1.0), 0.2)


@pytest.mark.parametrize("vin, frequency", [
    ([0.1, 0.5], [40e3, 60e3]),
    ([0.1, 0.3, 0.5], [40e3, 50e3]),
    ([0.1, 0.3, 0.3], [40e3, 50e3, 60e3]),
    ([0.1, 0.3, 0.5], [60e3, 50e3, 40e3]),
    ([0.1, 0.3, 0.5], [40e3, math.nan, 60e3]),
])
def test_inl_bad_input(vin, frequency):
    with pytest.raises(ValueError):
        end_point_inl(vin, frequency)


def test_reversals_counted():
    assert reversals([1.0, 2.0, 3.0]) == 0
    assert reversals([1.0, 3.0, 2.0, 4.0, 3.5]) == 2


def architecture_table(code16=51.5e3):
    return [code16 * (26 + code) / 42 for code in range(32)]


def test_trim_samples_known_answer():
    # a sample 6% low lands on code 17 at 49.56 kHz of the (26 + code) table
    results = trim_samples(architecture_table(), 0.03, [0.0, -2.0])
    assert [result.code for result in results] == [15, 17]
    assert results[1].frequency == pytest.approx(49.563e3, rel=1e-4)


def test_trim_summary_worst_in_both_orders():
    results = trim_samples(architecture_table(), 0.03, [0.0, -2.0])
    forward, _ = trim_summary(results)
    backward, codes = trim_summary(results[::-1])
    assert forward == backward
    worst = max(abs(result.error_pct) for result in results)
    assert forward["worst_pct"] == pytest.approx(worst)
    assert codes[15] == 1 and codes[17] == 1 and codes.sum() == 2


def test_trim_summary_counts_clamped_samples():
    # far low samples run out of codes and clamp at 31
    results = trim_samples(architecture_table(), 0.1, [0.0, -3.0, -4.0])
    summary, codes = trim_summary(results)
    assert codes[31] == 2
    assert summary["outside"] == 2
    assert summary["lowest_pct"] < -2


@pytest.mark.parametrize("table", [architecture_table()[:31], []])
def test_trim_samples_bad_table(table):
    with pytest.raises(ValueError):
        trim_samples(table, 0.03, [0.0])


def test_model_in_ngspice_with_icomp_slope(compiled_model, tmp_path):
    # at VIN 0.1 V the ring current is 0.2372 (0.2083 x 0.3333 uA + 0.38 uA + 5 nA) = 107.7899 nA
    card = tmp_path / "sloped.spice"
    card.write_text(".model channel lobira_channel icomp_slope=-25e-9\n")
    frequency = model_bench.run_model(tmp_path, card, 1.2, 0.1, 16, "sloped", stop=300e-6)
    assert frequency == pytest.approx(38804.38, rel=3e-4)


# input select and the bandgap's ready

@pytest.mark.parametrize("sel, vin", [(1, 0.15), (2, 0.45), (3, 0.3)])
def test_model_in_ngspice_converts_the_selected_input(compiled_model, tmp_path, sel, vin):
    frequency = model_bench.run_model(tmp_path, compiled_model, 1.2, 0.3, 16, f"sel{sel}", sel=sel)
    assert frequency == pytest.approx(model_frequency(DEFAULTS, vin, 16), rel=1e-3)


def test_model_deck_refuses_bad_sel(compiled_model, tmp_path):
    with pytest.raises(ValueError):
        model_bench.model_deck(compiled_model, 1.2, 0.3, 16, "bad", sel=4)


REF_READY_DECK = """\
* ref_ready of the channel model after EN at 1 us
.include {card}
vvdda vdda 0 1.2
vemf emf 0 0.3
relectrode emf vin 10meg
ven en_drive 0 pwl(0 0 1u 0 1.01u 1.2)
ren en_drive en 1k
rsleep sleep 0 1k
vsel0 sel0_drive 0 {sel0:g}
rsel0 sel0_drive sel0 1k
rsel1 sel1 0 1k
rrun run 0 1k
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 0 1k
rtrim4 trim4 0 1k
nchan vdda 0 en sleep sel0 sel1 run vin trim0 trim1 trim2 trim3 trim4 fout ready ref_ready channel
cfout fout 0 10f
cref_ready ref_ready 0 10f
.control
pre_osdi {osdi}
set num_threads=1
tran 0.05u 40u 0 0.05u
meas tran top max v(ref_ready)
echo "highest = $&top"
meas tran edge when v(ref_ready)=0.6 rise=1
echo "rise = $&edge"
.endc
.end
"""


def ref_ready_run(card, folder, sel0):
    deck = folder / f"ref_ready_sel{sel0}.sp"
    deck.write_text(REF_READY_DECK.format(card=card, osdi=model_bench.OSDI, sel0=1.2 * sel0))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


def test_model_ref_ready_after_its_delay(compiled_model, tmp_path):
    # EN crosses half the supply at 1.005 us, and the bandgap's ramp takes 20 us from there
    output = ref_ready_run(compiled_model, tmp_path, 1)
    figures = read_figures(output, ["highest", "rise"])
    assert figures["highest"] == pytest.approx(1.2, rel=1e-3)
    assert figures["rise"] == pytest.approx(21.0e-6, abs=0.2e-6)


def test_model_ref_ready_low_with_vin_selected(compiled_model, tmp_path):
    output = ref_ready_run(compiled_model, tmp_path, 0)
    assert read_figures(output, ["highest"])["highest"] < 0.01
