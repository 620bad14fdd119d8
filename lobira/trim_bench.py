"""Trim search on the channel at VIN 0.3 V, for the trimmed_error row."""

from pathlib import Path

from lobira.channel_run import bench_main, environment_path, run_channel
from lobira.trim import search_code

TARGET = 50e3
VIN = 0.3


def trim_channel(folder, vdd, temp=None, prefix="trim"):
    """Search the code at VIN 0.3 V."""

    def measure(code):
        return run_channel(folder, f"{prefix}_code{code}", vdd, VIN, code, temp=temp).frequency

    return search_code(measure, target=TARGET)


def main():
    folder = Path(environment_path("SIGNOFF_DIR"))
    vdd = float(environment_path("SIGNOFF_VDD"))
    result = trim_channel(folder, vdd)

    for code, frequency in result.measured:
        print(f"code {code:2d}: {frequency / 1e3:.4f} kHz")
    print(f"error_pct = {result.error_pct:.4f}")
    print(f"code = {result.code}")
    print(f"fout_khz = {result.frequency / 1e3:.4f}")
    print(f"runs = {len(result.measured)}")
    return 0


if __name__ == "__main__":
    bench_main(main, "trim")
