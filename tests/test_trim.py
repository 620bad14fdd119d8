import math
import os
import subprocess
from pathlib import Path

import pytest

from lobira import channel_run
from lobira.channel_run import CHANNEL, PERIODS, channel_deck, run_channel, write_deck
from lobira.trim import search_code

CASES = Path(__file__).resolve().parent / "cases"


class Table:
    """Frequency table that counts how often each code is measured."""

    def __init__(self, values):
        self.values = values
        self.calls = {}

    def __call__(self, code):
        self.calls[code] = self.calls.get(code, 0) + 1
        return self.values[code]


def linear_table():
    return Table([40e3 + 1e3 * code for code in range(32)])


# known answers on a monotonic table

@pytest.mark.parametrize(
    "target, code",
    [
        (50.0e3, 10),   # exact hit
        (50.4e3, 10),   # code below closer
        (50.6e3, 11),   # code above closer
        (50.5e3, 11),   # tie keeps the upper code
        (40.0e3, 0),    # exact hit at the bottom
        (71.0e3, 31),   # exact hit at the top
        (40.3e3, 0),
        (70.7e3, 31),
        (70.3e3, 30),
        (55.0e3, 15),
    ],
)
def test_linear_table(target, code):
    table = linear_table()
    result = search_code(table, target=target)
    assert result.code == code
    assert result.frequency == table.values[code]
    assert result.error_pct == pytest.approx(100 * (table.values[code] - target) / target)
    assert all(count == 1 for count in table.calls.values())
    assert len(result.measured) == len(table.calls) <= 6
    assert [code for code, frequency in result.measured] == list(table.calls)


def test_error_sign_and_size():
    result = search_code(linear_table(), target=50.4e3)
    assert result.error_pct == pytest.approx(-0.79365079, rel=1e-6)
    result = search_code(linear_table(), target=50.6e3)
    assert result.error_pct == pytest.approx(+0.79051383, rel=1e-6)


def test_closer_of_two_in_both_orders():
    # steps of unequal size around the target, with the closer code below and then above
    values = [40e3 + 1e3 * code for code in range(32)]
    values[10], values[11] = 49.9e3, 51.5e3
    below = search_code(Table(values), target=50e3)
    values[10], values[11] = 48.5e3, 50.1e3
    above = search_code(Table(values), target=50e3)
    assert (below.code, above.code) == (10, 11)


def test_architecture_steps():
    # code 16 at 51.5 kHz and (26 + code) units, the untrimmed centre
    table = Table([51.5e3 * (26 + code) / 42 for code in range(32)])
    result = search_code(table, target=50e3)
    assert result.code == 15
    assert abs(result.error_pct) < 1.3


# clamps

def test_target_below_code_zero():
    table = linear_table()
    result = search_code(table, target=30e3)
    assert result.code == 0
    assert result.error_pct == pytest.approx(100 * (40e3 - 30e3) / 30e3)
    assert all(count == 1 for count in table.calls.values())


def test_target_above_code_31():
    table = linear_table()
    result = search_code(table, target=90e3)
    assert result.code == 31
    assert result.frequency == 71e3
    assert all(count == 1 for count in table.calls.values())


# tables that are not monotonic

def test_negative_step_at_the_first_probe():
    # Code 16 dips below code 15. The bisection sees 16 under target, climbs, and ends between 16 and 17,
    # where 16 is the closer. Code 10 would hit exactly but lies outside the pair the bisection meets.
    values = [40e3 + 1e3 * code for code in range(32)]
    values[16] = 49e3
    table = Table(values)
    result = search_code(table, target=50e3)
    assert result.code == 16
    assert result.frequency == 49e3
    assert all(count == 1 for count in table.calls.values())


def test_negative_step_below_target():
    # a carry step down at 8 -> 7 lies below the crossing and does not disturb the answer
    values = [40e3 + 1e3 * code for code in range(32)]
    values[8] = 39e3
    result = search_code(Table(values), target=50.4e3)
    assert result.code == 10


def test_decreasing_table_returns_a_code():
    table = Table([71e3 - 1e3 * code for code in range(32)])
    result = search_code(table, target=50e3)
    assert 0 <= result.code <= 31
    assert table.values[result.code] == result.frequency
    assert all(count == 1 for count in table.calls.values())


# bad measurements

@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf, 0.0, -50e3, None, "fast"])
def test_bad_frequency(bad):
    values = [40e3 + 1e3 * code for code in range(32)]
    values[16] = bad
    with pytest.raises(ValueError, match="code 16"):
        search_code(Table(values), target=50e3)


# channel deck

@pytest.fixture
def signoff_files(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "netlist.spice"
    header.write_text("* header\n.param vdd=1.2\n.temp 27\n")
    netlist.write_text("* netlist\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    return header, netlist


def source_values(deck):
    values = {}
    for line in deck.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("v"):
            values[fields[0]] = " ".join(fields[3:])
    return values


def test_deck_includes_and_wiring(signoff_files):
    header, netlist = signoff_files
    deck = channel_deck(1.2, 0.3, 16)
    lines = deck.splitlines()
    assert lines[0].startswith("*")
    directives = [line for line in lines if line.startswith(".")]
    assert directives[:3] == [f".include {header}", f".include {netlist}", f".include {CHANNEL}"]
    assert ".temp" not in deck
    assert "xanalog vdda 0 en sleep sel0 sel1 run vin trim0 trim1 trim2 trim3 trim4 fout ready ref_ready lobira_analog" in lines
    assert "rsel0 sel0_drive sel0 1k" in lines
    assert "relectrode emf vin 10meg" in lines
    assert "cpad vin 0 5p" in lines
    assert "ren en_drive en 1k" in lines
    assert "rsleep sleep_drive sleep 1k" in lines
    assert "rrun run_drive run 1k" in lines
    assert "cload fout 0 10f" in lines
    assert "set num_threads=1" in lines
    assert "wrdata fout.dat v(fout)" in lines


def test_deck_sources(signoff_files):
    values = source_values(channel_deck(1.14, 0.25, 19))
    assert values["vvdda"] == "1.14"
    assert values["vemf"] == "0.25"
    assert values["ven"] == "pwl(0 0 1u 0 1.01u 1.14)"
    assert values["vrun"] == "1.14"
    assert values["vsleep"] == "0"
    assert values["vsel0"] == "0"
    assert values["vsel1"] == "0"

    # 19 is 10011, LSB first
    bits = [values[f"vtrim{bit}"] for bit in range(5)]
    assert bits == ["1.14", "1.14", "0", "0", "1.14"]


@pytest.mark.parametrize("code", [0, 1, 16, 30, 31])
def test_deck_trim_bits(signoff_files, code):
    values = source_values(channel_deck(1.2, 0.3, code))
    read = sum(1 << bit for bit in range(5) if values[f"vtrim{bit}"] == "1.2")
    assert read == code


def test_deck_temperature_after_header(signoff_files):
    header, netlist = signoff_files
    lines = channel_deck(1.26, 0.3, 16, temp=-40).splitlines()
    assert ".temp -40" in lines
    assert lines.index(".temp -40") > lines.index(f".include {header}")
    assert lines.index(".temp -40") > lines.index(f".include {netlist}")


def test_deck_written_under_its_name(signoff_files, tmp_path):
    deck = write_deck(tmp_path / "run", "trim_code7", 1.2, 0.3, 7)
    assert deck == tmp_path / "run" / "trim_code7.sp"
    assert "wrdata trim_code7.dat v(fout)" in deck.read_text().splitlines()


@pytest.mark.parametrize("code", [-1, 32, 3.0, "16"])
def test_deck_bad_code(signoff_files, code):
    with pytest.raises(ValueError, match="trim code"):
        channel_deck(1.2, 0.3, code)


def test_deck_without_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_NETLIST", "netlist.spice")
    with pytest.raises(RuntimeError, match="SIGNOFF_HEADER"):
        channel_deck(1.2, 0.3, 16)


# channel runs on a stand-in netlist whose FOUT is 26 kHz + 1 kHz per code

def test_run_on_stand_in(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(CASES / "fake_header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "fake_channel.spice"))
    run = run_channel(tmp_path, "code20", 1.2, 0.3, 20)
    assert run.frequency == pytest.approx(46e3, rel=1e-3)
    assert run.period == pytest.approx(1 / 46e3, rel=1e-3)
    assert len(run.periods) == PERIODS

    result = search_code(lambda code: run_channel(tmp_path, f"code{code}", 1.2, 0.3, code).frequency)
    assert result.code == 24
    assert abs(result.error_pct) < 0.1


def test_run_reports_ngspice_error(tmp_path, monkeypatch):
    netlist = tmp_path / "empty.spice"
    netlist.write_text("* no channel here\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(CASES / "fake_header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    with pytest.raises(RuntimeError, match="ngspice"):
        run_channel(tmp_path, "broken", 1.2, 0.3, 16)


def test_stall_fails_the_run(signoff_files, tmp_path, monkeypatch):
    def fake_run(command, cwd, capture_output, text):
        (Path(cwd) / "code5.dat").write_text((CASES / "wrdata_square.dat").read_text())
        return subprocess.CompletedProcess(command, 0, "doAnalyses: TRAN:  Timestep too small\n", "")

    monkeypatch.setattr(channel_run.subprocess, "run", fake_run)
    with pytest.raises(RuntimeError, match="Timestep too small"):
        run_channel(tmp_path, "code5", 1.2, 0.3, 5)


def test_bench_main_exits_with_status(capsys):
    with pytest.raises(SystemExit) as stop:
        channel_run.bench_main(lambda: 0, "bench")
    assert stop.value.code == 0
    with pytest.raises(SystemExit) as stop:
        channel_run.bench_main(lambda: (_ for _ in ()).throw(RuntimeError("no run")), "bench")
    assert stop.value.code == 1
    assert "bench: no run" in capsys.readouterr().err


def test_wake_vin_from_corner(monkeypatch):
    from lobira.wakeup_bench import wake_vin

    monkeypatch.delenv("SIGNOFF_VIN", raising=False)
    assert wake_vin() == 0.3
    monkeypatch.setenv("SIGNOFF_VIN", "0.1")
    assert wake_vin() == 0.1
    monkeypatch.setenv("SIGNOFF_VIN", "0.9")
    with pytest.raises(ValueError):
        wake_vin()


