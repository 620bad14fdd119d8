"""The bandgap's references over temperature, its power, its current with ref_en low, and its start-up."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import NamedTuple

import numpy as np

from lobira.channel_run import bench_main, environment_path, simulate

TEMP_LOW = -40.0
TEMP_HIGH = 105.0
TEMP_STEP = 1.0
REFERENCE_TEMP = 27.0

# A working core has its PTAT drop across r1 and ready high. A sweep that slid into
# another state fails rather than giving a flat curve at the wrong current.
LEAST_PTAT_DROP = 0.02

DECK = """\
* Lobira bandgap over temperature, enabled and disabled
.include {header}
.include {netlist}

* enabled, loaded with the reference switch and the pair gate
vdd_on vdda_on 0 {vdd:g}
ven_on en_on_drive 0 {vdd:g}
ren_on en_on_drive en_on 1k
xon vdda_on 0 en_on lo_on hi_on ready_on lobira_bandgap
xswitch hi_on vdda_on pair_gate 0 sg13_lv_nmos w=0.5u l=0.13u
xpair pair_drain pair_gate pair_source vdda_on sg13_lv_pmos w=2u l=2u
vsource pair_source 0 0.8
vdrain pair_drain 0 0.2

* disabled
vdd_off vdda_off 0 {vdd:g}
ven_off en_off_drive 0 0
ren_off en_off_drive en_off 1k
xoff vdda_off 0 en_off lo_off hi_off ready_off lobira_bandgap

.nodeset v(xon.g)={gate:g} v(xon.z)=0

.control
set num_threads=1
set numdgt=12
unset wr_vecnames
set wr_singlescale
save v(lo_on) v(hi_on) v(ready_on) v(xon.b) v(xon.e2) i(vdd_on) i(vdd_off)
dc temp {low:g} {high:g} {step:g}
wrdata {output} v(lo_on) v(hi_on) v(ready_on) v(xon.b) v(xon.e2) i(vdd_on) i(vdd_off)
.endc
.end
"""


class Sweep(NamedTuple):
    temp: np.ndarray
    vref_lo: np.ndarray
    vref_hi: np.ndarray
    supply_on: np.ndarray
    supply_off: np.ndarray
    vdd: float


def sweep_deck(vdd, output, low=TEMP_LOW, high=TEMP_HIGH, step=TEMP_STEP):
    if not vdd > 0:
        raise ValueError(f"supply must be positive, got {vdd!r}")
    if not high > low:
        raise ValueError(f"temperature range {low!r} to {high!r} is empty")
    return DECK.format(
        header=environment_path("SIGNOFF_HEADER"), netlist=environment_path("SIGNOFF_NETLIST"),
        vdd=vdd, gate=vdd - 0.45, low=low, high=high, step=step, output=output,
    )


def run_sweep(folder, vdd, name="bandgap", low=TEMP_LOW, high=TEMP_HIGH, step=TEMP_STEP):
    """One DC temperature sweep, checked to be on the working state at every point."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(sweep_deck(vdd, f"{name}.dat", low, high, step))
    data = np.loadtxt(simulate(deck), ndmin=2)
    if data.shape[1] != 8:
        raise ValueError(f"{deck}: expected 8 columns of sweep data, got {data.shape[1]}")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{deck}: non-finite value in the sweep")

    temp, lo, hi, ready, b, e2, on, off = data.T
    expected = int(round((high - low) / step)) + 1
    if len(temp) != expected:
        raise ValueError(f"{deck}: {len(temp)} sweep points, expected {expected}")
    drop = b - e2
    if drop.min() < LEAST_PTAT_DROP:
        at = temp[np.argmin(drop)]
        raise ValueError(f"core not running at {at:g} C: r1 drop {1e3 * drop.min():.2f} mV")
    if ready.min() < vdd / 2:
        raise ValueError(f"ref_ready low at {temp[np.argmin(ready)]:g} C")
    return Sweep(temp, lo, hi, -on, -off, vdd)


def box_tc_ppm(values):
    """Box temperature coefficient over the sweep, (max - min) / (mean * span)."""
    return 1e6 * (values.max() - values.min()) / (values.mean() * (TEMP_HIGH - TEMP_LOW))


def value_at(sweep, values, temp):
    if not sweep.temp[0] <= temp <= sweep.temp[-1]:
        raise ValueError(f"{temp:g} C lies outside the sweep")
    return float(np.interp(temp, sweep.temp, values))


def references_at(sweep, temp):
    """VREF_LO and VREF_HI in V, and their slopes in V/K, at one temperature of a sweep."""
    slope_lo = np.gradient(sweep.vref_lo, sweep.temp)
    slope_hi = np.gradient(sweep.vref_hi, sweep.temp)
    return {
        "vref_lo": value_at(sweep, sweep.vref_lo, temp),
        "vref_hi": value_at(sweep, sweep.vref_hi, temp),
        "slope_lo": value_at(sweep, slope_lo, temp),
        "slope_hi": value_at(sweep, slope_hi, temp),
    }


def references(folder, vdd, temp, name="bandgap_references"):
    """The references and their slopes at temp, from a sweep 5 K either side."""
    low = max(TEMP_LOW, temp - 5.0)
    high = min(TEMP_HIGH, temp + 5.0)
    return references_at(run_sweep(folder, vdd, name, low, high, 0.5), temp)


START_DECK = """\
* Lobira bandgap start-up from ref_en rising, {temp:g} C and {vdd:g} V
.include {header}
.include {netlist}
.temp {temp:g}

vdd vdda 0 {vdd:g}

* ref_en from the enable gate, through its output resistance with a real edge
ven en_src 0 pwl(0 0 {edge:g} 0 {edge_end:g} {vdd:g})
ren en_src ref_en 1k
xbg vdda 0 ref_en vref_lo vref_hi ready lobira_bandgap

* reference switches into the pair gate, VREF_HI selected
xswhi vref_hi vdda pair_gate 0 sg13_lv_nmos w=0.5u l=0.13u
xswlo vref_lo 0 pair_gate 0 sg13_lv_nmos w=0.5u l=0.13u
xpair pair_drain pair_gate pair_source vdda sg13_lv_pmos w=2u l=2u
vsource pair_source 0 0.8
vdrain pair_drain 0 0.2
cwire_hi vref_hi 0 5f
cwire_lo vref_lo 0 5f
cready ready 0 10f

* working point for reference, enabled throughout and started by a nodeset
ven_dc en_dc_drive 0 {vdd:g}
ren_dc en_dc_drive en_dc 1k
xdc vdda 0 en_dc lo_dc hi_dc ready_dc lobira_bandgap
xswitch_dc hi_dc vdda pair_gate_dc 0 sg13_lv_nmos w=0.5u l=0.13u
xpair_dc pair_drain pair_gate_dc pair_source vdda sg13_lv_pmos w=2u l=2u
.nodeset v(xdc.g)={gate:g} v(xdc.z)=0

.control
set num_threads=1
set numdgt=12
unset wr_vecnames
set wr_singlescale
save v(ref_en) v(ready) v(vref_hi) v(hi_dc) v(ready_dc) v(xdc.b) v(xdc.e2)
tran 5n {stop:g} 0 50n
wrdata {output} v(ref_en) v(ready) v(vref_hi) v(hi_dc) v(ready_dc) v(xdc.b) v(xdc.e2)
.endc
.end
"""

START_TEMPS = (TEMP_LOW, REFERENCE_TEMP, TEMP_HIGH)
START_SUPPLIES = (1.14, 1.26)
EN_EDGE = 2e-6
START_STOP = 200e-6

# VREF_HI must stay within SETTLED of its working point, and over the last FLAT_SPAN of the
# run within FLAT of itself. The controller converts no earlier than its 128-cycle blank after
# ready, so VREF_HI must be within SETTLED from then on. A ready that rises over a stuck core
# fails that way.
SETTLED = 1e-3
FLAT = 5e-4
FLAT_SPAN = 50e-6
BLANK = 128e-6


class Start(NamedTuple):
    temp: float
    vdd: float
    ready_us: float
    settle_us: float
    vref_hi: float
    hi_at_ready: float
    faults: list


def start_deck(vdd, temp, output, stop=START_STOP):
    if not vdd > 0:
        raise ValueError(f"supply must be positive, got {vdd!r}")
    return START_DECK.format(
        header=environment_path("SIGNOFF_HEADER"), netlist=environment_path("SIGNOFF_NETLIST"),
        vdd=vdd, temp=temp, edge=EN_EDGE, edge_end=EN_EDGE + 10e-9, stop=stop,
        gate=vdd - 0.45, output=output,
    )


def rising_time(time, values, level, after=0.0):
    """First crossing of level upwards at or after a moment, interpolated, or None."""
    above = values >= level
    for index in np.nonzero(above[1:] & ~above[:-1])[0] + 1:
        if time[index] < after:
            continue
        t0, t1, v0, v1 = time[index - 1], time[index], values[index - 1], values[index]
        return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return None


def judge_start(time, en, ready, vref_hi, hi_dc, ready_dc, drop_dc, temp, vdd):
    """Ready and settling times of one start-up. A fault makes both the run's length."""
    faults = []
    length = 1e6 * (time[-1] - EN_EDGE)

    if ready_dc.min() < vdd / 2 or drop_dc.min() < LEAST_PTAT_DROP:
        raise ValueError(f"the reference instance left its working point at {temp:g} C, {vdd:g} V")
    working = float(np.median(hi_dc))

    en_at = rising_time(time, en, vdd / 2)
    if en_at is None:
        raise ValueError(f"ref_en never rose at {temp:g} C, {vdd:g} V")

    ready_at = rising_time(time, ready, vdd / 2, en_at)
    hi_at_ready = float("nan")
    if ready_at is None:
        faults.append("ref_ready never rose")
        ready_us = length
    else:
        ready_us = 1e6 * (ready_at - en_at)
        hi_at_ready = float(np.interp(ready_at, time, vref_hi)) / working
        converting = time >= ready_at + BLANK
        if not converting.any():
            faults.append("the run ends before the blank after ref_ready")
            ready_us = length
        elif np.any(np.abs(vref_hi[converting] / working - 1) > SETTLED):
            faults.append(f"VREF_HI is not settled {1e6 * BLANK:g} us after ref_ready")
            ready_us = length
        if np.any(ready[time > ready_at] < vdd / 2):
            faults.append("ref_ready fell again")
            ready_us = length

    outside = np.nonzero(np.abs(vref_hi / working - 1) > SETTLED)[0]
    last = time > time[-1] - FLAT_SPAN
    spread = (vref_hi[last].max() - vref_hi[last].min()) / working
    if len(outside) and outside[-1] == len(time) - 1:
        faults.append(f"VREF_HI ends {1e3 * (vref_hi[-1] - working):.2f} mV from its working point")
        settle_us = length
    elif spread > FLAT:
        faults.append(f"VREF_HI moves {100 * spread:.3f}% over the last {1e6 * FLAT_SPAN:g} us")
        settle_us = length
    else:
        settle_us = 1e6 * (time[outside[-1] + 1] - en_at) if len(outside) else 0.0

    return Start(temp, vdd, ready_us, settle_us, float(vref_hi[-1]), hi_at_ready, faults)


def run_start(folder, vdd, temp):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    name = f"bandgap_start_{temp:g}C_{vdd:g}V"
    deck = folder / f"{name}.sp"
    deck.write_text(start_deck(vdd, temp, f"{name}.dat"))
    data = np.loadtxt(simulate(deck), ndmin=2)
    if data.shape[1] != 8:
        raise ValueError(f"{deck}: expected 8 columns of start-up data, got {data.shape[1]}")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{deck}: non-finite value in the start-up")
    time, en, ready, hi, hi_dc, ready_dc, b_dc, e2_dc = data.T
    if time[-1] < START_STOP * (1 - 1e-6):
        raise ValueError(f"{deck}: the run stopped at {1e6 * time[-1]:g} us")
    return judge_start(time, en, ready, hi, hi_dc, ready_dc, b_dc - e2_dc, temp, vdd)


def point_label(start):
    temp = f"m{-start.temp:g}" if start.temp < 0 else f"{start.temp:g}"
    supply = f"{start.vdd:g}".replace(".", "v")
    return f"{temp}c_{supply}"


def start_main():
    folder = Path(environment_path("SIGNOFF_DIR"))
    supplies = sorted({*START_SUPPLIES, float(environment_path("SIGNOFF_VDD"))})
    points = [(vdd, temp) for temp in START_TEMPS for vdd in supplies]

    # two runs at a time, since the machine's cores are shared
    with ThreadPoolExecutor(max_workers=2) as pool:
        starts = list(pool.map(lambda point: run_start(folder, *point), points))

    for start in starts:
        label = point_label(start)
        print(f"ready_us_{label} = {start.ready_us:.4f}")
        print(f"settle_us_{label} = {start.settle_us:.4f}")
        print(f"vref_hi_v_{label} = {start.vref_hi:.6f}")
        print(f"hi_at_ready_pct_{label} = {100 * start.hi_at_ready:.2f}")
        for fault in start.faults:
            print(f"bandgap_start: {start.temp:g} C, {start.vdd:g} V: {fault}", file=sys.stderr)
    print(f"ready_us = {max(start.ready_us for start in starts):.4f}")
    print(f"settle_us = {max(start.settle_us for start in starts):.4f}")
    print(f"hi_at_ready_pct = {100 * min(start.hi_at_ready for start in starts):.2f}")
    return 0


def main():
    if sys.argv[1:] == ["start"]:
        return start_main()
    if sys.argv[1:]:
        raise ValueError(f"unknown mode {' '.join(sys.argv[1:])!r}, expected none or start")

    folder = Path(environment_path("SIGNOFF_DIR"))
    vdd = float(environment_path("SIGNOFF_VDD"))
    temp = float(environment_path("SIGNOFF_TEMP"))

    sweep = run_sweep(folder, vdd)
    at_reference = references_at(sweep, REFERENCE_TEMP)
    print(f"vref_lo_v = {at_reference['vref_lo']:.6f}")
    print(f"vref_hi_v = {at_reference['vref_hi']:.6f}")
    print(f"slope_lo_uv_per_k = {1e6 * at_reference['slope_lo']:.4f}")
    print(f"slope_hi_uv_per_k = {1e6 * at_reference['slope_hi']:.4f}")
    print(f"tc_lo_ppm = {box_tc_ppm(sweep.vref_lo):.4f}")
    print(f"tc_hi_ppm = {box_tc_ppm(sweep.vref_hi):.4f}")
    print(f"power_uw = {1e6 * vdd * value_at(sweep, sweep.supply_on, temp):.4f}")
    print(f"off_na = {abs(1e9 * value_at(sweep, sweep.supply_off, temp)):.4f}")
    return 0


if __name__ == "__main__":
    bench_main(main, "bandgap")
