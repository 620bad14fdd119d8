"""Self-checking bench of the controller around the Verilog-A channel model, for the logic_bench row."""

import re
import subprocess
import sys
from pathlib import Path
from typing import NamedTuple

from lobira.channel_run import ERROR_LINE, environment_path

ROOT = Path(__file__).resolve().parents[1]
CONTROLLER = ROOT / "rtl" / "lobira_controller.sv"
CHECKER = ROOT / "benches" / "logic_checker.sv"
COSIM = ROOT / "benches" / "logic_cosim.spice"
SATURATION = ROOT / "benches" / "logic_saturation.sv"
MODEL = ROOT / "build" / "model" / "lobira_channel.osdi"

# No corner bears on the logic, so the bench runs at the nominal supply.
VDD = 1.2

# schedule in us
# The window opens about 140 us after EN: ready 5 us, two cycles of release, the blank and two of restart.
OPEN_US = 140.0
IDLE_US = 100.0
SETTLE_US = 400.0
HOLD_US = 40.0
TAIL_US = 60.0

# EN and WINDOW move a quarter cycle away from the CLK edges, which rise at 0.5 us and every 1 us after.
PHASE_US = 0.25


class Conversion(NamedTuple):
    window: int
    vin: float
    cut: bool = False
    change_to: int = None
    change_in: str = None


# Windows 0 to 3 with WINDOW moved in the gate window and in the blank, a conversion that EN cuts and the
# one after it, then VIN in steps of 0.5 mV (about 30 Hz) across the step of COUNT from 51 to 52.
PLAN = (
    Conversion(window=0, vin=0.3, change_to=1, change_in="gate"),
    Conversion(window=1, vin=0.3, change_to=2, change_in="blank"),
    Conversion(window=2, vin=0.1, change_to=3, change_in="gate"),
    Conversion(window=3, vin=0.5, change_to=0, change_in="gate"),
    Conversion(window=0, vin=0.3, cut=True),
    Conversion(window=0, vin=0.3),
) + tuple(Conversion(window=0, vin=round(0.2925 + 0.0005 * step, 6)) for step in range(6))


class Schedule(NamedTuple):
    enable: list
    window: list
    vin: list
    stop_us: float


def window_us(window):
    return 2 ** (10 + 2 * window)


def build_schedule(plan=PLAN):
    """Corner times in us of the EN, WINDOW and electrode sources for a plan of conversions."""
    if not plan:
        raise ValueError("the plan holds no conversion")
    level = plan[0].window
    previous_vin = plan[0].vin
    enable = [(0.0, 0)]
    window = [(0.0, level)]
    vin = [(0.0, plan[0].vin)]
    time = IDLE_US + PHASE_US

    for index, step in enumerate(plan, start=1):
        if step.window != level:
            raise ValueError(f"conversion {index} expects window {step.window}, WINDOW is then {level}")
        if not 0.0 < step.vin <= 0.5:
            raise ValueError(f"conversion {index}: VIN {step.vin!r} lies outside 0 to 0.5 V")

        # the electrode settles through 10 MOhm and 5 pF before EN rises
        if abs(step.vin - previous_vin) > 1e-3:
            vin.append((time - IDLE_US, step.vin))
            time += SETTLE_US
        elif step.vin != previous_vin:
            vin.append((time - IDLE_US, step.vin))
        previous_vin = step.vin

        start = time
        enable.append((start, 1))
        opened = start + OPEN_US
        length = window_us(step.window)

        if step.change_to is not None:
            if step.change_in == "blank":
                moment = start + OPEN_US / 2
            elif step.change_in == "gate":
                moment = opened + length / 2
            else:
                raise ValueError(f"conversion {index}: WINDOW change in {step.change_in!r}")
            level = step.change_to
            window.append((moment, level))

        end = opened + length / 2 if step.cut else opened + length + HOLD_US
        enable.append((end, 0))
        time = end + IDLE_US

    return Schedule(enable, window, vin, time - IDLE_US + TAIL_US)


def pwl(corners, scale, edge_us=0.01):
    """PWL text of a stepped source, each step taking edge_us."""
    points = [f"0 {corners[0][1] * scale:g}"]
    for (moment, level), (_, before) in zip(corners[1:], corners):
        points.append(f"{moment:.3f}u {before * scale:g}")
        points.append(f"{moment + edge_us:.3f}u {level * scale:g}")
    return " ".join(points)


DECK = """\
Lobira logic bench, controller and checker around the channel model
.include {cosim}
.param vdd={vdd:g}

vdda vdda 0 {vdd:g}
vddd vddd 0 {vdd:g}

* electrode
vemf emf 0 pwl({vin})
relectrode emf vin 10meg
cpin vin 0 5p

* clock
* Edges of 20 ns, because ngspice restarts its step at every source corner and 5 ns edges cost a fifth
* more time points.
vclk clk_src 0 pulse(0 {vdd:g} 0.5u 20n 20n 480n 1u)
rclk clk_src clk 1k
cclk clk 0 10f

* enable and window
ven en_src 0 pwl({enable})
ren en_src en 1k
vwin0 window0_src 0 pwl({window0})
rwin0 window0_src window0 1k
vwin1 window1_src 0 pwl({window1})
rwin1 window1_src window1 1k

* trim code 16
vtrim_low trim_low 0 0
vtrim_high trim_high 0 {vdd:g}
rtrim0 trim_low trim0 1k
rtrim1 trim_low trim1 1k
rtrim2 trim_low trim2 1k
rtrim3 trim_low trim3 1k
rtrim4 trim_high trim4 1k

* channel model with its default parameters
.model channel lobira_channel
nchan vdda 0 en run vin trim0 trim1 trim2 trim3 trim4 fout ready channel
cfout fout 0 10f

xlogic vddd 0 clk en ready fout window0 window1
+ count0 count1 count2 count3 count4 count5 count6 count7
+ count8 count9 count10 count11 count12 count13 count14 count15
+ valid run lobira_logic_cosim

.control
set num_threads=1
pre_osdi {model}
save v(fout)
tran 1u {stop:.3f}u 0 1u
let last = time[length(time) - 1]
echo "stop_time = $&last"
.endc
.end
"""


def logic_deck(schedule, vdd=VDD):
    return DECK.format(
        cosim=COSIM, model=MODEL, vdd=vdd, stop=schedule.stop_us,
        vin=pwl(schedule.vin, 1.0, edge_us=1.0),
        enable=pwl(schedule.enable, vdd),
        window0=pwl([(moment, level & 1) for moment, level in schedule.window], vdd),
        window1=pwl([(moment, level >> 1 & 1) for moment, level in schedule.window], vdd),
    )


# checker output

class Check(NamedTuple):
    name: str
    conversion: int
    passed: bool
    detail: str


CHECK_LINE = re.compile(r"^check (\w+) (\d+) (pass|fail)(?: (.*))?$")
STOP_LINE = re.compile(r"^stop_time = (\S+)$")


def parse_checks(text):
    """Every line of the checker, in order; a garbled check line is an error."""
    checks = []
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("check "):
            continue
        match = CHECK_LINE.match(line)
        if not match:
            raise ValueError(f"garbled checker line: {line!r}")
        name, conversion, verdict, detail = match.groups()
        checks.append(Check(name, int(conversion), verdict == "pass", detail or ""))
    return checks


def expected_checks(plan=PLAN):
    """The checks that the checker must report for each conversion of the plan, 0 being EN low at start."""
    expected = {0: {"en_low_clears", "en_low_stops_fout"}}
    previous_cut = False
    seen_windows = set()
    for index, step in enumerate(plan, start=1):
        names = {"en_low_clears", "en_low_stops_fout"}
        if step.cut:
            names.add("cut_window_no_valid")
        else:
            names |= {"valid_raised", "valid_after_blank", "blank_before_window", "window_length",
                      "count_value", "count_final"}
            if step.change_to is not None and step.change_to != step.window:
                names.add("window_change_deferred")
            if previous_cut:
                names.add("new_conversion_after_cut")
            if step.window in seen_windows:
                names.add("count_monotonic")
            seen_windows.add(step.window)
        previous_cut = step.cut
        expected[index] = names
    return expected


def judge(checks, expected):
    """Failures among the checks, once every expected check has been reported exactly once."""
    reported = {}
    for check in checks:
        key = (check.conversion, check.name)
        if key in reported:
            raise ValueError(f"check {check.name} of conversion {check.conversion} was reported twice")
        reported[key] = check

    wanted = {(conversion, name) for conversion, names in expected.items() for name in names}
    missing = sorted(wanted - set(reported))
    if missing:
        conversion, name = missing[0]
        raise ValueError(f"{len(missing)} checks were not reported, the first {name} of conversion {conversion}")
    extra = sorted(set(reported) - wanted)
    if extra:
        conversion, name = extra[0]
        raise ValueError(f"unexpected check {name} of conversion {conversion}")
    return [check for check in checks if not check.passed]


def read_stop_time(text):
    times = [float(match.group(1)) for match in map(STOP_LINE.match, text.splitlines()) if match]
    if len(times) != 1:
        raise ValueError(f"ngspice printed {len(times)} stop times, expected one")
    return times[0]


# runs

def run(command, folder, log):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (Path(folder) / log).write_text(output)
    if result.returncode != 0:
        raise RuntimeError(f"{command[0]} exited with {result.returncode}, see {log}")
    return output


def simulate_channel(folder, schedule):
    run(["iverilog", "-g2012", "-s", "lobira_logic_top", "-o", "lobira_logic.vvp", str(CONTROLLER), str(CHECKER)],
        folder, "iverilog_logic.log")
    deck = Path(folder) / "logic.sp"
    deck.write_text(logic_deck(schedule))
    output = run(["ngspice", "-b", deck.name], folder, "logic.log")

    problems = [line for line in output.splitlines()
                if ERROR_LINE.search(line) or "mismatched" in line or "warning: output scheduled" in line.lower()]
    if problems:
        raise RuntimeError(f"ngspice reported: {problems[0].strip()}")
    stop = read_stop_time(output)
    if abs(stop - schedule.stop_us * 1e-6) > 1e-6:
        raise RuntimeError(f"the transient stopped at {stop:g} s, planned {schedule.stop_us * 1e-6:g} s")
    return output


SATURATION_CHECKS = {1: {"saturation_count", "saturation_no_wrap"}}


def simulate_saturation(folder):
    run(["iverilog", "-g2012", "-o", "logic_saturation.vvp", str(CONTROLLER), str(SATURATION)],
        folder, "iverilog_saturation.log")
    return run(["vvp", "-n", "logic_saturation.vvp"], folder, "saturation.log")


def main():
    folder = Path(environment_path("SIGNOFF_DIR"))
    folder.mkdir(parents=True, exist_ok=True)
    if not MODEL.exists():
        raise RuntimeError(f"{MODEL} is missing (make model)")

    schedule = build_schedule()
    channel_checks = parse_checks(simulate_channel(folder, schedule))
    channel_failures = judge(channel_checks, expected_checks())
    saturation_checks = parse_checks(simulate_saturation(folder))
    saturation_failures = judge(saturation_checks, SATURATION_CHECKS)

    for check in channel_failures + saturation_failures:
        print(f"FAIL {check.name} (conversion {check.conversion}): {check.detail}")
    print(f"conversions = {len(PLAN)}")
    print(f"checks = {len(channel_checks) + len(saturation_checks)}")
    print(f"saturation_failures = {len(saturation_failures)}")
    print(f"failures = {len(channel_failures) + len(saturation_failures)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, OSError) as failure:
        print(f"logic: {failure}", file=sys.stderr)
        sys.exit(1)
