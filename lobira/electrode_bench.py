"""Channel figures in the electrode's terms: drift referred to VIN, the VIN pin current and the settling limit."""

import math
import sys
from pathlib import Path

import numpy as np

from lobira.channel_run import CHANNEL, PINS, STOP_TIME, bench_main, environment_path, run_channel, simulate
from lobira.trim_bench import TARGET, trim_channel

INPUTS = (0.1, 0.3, 0.5)
TEMPS = (-40.0, 27.0, 105.0)
SUPPLIES = (1.14, 1.2, 1.26)
TRIM_TEMP = 27.0
TRIM_VDD = 1.2

# The gate window opens 2 + 128 + 2 CLK cycles after EN and ready are both high. The first of the two
# synchroniser edges can come at once, so 131 us after ready is the earliest opening at 1 MHz.
OPEN_AFTER_READY = 131e-6
LONGEST_WINDOW = 65.536e-3
COUNT_FRACTION = 0.1
ELECTRODE = 10e6
LOWEST_ELECTRODE = 1e6
HIGHEST_ELECTRODE = 1e9
SEARCH_STEPS = 8

# FOUT at VIN 0.1 V runs down to about 27 kHz when cold, so those runs are longer
LOW_INPUT_STOP = 240e-6

INPUT_DECK = """\
* Lobira channel input, electrode {resistance:g} Ohm, EN {state}
.include {header}
.include {netlist}
.include {channel}
""" + PINS + """\
xanalog vdda 0 en sleep sel0 sel1 run vin trim0 trim1 trim2 trim3 trim4 fout ready ref_ready lobira_analog
cload fout 0 10f

.control
set num_threads=1
set numdgt=12
unset wr_vecnames
unset wr_singlescale
save v(vin) v(ready) i(vemf)
tran {step:g} {stop:g}
meas tran pin_current avg i(vemf) from={average_from:g} to={stop:g}
wrdata {output} v(vin) v(ready)
.endc
.end
"""


def stop_for(vin):
    return LOW_INPUT_STOP if vin < 0.2 else STOP_TIME


def substitute(deck, old, new):
    """Replace a line of the shared pin drive, which must be there, so a change to it can't pass unseen."""
    if old not in deck:
        raise ValueError(f"the channel pins no longer hold {old!r}")
    return deck.replace(old, new)


def input_deck(resistance, enabled, stop, vdd, vin, average_from=None, output="input.dat"):
    """Channel with the ring parked (run low), so that only the converter and the reference move."""
    if resistance <= 0:
        raise ValueError(f"electrode resistance must be positive, got {resistance!r}")
    deck = INPUT_DECK.format(
        header=environment_path("SIGNOFF_HEADER"), netlist=environment_path("SIGNOFF_NETLIST"),
        channel=CHANNEL, resistance=resistance, state="rising at 1 us" if enabled else "low",
        vdd=vdd, vin=vin, trim=[0, 0, 0, 0, vdd], sel=[0, 0], step=min(stop / 2000, 1e-7), stop=stop,
        average_from=stop / 2 if average_from is None else average_from, output=output,
    )
    deck = substitute(deck, "relectrode emf vin 10meg", f"relectrode emf vin {resistance:g}")
    deck = substitute(deck, f"vrun run_drive 0 {vdd:g}", "vrun run_drive 0 0")
    if not enabled:
        deck = substitute(deck, f"pwl(0 0 1u 0 1.01u {vdd:g})", "0")
    return deck


def run_input(folder, name, resistance, enabled, stop, vdd, vin, **options):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    text = input_deck(resistance, enabled, stop, vdd, vin, output=f"{name}.dat", **options)
    deck.write_text(text)
    waveform = simulate(deck)
    current = read_measure(deck.with_suffix(".log"), "pin_current")
    data = np.loadtxt(waveform)
    if data.ndim != 2 or data.shape[1] != 4:
        raise ValueError(f"{waveform}: expected time, v(vin), time, v(ready)")
    # positive into the pin, out of the electrode
    return data[:, 0], data[:, 1], data[:, 3], -current


def read_measure(log, name):
    for line in Path(log).read_text().splitlines():
        fields = line.split()
        if len(fields) >= 3 and fields[0] == name and fields[1] == "=":
            return float(fields[2])
    raise ValueError(f"{log}: no measure {name}")


def ready_time(time, ready, vdd):
    """First rise of ready through half the supply."""
    above = np.nonzero(ready >= 0.5 * vdd)[0]
    if len(above) == 0 or above[0] == 0:
        raise ValueError("ready never rose through half the supply")
    index = above[0]
    t0, t1, v0, v1 = time[index - 1], time[index], ready[index - 1], ready[index]
    return t0 + (0.5 * vdd - v0) * (t1 - t0) / (v1 - v0)


def count_step_volts(gain):
    """VIN worth a tenth of a count of the longest window, for a transfer gain in Hz/V."""
    if not gain > 0:
        raise ValueError(f"transfer gain must be positive, got {gain!r}")
    return COUNT_FRACTION / (gain * LONGEST_WINDOW)


def settling_error(time, vin, moment, settled):
    """Distance of VIN from its settled value at a moment inside the run."""
    if not time[0] <= moment <= time[-1]:
        raise ValueError(f"{moment:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    return abs(float(np.interp(moment, time, vin)) - settled)


def largest_settled(error_at, limit, lowest=LOWEST_ELECTRODE, highest=HIGHEST_ELECTRODE, steps=SEARCH_STEPS):
    """Largest electrode resistance whose error at the window's opening stays within limit, by bisection in log R.

    Returns (resistance, bounded): bounded is False where the lowest resistance already misses (the answer is
    then lowest) or the highest still settles (then highest)."""
    if error_at(lowest) > limit:
        return lowest, False
    if error_at(highest) <= limit:
        return highest, False
    low, high = math.log(lowest), math.log(highest)
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if error_at(math.exp(middle)) <= limit:
            low = middle
        else:
            high = middle
    return math.exp(low), True


def referred(frequencies, gain, vin):
    """Temperature coefficient at 1.2 V (mV/K) and largest supply sensitivity (mV/V), referred to VIN."""
    if not gain > 0:
        raise ValueError(f"transfer gain must be positive, got {gain!r}")
    span = TEMPS[-1] - TEMPS[0]
    tc = (frequencies[(vin, TEMPS[-1], TRIM_VDD)] - frequencies[(vin, TEMPS[0], TRIM_VDD)]) / span / gain
    supply = SUPPLIES[-1] - SUPPLIES[0]
    sensitivities = [
        (frequencies[(vin, temp, SUPPLIES[-1])] - frequencies[(vin, temp, SUPPLIES[0])]) / supply / gain
        for temp in TEMPS
    ]
    worst = max(sensitivities, key=abs)
    return 1e3 * tc, 1e3 * worst


def input_main():
    folder = Path(environment_path("SIGNOFF_DIR"))
    vdd = float(environment_path("SIGNOFF_VDD"))
    vin = 0.3

    # electrode current once settled, 10 tau of the 10 MOhm and 5 pF input after EN
    _, _, _, current_off = run_input(folder, "pin_en_low", ELECTRODE, False, 1e-3, vdd, vin)
    time, voltage, ready, current_on = run_input(folder, "pin_en_high", ELECTRODE, True, 1e-3, vdd, vin)
    opening = ready_time(time, ready, vdd) + OPEN_AFTER_READY
    kick = float(np.max(np.abs(voltage[time > 1e-6] - voltage[0])))

    # Transfer gain of a part trimmed to 50 kHz, scaled from code 16 at this corner
    untrimmed = {level: run_channel(folder, f"gain_{level:g}V", vdd, level, 16, stop=stop_for(level)).frequency
                 for level in INPUTS}
    gain = (untrimmed[INPUTS[-1]] - untrimmed[INPUTS[0]]) / (INPUTS[-1] - INPUTS[0]) * TARGET / untrimmed[vin]
    limit = count_step_volts(gain)

    # Settled VIN for another electrode is its EMF less that electrode's drop at the pin current just measured.

    def error_at(resistance):
        name = f"settle_{resistance / 1e6:.4g}M"
        time, voltage, _, _ = run_input(folder, name, resistance, True, opening + 2e-6, vdd, vin,
                                        average_from=opening)
        error = settling_error(time, voltage, opening, vin - resistance * current_on)
        print(f"{resistance / 1e6:10.4g} MOhm: {1e6 * error:9.3f} uV at the window's opening")
        return error

    resistance, bounded = largest_settled(error_at, limit)
    print(f"pin_en_low_pa = {1e12 * current_off:.4f}")
    print(f"pin_en_high_pa = {1e12 * current_on:.4f}")
    print(f"gain_hz_per_mv = {gain / 1e3:.4f}")
    print(f"kick_mv = {1e3 * kick:.4f}")
    print(f"window_opens_us = {1e6 * (opening - 1e-6):.2f}")
    print(f"count_step_uv = {1e6 * limit:.3f}")
    print(f"settled_electrode_mohm = {resistance / 1e6:.4g}")
    print(f"settled_bounded = {int(bounded)}")
    return 0


def drift_main():
    folder = Path(environment_path("SIGNOFF_DIR"))
    result = trim_channel(folder, TRIM_VDD, temp=TRIM_TEMP)

    frequencies = {}
    for vin in INPUTS:
        for temp in TEMPS:
            for vdd in SUPPLIES:
                run = run_channel(folder, f"grid_{vin:g}V_{temp:g}C_{vdd:g}V", vdd, vin, result.code, temp=temp,
                                  stop=stop_for(vin))
                frequencies[(vin, temp, vdd)] = run.frequency
                print(f"VIN {vin:g} V {temp:5g} C {vdd:5g} V: {run.frequency / 1e3:.4f} kHz")

    # end-point gain at the trim point, the one that a two-point calibration of the electrode uses
    gain = (frequencies[(INPUTS[-1], TRIM_TEMP, TRIM_VDD)] - frequencies[(INPUTS[0], TRIM_TEMP, TRIM_VDD)]) / (
        INPUTS[-1] - INPUTS[0])
    print(f"code = {result.code}")
    print(f"gain_hz_per_mv = {gain / 1e3:.4f}")
    for vin in INPUTS:
        tc, sensitivity = referred(frequencies, gain, vin)
        tag = f"{vin:g}".replace(".", "p")
        print(f"tc_{tag}_mv_per_k = {tc:.4f}")
        print(f"supply_{tag}_mv_per_v = {sensitivity:.4f}")
    return 0


COMMANDS = {"input": input_main, "drift": drift_main}

if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in COMMANDS:
        raise SystemExit(f"usage: python -m lobira.electrode_bench {'|'.join(COMMANDS)}")
    bench_main(COMMANDS[sys.argv[1]], f"electrode {sys.argv[1]}")
