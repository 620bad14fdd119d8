import re
import subprocess
from pathlib import Path

import pytest

from lobira.logic_bench import (
    PLAN, Check, Conversion, build_schedule, expected_checks, judge, parse_checks, pwl, read_stop_time,
)


# schedule

def test_schedule_known_answer():
    schedule = build_schedule((Conversion(window=0, vin=0.3),))
    assert schedule.enable == [(0.0, 0), (100.25, 1), (1304.25, 0)]
    assert schedule.window == [(0.0, 0)]
    assert schedule.vin == [(0.0, 0.3)]
    assert schedule.stop_us == pytest.approx(1364.25)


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
])
def test_schedule_refuses_bad_plans(plan):
    with pytest.raises(ValueError):
        build_schedule(plan)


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
    assert {conversion for conversion, names in expected.items() if "count_value" in names} == {
        1, 2, 3, 4, 6, 7, 8, 9, 10, 11, 12}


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
CONVERSION_LINE = re.compile(r"^conversion 1 window 0 count (\d+) frequency_hz (\S+)$", re.MULTILINE)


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
