"""FOUT's first periods after EN rises with a cold reference, for the wake-up rows."""

import os
from pathlib import Path

from lobira.channel_run import bench_main, environment_path, run_channel
from lobira.trim_bench import VIN, trim_channel

EN_RISE = 1.005e-6
SETTLED_PERIODS = 4

# seven rising edges at VIN 0.3 V
STOP_TIME = 200e-6


def wake_figures(crossings, enable=EN_RISE, settled_periods=SETTLED_PERIODS):
    """First edge, second full period against the settled period, and its end, from FOUT's rising edges."""
    if len(crossings) < 3 + settled_periods:
        raise ValueError(f"need {3 + settled_periods} rising edges of FOUT, found {len(crossings)}")
    if any(later <= earlier for earlier, later in zip(crossings, crossings[1:])):
        raise ValueError("FOUT rising edges are not in time order")
    if crossings[0] <= enable:
        raise ValueError(f"FOUT rose at {crossings[0]:g} s, before EN at {enable:g} s")

    periods = [later - earlier for earlier, later in zip(crossings, crossings[1:])]
    settled = sum(periods[-settled_periods:]) / settled_periods
    return {
        "first_edge_us": 1e6 * (crossings[0] - enable),
        "period2_error_pct": 100.0 * (periods[1] / settled - 1),
        "period2_end_us": 1e6 * (crossings[2] - enable),
        "settled_khz": 1e-3 / settled,
    }


def wake_vin():
    """VIN of the wake-up run: the row's 0.3 V, or a corner parameter vin for the records at other inputs."""
    value = float(os.environ.get("SIGNOFF_VIN", VIN))
    if not 0 < value <= 0.5:
        raise ValueError(f"wake-up VIN must lie in (0, 0.5] V, got {value!r}")
    return value


def main():
    folder = Path(environment_path("SIGNOFF_DIR"))
    vdd = float(environment_path("SIGNOFF_VDD"))
    temp = float(environment_path("SIGNOFF_TEMP"))
    vin = wake_vin()

    # FOUT scales with VIN, so the run is stretched to hold the same number of periods
    result = trim_channel(folder, 1.2, temp=27.0)
    run = run_channel(folder, "wakeup", vdd, vin, result.code, temp=temp, stop=STOP_TIME * max(1.0, VIN / vin),
                      edges=3 + SETTLED_PERIODS + 1)
    print(f"vin = {vin:g}")
    print(f"code = {result.code}")
    for name, value in wake_figures(run.crossings).items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    bench_main(main, "wakeup")
