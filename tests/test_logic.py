import re
import subprocess
from pathlib import Path

import pytest

from lobira.logic_bench import (
    NEVER_READY_PLAN, PLAN, RING_PLAN, SEL_PLAN, VREF_HIGH, VREF_LOW, Check, Conversion, RingConversion,
    build_schedule, clean_checks, clean_partner, expected_checks, judge, logic_deck, model_fout_hz, parse_checks,
    parse_counts, pwl, read_stop_time, ring_plan_text, span_us,
)


# schedule

def test_schedule_known_answer():
    schedule = build_schedule((Conversion(window=0, vin=0.3),))
    assert schedule.enable == [(0.0, 0), (100.25, 1), (1304.25, 0)]
    assert schedule.window == [(0.0, 0)]
    assert schedule.vin == [(0.0, 0.3)]
    assert schedule.mode == [(0.0, 0)]
    assert schedule.sel == [(0.0, 0)]
    assert schedule.stop_us == pytest.approx(1364.25)


def test_model_fout_known_answer():
    # 0.2372 * (0.2083 * 3.333 uA/V * 0.3 V + 0.38 uA) = 139.54 nA, and 36 kHz + 0.3954 * 36 kHz
    assert model_fout_hz(0.3) == pytest.approx(50234, abs=2)
    assert model_fout_hz(0.1) == pytest.approx(38377, abs=2)


def test_reciprocal_span_known_answer():
    # 33 periods at 50.234 kHz with a quarter more, 821.2 us, then 18 cycles of synchroniser and divider
    assert span_us(Conversion(window=0, vin=0.3, mode=1)) == 822 + 18
    assert span_us(Conversion(window=1, vin=0.3, mode=3)) == 3210 + 18
    assert span_us(Conversion(window=1, vin=0.3, mode=2)) == 4096


def test_schedule_mode_changes():
    plan = (
        Conversion(window=0, vin=0.3, mode=0, mode_to=1, change_in="gate"),
        Conversion(window=0, vin=0.3, mode=1, mode_to=2, change_in="blank"),
        Conversion(window=0, vin=0.3, mode=2),
    )
    schedule = build_schedule(plan)
    assert schedule.mode == [(0.0, 0), (100.25 + 140 + 512, 1), (1404.25 + 70, 2)]
    assert schedule.window == [(0.0, 0)]
    # the reciprocal conversion stays on for its span of 840 us and the hold of 40 us
    assert schedule.enable[3:] == [(1404.25, 1), (1404.25 + 140 + 840 + 40, 0), (2524.25, 1), (3728.25, 0)]


def test_schedule_window_changes_and_cut():
    plan = (
        Conversion(window=0, vin=0.3, change_to=1, change_in="gate"),
        Conversion(window=1, vin=0.3, cut=True, change_to=0, change_in="blank"),
    )
    schedule = build_schedule(plan)
    # gate change half a window after the window opens, blank change half way to the window
    assert schedule.window == [(0.0, 0), (100.25 + 140 + 512, 1), (1404.25 + 70, 0)]
    # the cut conversion loses EN half way through its 4096-cycle window
    assert schedule.enable[3:] == [(1404.25, 1), (1404.25 + 140 + 2048, 0)]


def test_schedule_settles_large_vin_steps_only():
    plan = (Conversion(window=0, vin=0.3), Conversion(window=0, vin=0.3005), Conversion(window=0, vin=0.1))
    schedule = build_schedule(plan)
    assert schedule.vin == [(0.0, 0.3), (1304.25, 0.3005), (2608.25, 0.1)]
    rises = [moment for moment, level in schedule.enable if level == 1]
    assert rises == [100.25, 1404.25, 2708.25 + 400]


@pytest.mark.parametrize("plan", [
    (),
    (Conversion(window=0, vin=0.3), Conversion(window=1, vin=0.3)),
    (Conversion(window=0, vin=0.6),),
    (Conversion(window=0, vin=-0.1),),
    (Conversion(window=0, vin=0.3, change_to=1, change_in="idle"),),
    (Conversion(window=0, vin=0.3, mode=1), Conversion(window=0, vin=0.3, mode=0)),
    (Conversion(window=0, vin=0.3, mode=1, cut=True),),
    (Conversion(window=0, vin=0.3, mode_to=1),),
    (Conversion(window=0, vin=0.3, sel=4),),
    (Conversion(window=0, vin=0.3, sel_to=5, change_in="gate"),),
    (Conversion(window=0, vin=0.3, sel_to=1, change_in="wait"),),
])
def test_schedule_refuses_bad_plans(plan):
    with pytest.raises(ValueError):
        build_schedule(plan)


def test_reference_span_known_answer():
    # a reference converts its own voltage, whatever VIN is
    assert span_us(Conversion(window=0, vin=0.1, mode=1, sel=1)) == span_us(Conversion(window=0, vin=VREF_LOW, mode=1))
    assert span_us(Conversion(window=0, vin=0.1, mode=1, sel=2)) == span_us(Conversion(window=0, vin=VREF_HIGH, mode=1))
    assert span_us(Conversion(window=0, vin=0.1, mode=1, sel=3)) == span_us(Conversion(window=0, vin=0.1, mode=1))


def test_schedule_sel_changes():
    plan = (
        Conversion(window=0, vin=0.3, mode=1, sel=2, sel_to=1, change_in="wait"),
        Conversion(window=0, vin=0.3, mode=1, sel=0, sel_to=2, change_in="gate"),
        Conversion(window=0, vin=0.3, mode=1, sel=2, sel_to=3, change_in="blank"),
    )
    schedule = build_schedule(plan)
    first = span_us(plan[0])
    second = span_us(plan[1])
    # the first waits 25 us for its reference, SEL goes back to 0 in the idle time and the third waits again
    assert schedule.enable[1:3] == [(100.25, 1), (100.25 + 140 + 25 + first + 40, 0)]
    start2 = 100.25 + 140 + 25 + first + 40 + 100
    start3 = start2 + 140 + second + 40 + 100
    assert schedule.sel == [(0.0, 2), (100.25 + 15, 1), (start2 - 50, 0), (start2 + 140 + second / 2, 2),
                            (start3 + 70, 3)]
    assert schedule.enable[3:] == [(start2, 1), (start2 + 140 + second + 40, 0), (start3, 1),
                                   (start3 + 140 + 25 + span_us(plan[2]) + 40, 0)]


def test_deck_drives_sel_and_the_references():
    schedule = build_schedule((Conversion(window=0, vin=0.3, sel=2, sel_to=1, change_in="blank"),))
    deck = logic_deck(schedule, ref_ready_delay=1.0)
    assert "vsel0 sel0_src 0 pwl(0 0 170.250u 0 170.260u 1.2)" in deck
    assert "vsel1 sel1_src 0 pwl(0 1.2 170.250u 1.2 170.260u 0)" in deck
    assert "vref_low=0.15 vref_high=0.45" in deck and "ref_ready_delay=1\n" in deck
    assert "nchan vdda 0 en sleep sel_sampled0 sel_sampled1 run vin" in deck


def test_pwl_steps():
    assert pwl([(0.0, 0), (10.25, 1), (88960.25, 0)], 1.2) == "0 0 10.250u 0 10.260u 1.2 88960.250u 1.2 88960.260u 0"


# checker lines

LINES = """\
Note: Simulation executed from .control section
check count_value 3 pass COUNT 629 against 628.78 from FOUT at 38377.474 Hz
conversion 3 window 2 count 629 frequency_hz 38377.474
check en_low_clears 0 fail 2 samples with COUNT, VALID or run set while EN was low
stop_time = 9.970025e-02
"""


def test_parse_known_lines():
    checks = parse_checks(LINES)
    assert checks == [
        Check("count_value", 3, True, "COUNT 629 against 628.78 from FOUT at 38377.474 Hz"),
        Check("en_low_clears", 0, False, "2 samples with COUNT, VALID or run set while EN was low"),
    ]


@pytest.mark.parametrize("line", [
    "check count_value three pass",
    "check count_value 3 passed COUNT 52",
    "check count_value 3",
    "check  3 pass",
])
def test_parse_refuses_garbled_lines(line):
    with pytest.raises(ValueError):
        parse_checks(LINES + line + "\n")


def test_stop_time():
    assert read_stop_time(LINES) == pytest.approx(0.09970025)
    with pytest.raises(ValueError):
        read_stop_time("no stop here\n")
    with pytest.raises(ValueError):
        read_stop_time(LINES + "stop_time = 1e-3\n")
    with pytest.raises(ValueError):
        read_stop_time("stop_time = nan-ish\n")


# expected checks and verdict

def test_expected_checks_of_the_plan():
    expected = expected_checks(PLAN)
    assert set(expected) == set(range(len(PLAN) + 1))
    assert expected[0] == {"en_low_clears", "en_low_stops_fout"}
    assert "window_change_deferred" in expected[1] and "window_change_deferred" in expected[4]
    assert "count_monotonic" not in expected[1] and "count_monotonic" in expected[6]
    assert "cut_window_no_valid" in expected[5] and "count_value" not in expected[5]
    assert "new_conversion_after_cut" in expected[6] and "new_conversion_after_cut" not in expected[7]
    assert {conversion for conversion, names in expected.items() if "count_value" in names} == (
        set(range(1, len(PLAN) + 1)) - {5})
    assert {conversion for conversion, names in expected.items() if "valid_delay" in names} == (
        set(range(14, 23)) | {24} | set(range(27, 33)))
    assert {conversion for conversion, names in expected.items() if "sleep_hold" in names} == {23, 24}
    assert {conversion for conversion, names in expected.items() if "mode_change_deferred" in names} == {
        13, 22, 23, 24, 26}
    # the first reciprocal count has no earlier one to compare with, though gate counts of window 0 came before
    assert "count_monotonic" not in expected[14] and "count_monotonic" in expected[15]
    assert "window_length" in expected[13] and "window_length" not in expected[14]
    assert "sleep_low" in expected[22] and "sleep_low" not in expected[23]


def test_expected_checks_of_the_sel_plan():
    expected = expected_checks(PLAN)
    first = len(PLAN) - len(SEL_PLAN) + 1
    assert first == 26
    assert {conversion for conversion, names in expected.items() if "blank_after_ref_ready" in names} == {
        27, 28, 29}
    assert {conversion for conversion, names in expected.items() if "sel_change_deferred" in names} == {
        27, 28, 31}
    assert {conversion for conversion, names in expected.items() if "count_matches_clean" in names} == {
        26, 27, 28, 29, 31}
    assert all("sel_held" in expected[index] for index in range(1, len(PLAN) + 1) if index != 5)
    assert all("no_reference_wait" in expected[index] for index in range(1, 26) if index != 5)


def test_expected_checks_without_ref_ready():
    expected = expected_checks(NEVER_READY_PLAN, reference_starts=False)
    assert expected == {0: {"en_low_clears", "en_low_stops_fout"},
                        1: {"en_low_clears", "en_low_stops_fout", "no_valid_without_ref_ready"}}


def test_clean_partners_of_the_plan():
    # SEL 11 at 0.1 V against the gate count at 0.1 V, the references against VIN at their voltages
    assert [clean_partner(PLAN, index) for index in (26, 27, 28, 29, 31)] == [25, 30, 32, 32, 30]
    with pytest.raises(ValueError, match="no clean conversion"):
        clean_partner((Conversion(window=0, vin=0.3, sel=1),), 1)


def test_clean_checks_known_answer():
    # At 41.34 kHz a reciprocal count of window 0 spans 776.5 cycles, so one cycle moves COUNT by 26.6.
    plan = (Conversion(window=0, vin=VREF_LOW, mode=1), Conversion(window=0, vin=0.3, mode=1, sel=1),
            Conversion(window=0, vin=VREF_LOW, mode=1, sel_to=2, change_in="gate"),
            Conversion(window=0, vin=0.3, mode=1, sel=1), Conversion(window=0, vin=0.1, mode=0),
            Conversion(window=0, vin=0.1, mode=0, sel=3))
    checks = clean_checks({1: 20673, 2: 20700, 3: 20645, 4: 20673, 5: 40, 6: 42}, plan)
    assert [(check.conversion, check.passed) for check in checks] == [(2, True), (3, False), (4, True), (6, False)]
    assert "within 27.6" in checks[0].detail
    assert clean_checks({1: 40, 2: 41}, plan[4:])[0].passed
    missing = clean_checks({1: 20673}, plan[:2])
    assert [(check.conversion, check.passed) for check in missing] == [(2, False)]
    with pytest.raises(ValueError, match="no clean conversion"):
        clean_checks({}, plan + (Conversion(window=1, vin=0.3, sel=2),))


def test_parse_counts():
    text = ("conversion 3 window 0 mode 1 sel 2 count 29536 frequency_hz 59131.098\n"
            "conversion 4 window 0 mode 1 sel 0 cut\n"
            "conversion 5 window 0 mode 0 sel 0 count 40 frequency_hz 38377.827\n")
    assert parse_counts(text) == {3: 29536, 5: 40}
    with pytest.raises(ValueError, match="twice"):
        parse_counts(text + "conversion 5 window 0 mode 0 sel 0 count 41 frequency_hz 38377.827\n")


def test_expected_checks_of_the_ring_plan():
    expected = expected_checks(RING_PLAN)
    assert len(expected) == 31
    assert all("valid_delay" in expected[index] and "sleep_low" in expected[index] for index in range(1, 31))
    assert "count_monotonic" not in expected[1] and "count_monotonic" in expected[2]
    assert "count_monotonic" not in expected[10] and "count_monotonic" in expected[13]


def test_ring_plan_text():
    plan = (RingConversion(mode=1, window=2, frequency=40e3), RingConversion(mode=1, window=0, frequency=0.0, level=1))
    assert ring_plan_text(plan) == "1 2 40000.0 0\n1 0 0.0 1\n"
    assert ring_plan_text(RING_PLAN).count("\n") == 30


@pytest.mark.parametrize("plan", [
    (),
    (RingConversion(mode=4, window=0, frequency=50e3),),
    (RingConversion(mode=1, window=4, frequency=50e3),),
    (RingConversion(mode=1, window=0, frequency=500.0),),
    (RingConversion(mode=1, window=0, frequency=0.0, level=2),),
])
def test_ring_plan_refuses_bad_plans(plan):
    with pytest.raises(ValueError):
        ring_plan_text(plan)


def all_passing(expected):
    return [Check(name, conversion, True, "") for conversion, names in expected.items() for name in sorted(names)]


def test_judge_counts_failures():
    expected = expected_checks(PLAN)
    checks = all_passing(expected)
    assert judge(checks, expected) == []

    checks[3] = checks[3]._replace(passed=False)
    checks[-1] = checks[-1]._replace(passed=False)
    assert judge(checks, expected) == [checks[3], checks[-1]]


def test_judge_refuses_missing_duplicate_and_unexpected_checks():
    expected = expected_checks(PLAN)
    checks = all_passing(expected)
    with pytest.raises(ValueError, match="not reported"):
        judge(checks[:-1], expected)
    with pytest.raises(ValueError, match="twice"):
        judge(checks + [checks[0]], expected)
    with pytest.raises(ValueError, match="unexpected"):
        judge(checks + [Check("count_value", 5, True, "")], expected)
    with pytest.raises(ValueError):
        judge([], expected)


# checker in Icarus with a ring of fixed period

ROOT = Path(__file__).resolve().parent.parent
CHECKER_BENCH = ROOT / "tests" / "cases" / "logic_checker_tb.sv"
CONVERSION_LINE = re.compile(r"^conversion 1 window 0 mode \d sel 0 count (\d+) frequency_hz (\S+)$", re.MULTILINE)


@pytest.fixture(scope="module")
def checker_image(tmp_path_factory):
    image = tmp_path_factory.mktemp("checker") / "checker_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "logic_checker_tb", "-o", str(image), str(ROOT / "rtl" /
                    "lobira_controller.sv"), str(ROOT / "benches" / "logic_checker.sv"), str(CHECKER_BENCH)],
                   check=True)
    return image


def run_checker(image, *plusargs):
    result = subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    conversion = CONVERSION_LINE.search(result.stdout)
    assert conversion, result.stdout
    return parse_checks(result.stdout), int(conversion.group(1)), float(conversion.group(2))


@pytest.mark.parametrize("period, frequency, count", [(20000, 50000.0, 52), (40000, 25000.0, 26)])
def test_checker_known_frequency(checker_image, period, frequency, count):
    checks, counted, measured = run_checker(checker_image, f"+period={period}")
    assert measured == pytest.approx(frequency, abs=0.01)
    assert counted == count
    failed = [check for check in checks if not check.passed]
    assert failed == []
    assert {check.name for check in checks} >= {"count_value", "window_length", "valid_after_blank", "en_low_clears"}


@pytest.mark.parametrize("offset", [2, -2])
def test_checker_catches_wrong_count(checker_image, offset):
    checks, counted, _ = run_checker(checker_image, f"+offset={offset}")
    assert counted == 52 + offset
    failed = {check.name for check in checks if not check.passed}
    assert failed == {"count_value"}


# The (P+1)-th rise comes at 642.12 cycles, so the divisor is 2 * 643 - 1 and COUNT 32,106,000 / 1285.
@pytest.mark.parametrize("period, mode, frequency, count", [
    (20000, 1, 50000.0, 24985),
    (10000, 1, 100000.0, 49931),
    (25000, 3, 40000.0, 20003),
])
def test_checker_reciprocal_known_answers(checker_image, period, mode, frequency, count):
    checks, counted, measured = run_checker(checker_image, f"+period={period}", f"+mode={mode}")
    assert measured == pytest.approx(frequency, abs=0.01)
    assert counted == count
    assert [check for check in checks if not check.passed] == []
    names = {check.name for check in checks}
    assert {"valid_delay", "count_value"} <= names and "window_length" not in names
    assert ("sleep_hold" in names) == (mode == 3)


@pytest.mark.parametrize("plusargs", [
    ("+scale=2",), ("+offset=60",), ("+offset=-60",), ("+invert=1",),
])
def test_checker_catches_wrong_reciprocal_count(checker_image, plusargs):
    checks, _, _ = run_checker(checker_image, "+mode=1", *plusargs)
    failed = {check.name for check in checks if not check.passed}
    assert failed == {"count_value"}
