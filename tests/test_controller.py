import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "lobira_controller.sv"
BUILD = ROOT / "build" / "rtl"
BENCH = ROOT / "tests" / "cases" / "controller_tb.sv"


def build_controller():
    BUILD.mkdir(parents=True, exist_ok=True)
    image = BUILD / "lobira_controller.vvp"
    if not image.exists() or image.stat().st_mtime < RTL.stat().st_mtime:
        subprocess.run(["iverilog", "-g2012", "-o", str(image), str(RTL)], check=True)
    return image


def test_controller_builds():
    assert build_controller().stat().st_size > 0


def test_controller_bench():
    build_controller()
    image = BUILD / "controller_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(RTL), str(BENCH)], check=True)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr

    summary = re.findall(r"^(\d+) passed, (\d+) failed$", result.stdout, re.MULTILINE)
    assert summary, "no summary line from the bench:\n" + result.stdout
    passed, failed = (int(value) for value in summary[-1])
    assert failed == 0, result.stdout
    assert passed >= 30, result.stdout


def test_controller_lint_clean():
    verilator = shutil.which("verilator")
    assert verilator, "verilator is not installed"
    result = subprocess.run([verilator, "--lint-only", "-Wall", str(RTL)], capture_output=True, text=True,
                            timeout=120)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "%Warning" not in output and "%Error" not in output, output
