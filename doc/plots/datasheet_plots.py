"""Datasheet curves of the Lobira channel, from a sign-off run folder and the records."""

import argparse
import re
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

CORNERS = ("tt", "slow", "fast")
COLOURS = {"tt": "tab:blue", "slow": "tab:green", "fast": "tab:red"}
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)\s*$", re.MULTILINE)
DRIFT_POINT = re.compile(r"^\s*([-0-9.]+) C\s+([0-9.]+) V: ([0-9.]+) kHz\s*$", re.MULTILINE)


def figures(log):
    if not Path(log).is_file():
        raise SystemExit(f"missing run log {log}")
    return {name: float(value) for name, value in FIGURE.findall(Path(log).read_text())}


def read_table(path, columns):
    """Rows of a CSV record with a title row, as arrays by column name."""
    if not Path(path).is_file():
        raise SystemExit(f"missing record {path}")
    lines = Path(path).read_text().strip().split("\n")
    title = lines[0].split(",")
    missing = [column for column in columns if column not in title]
    if missing:
        raise SystemExit(f"{path} has no column {', '.join(missing)}")
    rows = [line.split(",") for line in lines[1:]]
    return {column: [row[title.index(column)] for row in rows] for column in columns}


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)
    print(f"wrote {path}")


def transfer(signoff, records, out):
    figure, axes = plt.subplots(figsize=(6, 4))
    for corner in CORNERS:
        table = read_table(records / "transfer/spec/model_transfer" / corner / "model_transfer.csv",
                           ["vin_v", "fout_hz"])
        axes.plot([float(vin) for vin in table["vin_v"]], [float(hz) / 1e3 for hz in table["fout_hz"]],
                  color=COLOURS[corner], linewidth=1, label=f"{corner}, model")
    for corner in CORNERS:
        values = figures(signoff / "spec" / "linearity" / corner / "run.log")
        points = sorted((int(name[len("fout_khz_vin"):]), value)
                        for name, value in values.items() if name.startswith("fout_khz_vin"))
        if len(points) != 9:
            raise SystemExit(f"{corner}: expected 9 transfer points in the linearity log, found {len(points)}")
        axes.plot([mv / 1e3 for mv, _ in points], [khz for _, khz in points], "o", color=COLOURS[corner],
                  markersize=4, label=f"{corner}, extracted")
    axes.set_xlabel("VIN (V)")
    axes.set_ylabel("FOUT (kHz)")
    axes.set_title("FOUT against VIN, trim code 16")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, out / "transfer.png")


def trim_table(records, out):
    figure, axes = plt.subplots(figsize=(6, 4))
    for corner in CORNERS:
        table = read_table(records / "trim_table/spec/model_trim_table" / corner / "model_trim_code_table.csv",
                           ["code", "fout_hz"])
        axes.plot([int(code) for code in table["code"]], [float(hz) / 1e3 for hz in table["fout_hz"]], "o-",
                  color=COLOURS[corner], markersize=3, linewidth=1, label=f"{corner}, model")
    axes.axhspan(49, 51, color="grey", alpha=0.2, label="50 kHz within 2%")
    axes.set_xlabel("TRIM code")
    axes.set_ylabel("FOUT (kHz)")
    axes.set_title("FOUT at VIN 0.3 V against the trim code")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    save(figure, out / "trim_table.png")


def drift(signoff, out):
    figure, axes = plt.subplots(figsize=(6, 4))
    for corner in CORNERS:
        log = signoff / "spec" / "drift" / corner / "command.log"
        if not log.is_file():
            raise SystemExit(f"missing drift log {log}")
        points = [(float(temp), float(vdd), float(khz)) for temp, vdd, khz in DRIFT_POINT.findall(log.read_text())]
        if len(points) != 9:
            raise SystemExit(f"{corner}: expected 9 drift points in {log}, found {len(points)}")
        reference = figures(log)["trimmed_khz"]
        for vdd, style in ((1.14, ":"), (1.2, "-"), (1.26, "--")):
            row = sorted((temp, khz) for temp, supply, khz in points if supply == vdd)
            axes.plot([temp for temp, _ in row], [100 * (khz / reference - 1) for _, khz in row], style,
                      marker="o", markersize=3, color=COLOURS[corner], label=f"{corner}, {vdd:g} V")
    axes.axhspan(-12, 12, color="grey", alpha=0.1)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("change from 27 C, 1.2 V (%)")
    axes.set_title("Trimmed FOUT at VIN 0.3 V, extracted")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, ncol=3)
    save(figure, out / "drift.png")


def wakeup(wave, out):
    if not Path(wave).is_file():
        raise SystemExit(f"missing wake-up waveform {wave}")
    data = np.loadtxt(wave, skiprows=1)
    time = 1e6 * data[:, 0]
    figure, (logic, current) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    logic.plot(time, data[:, 1], label="EN", linewidth=1)
    logic.plot(time, data[:, 2] + 1.5, label="ready (+1.5 V)", linewidth=1)
    logic.plot(time, data[:, 3] + 3.0, label="FOUT (+3 V)", linewidth=1)
    logic.set_ylabel("V")
    logic.legend(fontsize=7, loc="upper right")
    logic.set_title("Wake-up from EN, VIN 0.3 V, code 16, tt")
    current.plot(time, -1e6 * data[:, 4], linewidth=1, color="tab:purple")
    current.set_ylabel("analog supply (uA)")
    current.set_xlabel("time (us)")
    for axes in (logic, current):
        axes.grid(alpha=0.3)
    save(figure, out / "wakeup.png")


def reciprocal(record, out):
    figure, axes = plt.subplots(figsize=(6, 4))
    for corner in CORNERS:
        points = []
        for folder in sorted((record / "spec" / "recip_transfer").glob(f"{corner}_vin_emf_*")):
            values = figures(folder / "run.log")
            points.append((float(folder.name.rsplit("_", 1)[1]), values["count"]))
        if len(points) != 5:
            raise SystemExit(f"{corner}: expected 5 VIN points in the reciprocal record, found {len(points)}")
        points.sort()
        axes.plot([vin for vin, _ in points], [count for _, count in points], "o-", color=COLOURS[corner],
                  markersize=4, label=corner)
    axes.set_xlabel("VIN (V)")
    axes.set_ylabel("COUNT")
    axes.set_title("Reciprocal COUNT against VIN, WINDOW 0, trim code 16")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, out / "reciprocal.png")


def selfcal(record, out):
    figure, (raw_axes, calibrated_axes) = plt.subplots(1, 2, figsize=(8, 3.8), sharex=True)
    temps = (-40, 27, 105)
    for corner in CORNERS:
        values = figures(record / "spec" / "selfcal_drift" / corner / "command.log")
        for vin, style in ((100, ":"), (300, "-"), (500, "--")):
            for axes, kind in ((raw_axes, "raw"), (calibrated_axes, "selfcal")):
                names = [f"reading_{vin}mv_{str(temp).replace('-', 'm')}C_{kind}_mv" for temp in temps]
                missing = [name for name in names if name not in values]
                if missing:
                    raise SystemExit(f"{corner}: the self-calibration record has no {missing[0]}")
                readings = [values[name] for name in names]
                axes.plot(temps, [reading - readings[1] for reading in readings], style, marker="o", markersize=3,
                          color=COLOURS[corner], label=f"{corner}, VIN {vin / 1e3:g} V")
    raw_axes.set_title("Raw reading")
    calibrated_axes.set_title("Self-calibrated reading")
    raw_axes.set_ylabel("change from 27 C, referred to VIN (mV)")
    for axes in (raw_axes, calibrated_axes):
        axes.set_xlabel("temperature (C)")
        axes.grid(alpha=0.3)
    calibrated_axes.legend(fontsize=6, ncol=1)
    save(figure, out / "selfcal.png")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--signoff", type=Path, help="folder of a signoff run of lobira.toml")
    parser.add_argument("--wave", type=Path, help="wakeup_wave.dat of the wave record")
    parser.add_argument("--model-records", type=Path, help="folder of the model records")
    parser.add_argument("--recip", type=Path, help="folder of the reciprocal transfer record")
    parser.add_argument("--selfcal", type=Path, help="folder of the self-calibrated drift record")
    parser.add_argument("--out", type=Path, default=Path("doc/plots"))
    arguments = parser.parse_args()
    if not any((arguments.signoff, arguments.wave, arguments.model_records, arguments.recip, arguments.selfcal)):
        parser.error("name at least one run folder or record")

    arguments.out.mkdir(parents=True, exist_ok=True)
    if arguments.signoff and arguments.model_records:
        transfer(arguments.signoff, arguments.model_records, arguments.out)
    if arguments.model_records:
        trim_table(arguments.model_records, arguments.out)
    if arguments.signoff:
        drift(arguments.signoff, arguments.out)
    if arguments.wave:
        wakeup(arguments.wave, arguments.out)
    if arguments.recip:
        reciprocal(arguments.recip, arguments.out)
    if arguments.selfcal:
        selfcal(arguments.selfcal, arguments.out)


if __name__ == "__main__":
    main()
