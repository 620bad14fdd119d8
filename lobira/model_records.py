"""Records on the channel model: trim over mismatch samples, transfer, trim table and drift map."""

import csv
import sys
from pathlib import Path

import numpy as np

from lobira.channel_run import bench_main, environment_path
from lobira.model_bench import CODE, PARAMETER_NAMES, VIN, extract, model_frequency, run_model, write_card
from lobira.trim import HIGHEST_CODE, LOWEST_CODE, search_code

TARGET = 50e3
TRIM_TEMP = 27.0
TRIM_VDD = 1.2
SAMPLES = 1000
SEED = 1
SPOT_CHECKS = 5
TRANSFER_VIN = [round(0.1 + 0.01 * step, 2) for step in range(41)]
DRIFT_TEMPS = (-40.0, 27.0, 105.0)
DRIFT_SUPPLIES = (1.14, 1.2, 1.26)
DRIFT_VIN = (0.1, 0.3, 0.5)
ERROR_LIMIT = 2.0

# FOUT at 0.1 V has periods of up to about 40 us at the slow corner, so every record run holds
# at least six of them.
STOP = 300e-6


def write_csv(path, header, rows):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(header)
        writer.writerows(rows)


def corner():
    folder = Path(environment_path("SIGNOFF_DIR"))
    vdd = float(environment_path("SIGNOFF_VDD"))
    return folder, vdd


def model_table(folder, card, vdd, vin=VIN, prefix="table"):
    """FOUT of the model for every trim code."""
    return [
        run_model(folder, card, vdd, vin, code, f"{prefix}_code{code}", stop=STOP)
        for code in range(LOWEST_CODE, HIGHEST_CODE + 1)
    ]


def end_point_inl(vin, frequency):
    """Largest deviation from the line through the end points, in percent of span, and where it lies."""
    vin = np.asarray(vin, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    if vin.ndim != 1 or len(vin) != len(frequency) or len(vin) < 3:
        raise ValueError("INL needs at least three (VIN, FOUT) points of equal count")
    if np.any(np.diff(vin) <= 0):
        raise ValueError("VIN points must increase")
    if not np.all(np.isfinite(frequency)) or np.any(frequency <= 0):
        raise ValueError("FOUT points must be positive and finite")
    span = frequency[-1] - frequency[0]
    if not span > 0:
        raise ValueError(f"FOUT does not rise over the span ({span:g} Hz)")
    line = frequency[0] + span * (vin - vin[0]) / (vin[-1] - vin[0])
    deviation = frequency - line
    index = int(np.argmax(np.abs(deviation)))
    return 100.0 * abs(deviation[index]) / span, float(vin[index])


def reversals(values):
    return int(np.sum(np.diff(np.asarray(values, dtype=float)) < 0))


def trim_samples(table, spread, samples):
    """Trim search on every sample, each code's FOUT being its table value times (1 + spread sample)."""
    if len(table) != HIGHEST_CODE + 1:
        raise ValueError(f"trim table needs {HIGHEST_CODE + 1} codes, got {len(table)}")
    results = []
    for sample in samples:
        scale = 1 + spread * sample
        results.append(search_code(lambda code: table[code] * scale, target=TARGET))
    return results


def trim_summary(results, limit=ERROR_LIMIT):
    errors = np.array([result.error_pct for result in results])
    if len(errors) == 0:
        raise ValueError("no trim results")
    codes = np.bincount([result.code for result in results], minlength=HIGHEST_CODE + 1)
    return {
        "worst_pct": float(np.max(np.abs(errors))),
        "lowest_pct": float(np.min(errors)),
        "highest_pct": float(np.max(errors)),
        "sigma_pct": float(np.std(errors)),
        "outside": int(np.sum(np.abs(errors) > limit)),
    }, codes


def trim_record():
    folder, _ = corner()
    parameters, _ = extract(folder, TRIM_VDD, temp=TRIM_TEMP, prefix="trim")
    card = write_card(folder, parameters)
    table = model_table(folder, card, TRIM_VDD)

    samples = np.random.default_rng(SEED).standard_normal(SAMPLES)
    results = trim_samples(table, parameters["spread"], samples)

    # a few samples run through ngspice with their own sample parameter, against the table
    spot = 0.0
    for index in range(SPOT_CHECKS):
        sample_card = write_card(folder, parameters, f"sample{index}.spice", sample=samples[index])
        direct = search_code(
            lambda code: run_model(folder, sample_card, TRIM_VDD, VIN, code, f"sample{index}_code{code}", stop=STOP),
            target=TARGET,
        )
        if direct.code != results[index].code:
            print(f"sample {index}: ngspice chose code {direct.code}, the table {results[index].code}",
                  file=sys.stderr)
            return 1
        spot = max(spot, abs(direct.frequency / results[index].frequency - 1) * 100)

    write_csv(folder / "model_trim_table.csv", ["code", "fout_hz"], enumerate(table))
    write_csv(folder / "model_trim_samples.csv", ["sample", "draw", "code", "fout_hz", "error_pct"],
              [(index, f"{draw:.6f}", result.code, f"{result.frequency:.3f}", f"{result.error_pct:.4f}")
               for index, (draw, result) in enumerate(zip(samples, results))])

    summary, codes = trim_summary(results)
    for code, count in enumerate(codes):
        if count:
            print(f"code {code:2d}: {count} samples")
    print(f"samples = {len(results)}")
    print(f"spread_pct = {parameters['spread'] * 100:.4f}")
    print(f"code16_khz = {table[CODE] / 1e3:.4f}")
    for name, value in summary.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"spot_check_pct = {spot:.6f}")
    return 0


def transfer_record():
    folder, vdd = corner()
    parameters, _ = extract(folder, vdd, prefix="transfer")
    card = write_card(folder, parameters)
    frequencies = [run_model(folder, card, vdd, vin, CODE, f"transfer_{vin * 1e3:.0f}mv", stop=STOP)
                   for vin in TRANSFER_VIN]
    inl, where = end_point_inl(TRANSFER_VIN, frequencies)
    write_csv(folder / "model_transfer.csv", ["vin_v", "fout_hz", "equation_hz"],
              [(f"{vin:.2f}", f"{frequency:.3f}", f"{model_frequency(parameters, vin, CODE):.3f}")
               for vin, frequency in zip(TRANSFER_VIN, frequencies)])
    print(f"fout_low_khz = {frequencies[0] / 1e3:.4f}")
    print(f"fout_mid_khz = {frequencies[TRANSFER_VIN.index(VIN)] / 1e3:.4f}")
    print(f"fout_high_khz = {frequencies[-1] / 1e3:.4f}")
    print(f"inl_pct = {inl:.4f}")
    print(f"inl_vin = {where:.2f}")
    print(f"reversals = {reversals(frequencies)}")
    return 0


def table_record():
    folder, vdd = corner()
    parameters, _ = extract(folder, vdd, prefix="table")
    card = write_card(folder, parameters)
    table = model_table(folder, card, vdd)
    write_csv(folder / "model_trim_code_table.csv", ["code", "fout_hz"],
              [(code, f"{frequency:.3f}") for code, frequency in enumerate(table)])
    for code, frequency in enumerate(table):
        print(f"code {code:2d}: {frequency / 1e3:.4f} kHz")
    steps = [100 * (upper / lower - 1) for lower, upper in zip(table, table[1:])]
    print(f"code0_khz = {table[0] / 1e3:.4f}")
    print(f"code16_khz = {table[CODE] / 1e3:.4f}")
    print(f"code31_khz = {table[-1] / 1e3:.4f}")
    print(f"span_low_pct = {100 * (1 - table[0] / table[CODE]):.4f}")
    print(f"span_high_pct = {100 * (table[-1] / table[CODE] - 1):.4f}")
    print(f"largest_step_pct = {max(steps):.4f}")
    print(f"reversals = {reversals(table)}")
    return 0


def drift_record():
    folder, _ = corner()
    cards = {}
    rows = []
    for temp in DRIFT_TEMPS:
        for vdd in DRIFT_SUPPLIES:
            prefix = f"drift_{temp:g}C_{vdd:g}V"
            parameters, _ = extract(folder, vdd, temp=temp, prefix=prefix)
            cards[(temp, vdd)] = write_card(folder, parameters, f"{prefix}.spice")
            rows.append([temp, vdd] + [f"{parameters[name]:.6g}" for name in PARAMETER_NAMES])
    write_csv(folder / "model_drift_parameters.csv", ["temp_c", "vdd_v", *PARAMETER_NAMES], rows)

    reference = cards[(TRIM_TEMP, TRIM_VDD)]
    trim = search_code(
        lambda code: run_model(folder, reference, TRIM_VDD, VIN, code, f"drift_trim_code{code}", stop=STOP),
        target=TARGET,
    )

    frequencies = {}
    for (temp, vdd), card in cards.items():
        for vin in DRIFT_VIN:
            name = f"drift_{temp:g}C_{vdd:g}V_{vin * 1e3:.0f}mv"
            frequencies[(temp, vdd, vin)] = run_model(folder, card, vdd, vin, trim.code, name, stop=STOP)

    rows = []
    worst = {vin: (0.0, None) for vin in DRIFT_VIN}
    for (temp, vdd, vin), frequency in frequencies.items():
        change = 100 * (frequency / frequencies[(TRIM_TEMP, TRIM_VDD, vin)] - 1)
        rows.append((temp, vdd, vin, f"{frequency:.3f}", f"{change:.4f}"))
        if abs(change) >= abs(worst[vin][0]):
            worst[vin] = (change, (temp, vdd))
    write_csv(folder / "model_drift.csv", ["temp_c", "vdd_v", "vin_v", "fout_hz", "change_pct"], rows)

    for temp, vdd, vin, frequency, change in rows:
        print(f"{temp:5g} C {vdd:5g} V VIN {vin:g} V: {float(frequency) / 1e3:.4f} kHz, {float(change):+.3f}%")
    print(f"code = {trim.code}")
    print(f"trimmed_khz = {trim.frequency / 1e3:.4f}")
    for vin, (change, (temp, vdd)) in worst.items():
        label = f"{vin * 1e3:.0f}mv"
        print(f"worst_{label}_pct = {abs(change):.4f}")
        print(f"worst_{label}_temp = {temp:g}")
        print(f"worst_{label}_vdd = {vdd:g}")
    print(f"worst_pct = {abs(worst[VIN][0]):.4f}")
    return 0


RECORDS = {"trim": trim_record, "transfer": transfer_record, "table": table_record, "drift": drift_record}


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in RECORDS:
        raise ValueError(f"give one record of {', '.join(RECORDS)}")
    return RECORDS[sys.argv[1]]()


if __name__ == "__main__":
    bench_main(main, "model records")
