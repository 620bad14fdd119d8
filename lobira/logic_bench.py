"""Self-checking bench of the controller around the Verilog-A channel model, for the logic_bench row."""

import math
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
RING = ROOT / "benches" / "logic_ring.sv"
MODEL = ROOT / "build" / "model" / "lobira_channel.osdi"

# No corner bears on the logic, so the bench runs at the nominal supply.
VDD = 1.2

# schedule in us
# The window opens about 140 us after EN: ready 5 us, two cycles of release, the blank and two of restart.
# A reference adds its start-up and two cycles of synchroniser, and a change in its wait comes 15 us after EN,
# after SEL is sampled and before ref_ready.
OPEN_US = 140.0
REFERENCE_US = 25.0
WAIT_CHANGE_US = 15.0
IDLE_US = 100.0
SETTLE_US = 400.0
HOLD_US = 40.0
TAIL_US = 60.0

# EN and WINDOW move a quarter cycle away from the CLK edges, which rise at 0.5 us and every 1 us after.
PHASE_US = 0.25


# references of the bench's channel model, and the bandgap's start-up
VREF_LOW = 0.15
VREF_HIGH = 0.45
REF_READY_DELAY_US = 20.0

# ref_ready_delay of a bandgap that never starts, far beyond its run of about 1 ms
NEVER_READY_DELAY_S = 1.0


class Conversion(NamedTuple):
    window: int
    vin: float
    cut: bool = False
    change_to: int = None
    change_in: str = None
    mode: int = 0
    mode_to: int = None
    sel: int = 0
    sel_to: int = None


# Windows 0 to 3 with WINDOW moved in the gate window and in the blank, a conversion that EN cuts and the
# one after it, then VIN in steps of 0.5 mV (about 30 Hz) across the step of COUNT from 51 to 52.
GATE_PLAN = (
    Conversion(window=0, vin=0.3, change_to=1, change_in="gate"),
    Conversion(window=1, vin=0.3, change_to=2, change_in="blank"),
    Conversion(window=2, vin=0.1, change_to=3, change_in="gate"),
    Conversion(window=3, vin=0.5, change_to=0, change_in="gate"),
    Conversion(window=0, vin=0.3, cut=True),
    Conversion(window=0, vin=0.3),
) + tuple(Conversion(window=0, vin=round(0.2925 + 0.0005 * step, 6)) for step in range(6))

# MODE moved to 01 in a gate count, then reciprocal counts with VIN in steps of 0.25 mV (about 15 Hz) across
# a step of COUNT (about 78 Hz at 50 kHz), at VIN 0.1 V, MODE moved to 10 in the timed span, sleep after a
# gate and after a reciprocal count, and a gate count after sleep.
MODE_PLAN = (
    Conversion(window=0, vin=0.3, mode=0, mode_to=1, change_in="gate"),
) + tuple(Conversion(window=0, vin=round(0.3 + 0.00025 * step, 6), mode=1) for step in range(8)) + (
    Conversion(window=0, vin=0.1, mode=1, mode_to=2, change_in="gate"),
    Conversion(window=0, vin=0.1, mode=2, mode_to=3, change_in="blank"),
    Conversion(window=0, vin=0.1, mode=3, mode_to=0, change_in="gate"),
    Conversion(window=0, vin=0.1, mode=0),
)

# SEL 11 in a gate count at VIN 0.1 V with MODE moved to 01 in the blank, then reciprocal counts of VREF_LO with
# SEL moved while the reference starts, of VREF_HI with SEL moved in the blank and without a change, VIN 0.15 V
# with SEL moved to 10 in the timed span, and VIN at the two references for the clean counts that the others
# must equal. SEL between conversions is set while EN is low, as the host does.
SEL_PLAN = (
    Conversion(window=0, vin=0.1, mode=0, mode_to=1, change_in="blank", sel=3),
    Conversion(window=0, vin=0.1, mode=1, sel=1, sel_to=2, change_in="wait"),
    Conversion(window=0, vin=0.1, mode=1, sel=2, sel_to=1, change_in="blank"),
    Conversion(window=0, vin=0.1, mode=1, sel=2),
    Conversion(window=0, vin=VREF_LOW, mode=1),
    Conversion(window=0, vin=VREF_LOW, mode=1, sel_to=2, change_in="gate"),
    Conversion(window=0, vin=VREF_HIGH, mode=1),
)

PLAN = GATE_PLAN + MODE_PLAN + SEL_PLAN

# The bandgap never starts, so SEL 10 holds its enable and VALID never rises.
NEVER_READY_PLAN = (Conversion(window=0, vin=0.3, mode=1, sel=2),)


# FOUT that the model cannot reach, from the bench ring in Icarus (MODE, WINDOW, FOUT in Hz, held level):
# 40, 50 and 100 kHz in every window, FOUT held low and high in every window, 7.0 to 8.6 kHz across the
# timeout in window 0, and 160 kHz, whose quotient saturates.
class RingConversion(NamedTuple):
    mode: int
    window: int
    frequency: float
    level: int = 0
    cut: bool = False
    change_to: int = None
    mode_to: int = None


RING_PLAN = tuple(RingConversion(mode=1, window=window, frequency=frequency)
                  for window in range(4) for frequency in (40e3, 50e3, 100e3)) + tuple(
    RingConversion(mode=1, window=window, frequency=0.0, level=level) for window in range(4) for level in (0, 1)
) + tuple(RingConversion(mode=1, window=0, frequency=7000.0 + 200.0 * step) for step in range(9)) + (
    RingConversion(mode=1, window=0, frequency=160e3),
)


def ring_plan_text(plan=RING_PLAN):
    """The bench ring's plan file, one line a conversion."""
    if not plan:
        raise ValueError("the ring plan holds no conversion")
    lines = []
    for index, step in enumerate(plan, start=1):
        if step.mode not in range(4) or step.window not in range(4) or step.level not in (0, 1):
            raise ValueError(f"ring conversion {index}: MODE {step.mode}, WINDOW {step.window}, level {step.level}")
        if step.frequency != 0.0 and not 1e3 <= step.frequency <= 250e3:
            raise ValueError(f"ring conversion {index}: FOUT {step.frequency!r} Hz")
        lines.append(f"{step.mode} {step.window} {step.frequency:.1f} {step.level}")
    return "\n".join(lines) + "\n"


# FOUT of the channel model at its defaults and code 16, within a few percent. It only sets how long EN stays
# high in a reciprocal conversion, which the bench stretches by RECIPROCAL_MARGIN.
MODEL_GAIN_A_PER_V = 0.2083 * 3.333e-6
MODEL_ICOMP_A = 0.38e-6
MODEL_FIRST_EDGE = 0.106
MODEL_CODE_GAIN = 0.1468 + 0.0904
RECIPROCAL_MARGIN = 1.25


def model_fout_hz(vin):
    current = MODEL_CODE_GAIN * (MODEL_GAIN_A_PER_V * vin + MODEL_ICOMP_A)
    return 36e3 + 36e3 * (current - 100e-9) / 100e-9


def timed_periods(window):
    return 2 ** (5 + 2 * window)


class Schedule(NamedTuple):
    enable: list
    window: list
    vin: list
    stop_us: float
    mode: list
    sel: list = None


def window_us(window):
    return 2 ** (10 + 2 * window)


def source(sel):
    """The input that SEL selects, 0 for VIN and 1 or 2 for a reference."""
    return 0 if sel == 3 else sel


def converted_voltage(step):
    return {0: step.vin, 1: VREF_LOW, 2: VREF_HIGH}[source(step.sel)]


def span_us(step):
    """The planned length of a conversion's count, from the restart to VALID."""
    if step.mode & 1:
        frequency = model_fout_hz(converted_voltage(step))
        return math.ceil(RECIPROCAL_MARGIN * (timed_periods(step.window) + 1) / frequency * 1e6) + 18
    return window_us(step.window)


def build_schedule(plan=PLAN):
    """Corner times in us of the EN, WINDOW, MODE, SEL and electrode sources for a plan of conversions."""
    if not plan:
        raise ValueError("the plan holds no conversion")
    level = plan[0].window
    kind = plan[0].mode
    choice = plan[0].sel
    previous_vin = plan[0].vin
    enable = [(0.0, 0)]
    window = [(0.0, level)]
    mode = [(0.0, kind)]
    sel = [(0.0, choice)]
    vin = [(0.0, plan[0].vin)]
    time = IDLE_US + PHASE_US

    for index, step in enumerate(plan, start=1):
        if step.window != level:
            raise ValueError(f"conversion {index} expects window {step.window}, WINDOW is then {level}")
        if step.mode != kind:
            raise ValueError(f"conversion {index} expects mode {step.mode}, MODE is then {kind}")
        if not 0.0 < step.vin <= 0.5:
            raise ValueError(f"conversion {index}: VIN {step.vin!r} lies outside 0 to 0.5 V")
        if step.cut and step.mode & 1:
            raise ValueError(f"conversion {index}: a reciprocal count has no planned length to cut")
        if step.sel not in range(4) or step.sel_to not in (None, 0, 1, 2, 3):
            raise ValueError(f"conversion {index}: SEL {step.sel} to {step.sel_to}")
        if step.sel != choice:
            choice = step.sel
            sel.append((time - IDLE_US / 2, choice))

        # the electrode settles through 10 MOhm and 5 pF before EN rises
        if abs(step.vin - previous_vin) > 1e-3:
            vin.append((time - IDLE_US, step.vin))
            time += SETTLE_US
        elif step.vin != previous_vin:
            vin.append((time - IDLE_US, step.vin))
        previous_vin = step.vin

        start = time
        enable.append((start, 1))
        reference = source(step.sel) != 0
        opened = start + OPEN_US + (REFERENCE_US if reference else 0.0)
        length = span_us(step)

        if step.change_to is not None or step.mode_to is not None or step.sel_to is not None:
            if step.change_in == "blank":
                moment = start + OPEN_US / 2
            elif step.change_in == "gate":
                moment = opened + length / 2
            elif step.change_in == "wait" and reference:
                moment = start + WAIT_CHANGE_US
            else:
                raise ValueError(f"conversion {index}: change in {step.change_in!r}")
            if step.change_to is not None:
                level = step.change_to
                window.append((moment, level))
            if step.mode_to is not None:
                kind = step.mode_to
                mode.append((moment, kind))
            if step.sel_to is not None:
                choice = step.sel_to
                sel.append((moment, choice))

        end = opened + length / 2 if step.cut else opened + length + HOLD_US
        enable.append((end, 0))
        time = end + IDLE_US

    return Schedule(enable, window, vin, time - IDLE_US + TAIL_US, mode, sel)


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

* enable, window and mode
ven en_src 0 pwl({enable})
ren en_src en 1k
vwin0 window0_src 0 pwl({window0})
rwin0 window0_src window0 1k
vwin1 window1_src 0 pwl({window1})
rwin1 window1_src window1 1k
vmode0 mode0_src 0 pwl({mode0})
rmode0 mode0_src mode0 1k
vmode1 mode1_src 0 pwl({mode1})
rmode1 mode1_src mode1 1k
vsel0 sel0_src 0 pwl({sel0})
rsel0 sel0_src sel0 1k
vsel1 sel1_src 0 pwl({sel1})
rsel1 sel1_src sel1 1k

* trim code 16
vtrim_low trim_low 0 0
vtrim_high trim_high 0 {vdd:g}
rtrim0 trim_low trim0 1k
rtrim1 trim_low trim1 1k
rtrim2 trim_low trim2 1k
rtrim3 trim_low trim3 1k
rtrim4 trim_high trim4 1k

* channel model at its defaults, with the references of the bench
* The sampled SEL drives the channel's enable gate, as in the macro.
.model channel lobira_channel vref_low={vref_low:g} vref_high={vref_high:g} vref_low_slope=0 vref_high_slope=0
+ ref_ready_delay={ref_ready_delay:g}
nchan vdda 0 en sleep sel_sampled0 sel_sampled1 run vin trim0 trim1 trim2 trim3 trim4 fout ready ref_ready channel
cfout fout 0 10f
cref_ready ref_ready 0 10f

xlogic vddd 0 clk en ready ref_ready fout window0 window1 mode0 mode1 sel0 sel1
+ count0 count1 count2 count3 count4 count5 count6 count7
+ count8 count9 count10 count11 count12 count13 count14 count15
+ valid run sleep sel_sampled0 sel_sampled1 lobira_logic_cosim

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


def logic_deck(schedule, vdd=VDD, ref_ready_delay=REF_READY_DELAY_US * 1e-6):
    sel = schedule.sel or [(0.0, 0)]
    return DECK.format(
        cosim=COSIM, model=MODEL, vdd=vdd, stop=schedule.stop_us,
        vref_low=VREF_LOW, vref_high=VREF_HIGH, ref_ready_delay=ref_ready_delay,
        sel0=pwl([(moment, level & 1) for moment, level in sel], vdd),
        sel1=pwl([(moment, level >> 1 & 1) for moment, level in sel], vdd),
        vin=pwl(schedule.vin, 1.0, edge_us=1.0),
        enable=pwl(schedule.enable, vdd),
        window0=pwl([(moment, level & 1) for moment, level in schedule.window], vdd),
        window1=pwl([(moment, level >> 1 & 1) for moment, level in schedule.window], vdd),
        mode0=pwl([(moment, level & 1) for moment, level in schedule.mode], vdd),
        mode1=pwl([(moment, level >> 1 & 1) for moment, level in schedule.mode], vdd),
    )


# checker output

class Check(NamedTuple):
    name: str
    conversion: int
    passed: bool
    detail: str


CHECK_LINE = re.compile(r"^check (\w+) (\d+) (pass|fail)(?: (.*))?$")
COUNT_LINE = re.compile(r"^conversion (\d+) window \d mode \d sel \d count (\d+) frequency_hz \S+$")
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


def expected_checks(plan=PLAN, reference_starts=True):
    """The checks that the checker must report for each conversion of the plan, 0 being EN low at start."""
    expected = {0: {"en_low_clears", "en_low_stops_fout"}}
    previous_cut = False
    seen = set()
    for index, step in enumerate(plan, start=1):
        names = {"en_low_clears", "en_low_stops_fout"}
        sel = getattr(step, "sel", 0)
        sel_to = getattr(step, "sel_to", None)
        reference = source(sel) != 0
        if reference and not reference_starts:
            names.add("no_valid_without_ref_ready")
        elif step.cut:
            names.add("cut_window_no_valid")
        else:
            names |= {"valid_raised", "valid_after_blank", "blank_before_window", "count_value", "count_final",
                      "sel_held"}
            names.add("blank_after_ref_ready" if reference else "no_reference_wait")
            names.add("valid_delay" if step.mode & 1 else "window_length")
            names |= {"sleep_raised", "sleep_hold"} if step.mode & 2 else {"sleep_low"}
            if step.change_to is not None and step.change_to != step.window:
                names.add("window_change_deferred")
            if step.mode_to is not None and step.mode_to != step.mode:
                names.add("mode_change_deferred")
            if sel_to is not None and sel_to != sel:
                names.add("sel_change_deferred")
            if sel != 0 or sel_to is not None:
                names.add("count_matches_clean")
            if previous_cut:
                names.add("new_conversion_after_cut")
            slot = (step.mode & 1, step.window)
            if slot in seen:
                names.add("count_monotonic")
            seen.add(slot)
        previous_cut = step.cut
        expected[index] = names
    return expected


def parse_counts(text):
    """COUNT of each complete conversion, from the checker's conversion lines."""
    counts = {}
    for line in text.splitlines():
        match = COUNT_LINE.match(line.strip())
        if match:
            conversion, count = (int(value) for value in match.groups())
            if conversion in counts:
                raise ValueError(f"conversion {conversion} was reported twice")
            counts[conversion] = count
    return counts


def clean_partner(plan, index):
    """The conversion of the plan, numbered from 1, that converts VIN at the voltage that conversion index
    converts, with the same WINDOW and MODE and nothing moved."""
    step = plan[index - 1]
    voltage = converted_voltage(step)
    for number, other in enumerate(plan, start=1):
        if (other.sel == 0 and other.sel_to is None and other.change_to is None and other.mode_to is None
                and not other.cut and other.window == step.window and other.mode == step.mode
                and abs(other.vin - voltage) < 1e-9):
            return number
    raise ValueError(f"conversion {index} has no clean conversion of {voltage:g} V in the plan")


def count_step(step, count):
    """How far a conversion of the same voltage may land from COUNT, where a FOUT rise falls next to a CLK
    edge: one count of a gate count, or a reciprocal quotient's step for one cycle more or less of span."""
    if not step.mode & 1:
        return 1.0
    cycles = (timed_periods(step.window) + MODEL_FIRST_EDGE) / (2.0 * max(count, 1)) * 1e6
    return count / cycles + 1.0


def clean_checks(counts, plan=PLAN):
    """COUNT of each conversion with a reference or a SEL change against its clean partner's."""
    checks = []
    for index, step in enumerate(plan, start=1):
        if step.sel == 0 and step.sel_to is None:
            continue
        partner = clean_partner(plan, index)
        if index not in counts or partner not in counts:
            checks.append(Check("count_matches_clean", index, False,
                                f"no COUNT for conversion {index} or its clean partner {partner}"))
            continue
        difference = counts[index] - counts[partner]
        tolerance = count_step(step, counts[partner])
        checks.append(Check("count_matches_clean", index, abs(difference) <= tolerance,
                            f"COUNT {counts[index]} with SEL {step.sel}, {counts[partner]} within {tolerance:.1f} "
                            f"in conversion {partner} of VIN {converted_voltage(step):g} V"))
    return checks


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


def simulate_channel(folder, schedule, name="logic", ref_ready_delay=REF_READY_DELAY_US * 1e-6):
    run(["iverilog", "-g2012", "-s", "lobira_logic_top", "-o", "lobira_logic.vvp", str(CONTROLLER), str(CHECKER)],
        folder, "iverilog_logic.log")
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(logic_deck(schedule, ref_ready_delay=ref_ready_delay))
    output = run(["ngspice", "-b", deck.name], folder, f"{name}.log")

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


def simulate_ring(folder, plan=RING_PLAN):
    (Path(folder) / "ring_plan.txt").write_text(ring_plan_text(plan))
    run(["iverilog", "-g2012", "-s", "lobira_logic_ring", "-o", "logic_ring.vvp", str(CONTROLLER), str(CHECKER),
         str(RING)], folder, "iverilog_ring.log")
    output = run(["vvp", "-n", "logic_ring.vvp", "+plan=ring_plan.txt"], folder, "ring.log")
    if "ring_plan_done" not in output:
        raise RuntimeError("the bench ring stopped before the end of its plan, see ring.log")
    return output


def main():
    folder = Path(environment_path("SIGNOFF_DIR"))
    folder.mkdir(parents=True, exist_ok=True)
    if not MODEL.exists():
        raise RuntimeError(f"{MODEL} is missing (make model)")

    schedule = build_schedule()
    output = simulate_channel(folder, schedule)
    channel_checks = parse_checks(output) + clean_checks(parse_counts(output))
    channel_failures = judge(channel_checks, expected_checks())
    never_output = simulate_channel(folder, build_schedule(NEVER_READY_PLAN), "logic_never_ready",
                                    NEVER_READY_DELAY_S)
    never_checks = parse_checks(never_output)
    never_failures = judge(never_checks, expected_checks(NEVER_READY_PLAN, reference_starts=False))
    ring_checks = parse_checks(simulate_ring(folder))
    ring_failures = judge(ring_checks, expected_checks(RING_PLAN))
    saturation_checks = parse_checks(simulate_saturation(folder))
    saturation_failures = judge(saturation_checks, SATURATION_CHECKS)

    for check in channel_failures:
        print(f"FAIL {check.name} (conversion {check.conversion}): {check.detail}")
    for check in never_failures:
        print(f"FAIL {check.name} (conversion {check.conversion} without ref_ready): {check.detail}")
    for check in ring_failures:
        print(f"FAIL {check.name} (ring conversion {check.conversion}): {check.detail}")
    for check in saturation_failures:
        print(f"FAIL {check.name} (saturation): {check.detail}")
    print(f"conversions = {len(PLAN)}")
    print(f"never_ready_conversions = {len(NEVER_READY_PLAN)}")
    print(f"ring_conversions = {len(RING_PLAN)}")
    print(f"checks = {len(channel_checks) + len(never_checks) + len(ring_checks) + len(saturation_checks)}")
    print(f"never_ready_failures = {len(never_failures)}")
    print(f"ring_failures = {len(ring_failures)}")
    print(f"saturation_failures = {len(saturation_failures)}")
    failures = len(channel_failures) + len(never_failures) + len(ring_failures) + len(saturation_failures)
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, OSError) as failure:
        print(f"logic: {failure}", file=sys.stderr)
        sys.exit(1)
