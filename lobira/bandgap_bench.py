"""The bandgap's references over temperature, its power and its current with ref_en low."""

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


def main():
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
