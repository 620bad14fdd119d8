"""Self-calibrated reading against the raw one over temperature and supply, a record outside CI."""

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from lobira.channel_run import SELECT_HIGH, SELECT_LOW, SELECT_VIN, bench_main, environment_path, run_channel
from lobira.trim_bench import trim_channel

CALIBRATION_TEMP = 27.0
CALIBRATION_VDD = 1.2
TEMPS = (-40.0, 27.0, 105.0)
SUPPLIES = (1.14, 1.2, 1.26)
INPUTS = (0.1, 0.3, 0.5)

# the two buffers of the host's calibration at installation
BUFFERS = (0.1, 0.5)

# The host reads after the controller's 128-cycle blank, which starts once ref_ready is high, so every
# reading here is the mean of the last periods before 300 us, at least 130 us after EN. The edge count is
# out of reach, so the runs never stop early.
STOP_TIME = 300e-6
LAST_EDGE = 99
JOBS = 3


def ratio(input_frequency, low_frequency, high_frequency):
    """The host's r, from the three readings of one point."""
    span = high_frequency - low_frequency
    if span <= 0:
        raise ValueError(f"VREF_HI reads {high_frequency:g} Hz, not above VREF_LO's {low_frequency:g} Hz")
    return (input_frequency - low_frequency) / span


def line_through(reading_low, reading_high):
    """Map a reading to VIN with the two buffers read at the calibration point."""
    if reading_high == reading_low:
        raise ValueError("the two buffers read the same")
    low, high = BUFFERS
    slope = (high - low) / (reading_high - reading_low)
    return lambda reading: low + (reading - reading_low) * slope


def drifts(estimates):
    """Worst temperature slope from 27 C at the calibration supply (V/K), and worst supply slope (V/V)."""
    reference = estimates[(CALIBRATION_TEMP, CALIBRATION_VDD)]
    temperature = max(
        abs(estimates[(temp, CALIBRATION_VDD)] - reference) / abs(temp - CALIBRATION_TEMP)
        for temp in TEMPS if temp != CALIBRATION_TEMP
    )
    supply = max(
        abs(estimates[(temp, SUPPLIES[-1])] - estimates[(temp, SUPPLIES[0])]) / (SUPPLIES[-1] - SUPPLIES[0])
        for temp in TEMPS
    )
    return temperature, supply


def main():
    folder = Path(environment_path("SIGNOFF_DIR"))
    trimmed = trim_channel(folder, CALIBRATION_VDD, temp=CALIBRATION_TEMP)
    code = trimmed.code

    def convert(job):
        name, temp, vdd, vin, select = job
        run = run_channel(folder, name, vdd, vin, code, temp=temp, stop=STOP_TIME, select=select,
                          edges=LAST_EDGE)
        return run.frequency

    jobs = []
    for temp in TEMPS:
        for vdd in SUPPLIES:
            point = f"{temp:g}C_{vdd:g}V"
            jobs.append((f"low_{point}", temp, vdd, 0.3, SELECT_LOW))
            jobs.append((f"high_{point}", temp, vdd, 0.3, SELECT_HIGH))
            jobs += [(f"vin{vin:g}_{point}", temp, vdd, vin, SELECT_VIN) for vin in INPUTS]
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        frequencies = dict(zip((job[0] for job in jobs), pool.map(convert, jobs)))

    readings = {}
    for temp in TEMPS:
        for vdd in SUPPLIES:
            point = f"{temp:g}C_{vdd:g}V"
            low = frequencies[f"low_{point}"]
            high = frequencies[f"high_{point}"]
            inputs = {vin: frequencies[f"vin{vin:g}_{point}"] for vin in INPUTS}
            readings[(temp, vdd)] = (low, high, inputs)
            print(f"{temp:5g} C {vdd:5g} V: VREF_LO {low / 1e3:.4f} kHz, VREF_HI {high / 1e3:.4f} kHz, "
                  + ", ".join(f"VIN {vin:g} V {frequency / 1e3:.4f} kHz" for vin, frequency in inputs.items()))

    # calibration at installation, raw and self-calibrated
    low, high, inputs = readings[(CALIBRATION_TEMP, CALIBRATION_VDD)]
    raw_line = line_through(inputs[BUFFERS[0]], inputs[BUFFERS[1]])
    calibrated_line = line_through(ratio(inputs[BUFFERS[0]], low, high), ratio(inputs[BUFFERS[1]], low, high))

    print(f"code = {code}")
    print(f"vref_lo_reads_v = {calibrated_line(0.0):.6f}")
    print(f"vref_hi_reads_v = {calibrated_line(1.0):.6f}")
    for vin in INPUTS:
        raw = {point: raw_line(values[2][vin]) for point, values in readings.items()}
        calibrated = {point: calibrated_line(ratio(values[2][vin], values[0], values[1]))
                      for point, values in readings.items()}
        raw_temperature, raw_supply = drifts(raw)
        calibrated_temperature, calibrated_supply = drifts(calibrated)
        label = f"{round(vin * 1e3):d}mv"
        print(f"raw_uv_per_k_{label} = {raw_temperature * 1e6:.2f}")
        print(f"raw_mv_per_v_{label} = {raw_supply * 1e3:.3f}")
        print(f"selfcal_uv_per_k_{label} = {calibrated_temperature * 1e6:.2f}")
        print(f"selfcal_mv_per_v_{label} = {calibrated_supply * 1e3:.3f}")
        for temp in TEMPS:
            point = (temp, CALIBRATION_VDD)
            place = f"{temp:g}".replace("-", "m")
            print(f"reading_{label}_{place}C_raw_mv = {raw[point] * 1e3:.4f}")
            print(f"reading_{label}_{place}C_selfcal_mv = {calibrated[point] * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    bench_main(main, "selfcal")
