"""Trimmed FOUT at VIN 0.3 V over supply and temperature, for the drift rows."""

from pathlib import Path

from lobira.channel_run import bench_main, environment_path, run_channel
from lobira.trim_bench import VIN, trim_channel

TRIM_TEMP = 27.0
TRIM_VDD = 1.2
TEMPS = (-40.0, 27.0, 105.0)
SUPPLIES = (1.14, 1.2, 1.26)


def worst_drift(reference, frequencies):
    """Largest change from the reference frequency in percent, as a magnitude, and where it lies."""
    if reference <= 0:
        raise ValueError(f"reference frequency must be positive, got {reference!r}")
    if not frequencies:
        raise ValueError("no drift points")
    point, frequency = max(frequencies.items(), key=lambda item: abs(item[1] / reference - 1))
    return 100.0 * abs(frequency / reference - 1), point


def main():
    folder = Path(environment_path("SIGNOFF_DIR"))
    result = trim_channel(folder, TRIM_VDD, temp=TRIM_TEMP)

    frequencies = {}
    for temp in TEMPS:
        for vdd in SUPPLIES:
            # the trim point's deck is the trim search's run of the chosen code, so its result stands
            if (temp, vdd) == (TRIM_TEMP, TRIM_VDD):
                frequency = result.frequency
            else:
                run = run_channel(folder, f"drift_{temp:g}C_{vdd:g}V", vdd, VIN, result.code, temp=temp)
                frequency = run.frequency
            frequencies[(temp, vdd)] = frequency
            print(f"{temp:5g} C {vdd:5g} V: {frequency / 1e3:.4f} kHz")

    worst, (temp, vdd) = worst_drift(result.frequency, frequencies)
    print(f"code = {result.code}")
    print(f"trimmed_khz = {result.frequency / 1e3:.4f}")
    print(f"worst_temp = {temp:g}")
    print(f"worst_vdd = {vdd:g}")
    print(f"worst_pct = {worst:.4f}")
    return 0


if __name__ == "__main__":
    bench_main(main, "drift")
