import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "flow" / "run_flow.py"

spec = importlib.util.spec_from_file_location("run_flow", SCRIPT)
run_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_flow)
FlowError = run_flow.FlowError


def case(name):
    return (CASES / name).read_text()


# routing DRC report

def test_drc_report_known_count():
    assert run_flow.route_drc_count(case("flow_route_drc.rpt")) == 3


def test_drc_report_clean_is_empty():
    assert run_flow.route_drc_count("") == 0


def test_drc_report_cut_short():
    lines = case("flow_route_drc.rpt").splitlines()
    with pytest.raises(FlowError, match="whole records"):
        run_flow.route_drc_count("\n".join(lines[:-1]))


def test_drc_report_garbled():
    text = case("flow_route_drc.rpt").replace("bbox = (", "bbox at (", 1)
    with pytest.raises(FlowError, match="not understood"):
        run_flow.route_drc_count(text)


# route metrics

def test_metrics_take_the_last_antenna_check():
    values = run_flow.last_metrics(case("flow_route_metrics.json"),
                                   ["detailedroute__route__drc_errors",
                                    "detailedroute__antenna__violating__nets"])
    assert values == {"detailedroute__route__drc_errors": 3, "detailedroute__antenna__violating__nets": 1}


def test_violations_known_answer():
    drc, antenna = run_flow.route_violations(case("flow_route_drc.rpt"), case("flow_route_metrics.json"),
                                             "antenna report with one net\n")
    assert (drc, antenna) == (3, 1)


def test_violations_clean_run():
    assert run_flow.route_violations("", case("flow_route_metrics_clean.json"), "") == (0, 0)


def test_violations_report_and_metrics_disagree():
    with pytest.raises(FlowError, match="lists 0 violations"):
        run_flow.route_violations("", case("flow_route_metrics.json"), "one net\n")


def test_violations_antenna_report_disagrees():
    with pytest.raises(FlowError, match="antenna"):
        run_flow.route_violations(case("flow_route_drc.rpt"), case("flow_route_metrics.json"), "")
    with pytest.raises(FlowError, match="antenna"):
        run_flow.route_violations("", case("flow_route_metrics_clean.json"), "one net\n")


@pytest.mark.parametrize("text, message", [
    ("{\"detailedroute__route__drc_errors\": 0", "not JSON"),
    ("{\"detailedroute__route__drc_errors\": 0}", "no detailedroute__antenna"),
    ("{\"detailedroute__route__drc_errors\": -1, \"detailedroute__antenna__violating__nets\": 0}", "not a count"),
    ("{\"detailedroute__route__drc_errors\": \"0\", \"detailedroute__antenna__violating__nets\": 0}", "not a count"),
    ("[1, 2]", "not an object"),
])
def test_metrics_garbled(text, message):
    with pytest.raises(FlowError, match=message):
        run_flow.route_violations("", text, "")


# timing log of one corner

def test_timing_known_answer():
    figures = run_flow.corner_figures(case("flow_timing_fast.log"))
    assert figures["setup_slack_ns"] == pytest.approx(9.7986)
    assert figures["hold_slack_ns"] == pytest.approx(0.1273)
    assert figures["die_area_um2"] == pytest.approx(19600.0)
    assert figures["cells"] == 402
    assert figures["fill_cells"] == 866


@pytest.mark.parametrize("setup, hold", [(9.8, 0.12), (0.12, 9.8)])
def test_worst_slack_in_both_orders(setup, hold):
    assert run_flow.worst_slack({"setup_slack_ns": setup, "hold_slack_ns": hold}) == pytest.approx(0.12)


def test_worst_slack_keeps_its_sign():
    assert run_flow.worst_slack({"setup_slack_ns": 3.0, "hold_slack_ns": -0.02}) == pytest.approx(-0.02)


@pytest.mark.parametrize("old, new, message", [
    ("worst slack min 0.1273", "worst slack min INF", "nothing was timed"),
    ("worst slack min 0.1273", "worst slack min 0.12.73", "not a number"),
    ("worst slack min 0.1273\n", "", "no worst min slack"),
    ("worst slack max 9.7986\n", "worst slack max 9.7986\nworst slack max 9.7986\n", "given twice"),
    ("timing done", "", "stopped early"),
    ("cells 402 fill 866", "", "no cells"),
    ("timing done", "Warning: There is 1 unconstrained endpoint.\ntiming done", "constraints incomplete"),
    ("timing done", "[ERROR STA-0000] no such file\ntiming done", "timing run"),
])
def test_timing_garbled(old, new, message):
    text = case("flow_timing_fast.log")
    assert old in text
    with pytest.raises(FlowError, match=message):
        run_flow.corner_figures(text.replace(old, new, 1))


# the script itself

def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError, match="cannot read"):
        run_flow.read(tmp_path / "5_route_drc.rpt")


def test_script_fails_without_the_flow(tmp_path):
    env = dict(os.environ, FLOW_HOME=str(tmp_path / "nowhere"))
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "out")], env=env,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "FLOW_HOME" in result.stderr
    assert "violations" not in result.stdout
