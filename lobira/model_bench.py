"""Channel model parameters from block runs, and the model against the transistor channel at VIN 0.3 V."""

import math
import re
import subprocess
from pathlib import Path
from typing import NamedTuple

import numpy as np

from lobira.channel_run import (
    ERROR_LINE, MAX_STEP, PERIODS, PINS, SELECT_HIGH, bench_main, environment_path, run_channel, select_levels,
    simulate,
)
from lobira.bandgap_bench import references
from lobira.period import measure_period, read_wrdata, rising_crossings

ROOT = Path(__file__).resolve().parents[1]
OSDI = ROOT / "build" / "model" / "lobira_channel.osdi"

VIN = 0.3
CODE = 16

# The ring's low point, 30% under its expected current, needs the longer run.
STOP_TIME = 200e-6
CONVERTER_VIN = (0.1, 0.5)
MIRROR_CODES = (0, 1, 2, 4, 8, 16)
BIT_NAMES = ("stage2_bit0", "stage2_bit1", "stage2_bit2", "stage2_bit3", "stage2_bit4")

# The ring is measured at the current that the block runs expect at VIN 0.3 V and code 16, and 30% either side,
# which covers the currents of VIN 0.1 to 0.5 V and most of the trim range. Its 100 MOhm source resistor adds
# about (vdd - 0.4 V)/100 MOhm, so the source is set that much lower.
RING_STEP = 0.3
RING_NODE = 0.4
SOURCE_RESISTANCE = 100e6

# untrimmed_sigma at tt with all four blocks extracted, signoff run of signoff/lobira.toml at commit 46486b0
# on 2026-12-23
SPREAD = 0.0233

PARAMETER_NAMES = (
    "converter_gain", "converter_offset", "converter_bend", "converter_vin_low", "converter_vin_high",
    "stage1_ratio", "stage2_fixed", *BIT_NAMES, "icomp", "icomp_slope", "icomp_vin",
    "ring_current_low", "ring_frequency_low", "ring_current_high", "ring_frequency_high", "ring_bend", "spread",
    "vref_low", "vref_high", "vref_low_slope", "vref_high_slope",
)

# the model's references are given at 27 C, with their slopes
REFERENCE_TEMP = 27.0


# decks

PREAMBLE = """\
* Lobira {title}
.include {header}
.include {netlist}
{extra}
vvdda vdda 0 {vdd:g}
vbench bench 0 {vdd:g}

* enable and run through pad resistance
ven en_drive 0 {enable}
ren en_drive en 1k
vrun run_drive 0 {run}
rrun run_drive run 1k
{trim}
"""

TRIM = """\

* trim code
vtrim0 trim0_drive 0 {trim[0]:g}
rtrim0 trim0_drive trim0 1k
vtrim1 trim1_drive 0 {trim[1]:g}
rtrim1 trim1_drive trim1 1k
vtrim2 trim2_drive 0 {trim[2]:g}
rtrim2 trim2_drive trim2 1k
vtrim3 trim3_drive 0 {trim[3]:g}
rtrim3 trim3_drive trim3 1k
vtrim4 trim4_drive 0 {trim[4]:g}
rtrim4 trim4_drive trim4 1k
"""

CHAIN = """\
* electrode
vemf emf 0 {vin:g}
relectrode emf vin 10meg
cpad vin 0 5p

* the four blocks as in the channel, with sense sources on the twin and icomp
xref vdda 0 en vbp icomp_ref ready lobira_reference
vicomp icomp icomp_ref 0
xconv vdda 0 en 0 0 vin 0 0 vbp twin lobira_converter
vtwin twin ifine 0
xmirror vdda 0 en trim0 trim1 trim2 trim3 trim4 ifine icomp iring lobira_mirror
viring iring ring 0
xosc vdda 0 en run vbp ring fout lobira_oscillator
cload fout 0 10f

.control
set num_threads=1
set numdgt=10
dc vemf {low:g} {high:g} {step:g}
let emf_sweep = v(emf)
let twin_sweep = i(vtwin)
let sink_sweep = i(vicomp)
let ring_sweep = i(viring)
{prints}
.endc
.end
"""

MIRROR = """\
* reference for vbp, its icomp into a diode like the stage-2 input
xref vdda 0 en vbp icomp_ref ready lobira_reference
xicomp icomp_ref icomp_ref vdda vdda sg13_lv_pmos w=4u l=4u   $ stands in for the stage-2 diode

* input current with 100 MOhm across it, and a known current sunk at icomp
iin bench feed {iin:g}
rin bench feed 100meg
vin_sense feed ifine 0
isink icomp_sink 0 0
rsink icomp_sink 0 100meg
vsink_sense icomp icomp_sink 0

xmirror vdda 0 en trim0 trim1 trim2 trim3 trim4 ifine icomp iring lobira_mirror
vout_sense iring ring 0
xosc vdda 0 en run vbp ring fout lobira_oscillator
cload fout 0 10f

.control
set num_threads=1
set numdgt=10
{runs}
.endc
.end
"""

RING = """\
* reference for vbp, its icomp into a diode like the stage-2 input
xref vdda 0 en vbp icomp_ref ready lobira_reference
xicomp icomp_ref icomp_ref vdda vdda sg13_lv_pmos w=4u l=4u   $ stands in for the stage-2 diode

* ring current with 100 MOhm across it
iring bench feed {current:g}
rring bench feed 100meg
vring_sense feed ring 0

xosc vdda 0 en run vbp ring fout lobira_oscillator
cload fout 0 10f

* wire loads of the channel on these nets
cw_vbp vbp 0 20f
cw_iring ring 0 8f
cw_fout fout 0 5f

.control
set num_threads=1
set numdgt=12
unset wr_vecnames
unset wr_singlescale
save v(fout) i(vring_sense)
tran {step:g} {stop:g} 0 {step:g}
wrdata {name}.dat v(fout)
wrdata {name}_current.dat i(vring_sense)
.endc
.end
"""

MODEL = """\
* Lobira channel model, VIN {vin:g} V, trim code {code}
.include {card}
""" + PINS + """\
nchan vdda 0 en sleep sel0 sel1 run vin trim0 trim1 trim2 trim3 trim4 fout ready ref_ready channel
cload fout 0 10f
cref_ready ref_ready 0 10f

.control
pre_osdi {osdi}
set num_threads=1
set numdgt=12
unset wr_vecnames
unset wr_singlescale
save v(fout)
tran {step:g} {stop:g} 0 {step:g}
wrdata {name}.dat v(fout)
.endc
.end
"""


def trim_levels(code, vdd):
    if not isinstance(code, int) or not 0 <= code <= 31:
        raise ValueError(f"trim code must be an integer from 0 to 31, got {code!r}")
    return [vdd if code >> bit & 1 else 0.0 for bit in range(5)]


def preamble(title, vdd, code, temp=None, enable=None, run=None):
    # the header sets the temperature, and a later .temp overrides it
    extra = "" if temp is None else f".temp {temp:g}"
    trim = "" if code is None else TRIM.format(trim=trim_levels(code, vdd))
    return PREAMBLE.format(
        title=title, header=environment_path("SIGNOFF_HEADER"), netlist=environment_path("SIGNOFF_NETLIST"),
        extra=extra, vdd=vdd, trim=trim, enable=enable or f"{vdd:g}", run=run or "0",
    )


def chain_deck(vdd, temp=None):
    low, high = CONVERTER_VIN
    if not math.isclose(high - VIN, VIN - low):
        raise ValueError("the chain sweep needs VIN 0.3 V halfway between its converter points")
    prints = []
    for index, vin in enumerate((low, VIN, high)):
        label = f"{vin * 1e3:.0f}mv"
        for vector in ("emf", "twin", "sink", "ring"):
            prints.append(f"let {vector}_{label} = {vector}_sweep[{index}]")
            prints.append(f"print {vector}_{label}")
    body = CHAIN.format(vin=VIN, low=low, high=high, step=VIN - low, prints="\n".join(prints))
    return preamble("converter transfer and icomp, blocks wired as in the channel", vdd, CODE, temp) + body


def mirror_deck(vdd, input_current, sink_current, temp=None):
    """Codes 0 to 16 with a known icomp sink, then code 16 again with no sink but its resistor."""
    runs = []
    plan = [(code, sink_current) for code in MIRROR_CODES] + [(CODE, 0.0)]
    for number, (code, sink) in enumerate(plan):
        lines = [f"alter vtrim{bit} dc = {level:g}" for bit, level in enumerate(trim_levels(code, vdd))]
        lines.append(f"alter isink dc = {sink:g}")
        lines.append("op")
        lines.append(f"let code_{number} = {code}")
        lines.append(f"let iin_{number} = i(vin_sense)")
        lines.append(f"let sink_{number} = i(vsink_sense)")
        lines.append(f"let iout_{number} = i(vout_sense)")
        lines.append(f"print code_{number} iin_{number} sink_{number} iout_{number}")
        runs.append("\n".join(lines))
    body = MIRROR.format(iin=input_current, runs="\n\n".join(runs))
    return preamble("mirror with the oscillator as load, trim codes and stage-2 gain", vdd, CODE, temp) + body


def ring_deck(vdd, current, name, temp=None):
    source = current - (vdd - RING_NODE) / SOURCE_RESISTANCE
    if not source > 0:
        raise ValueError(f"ring current {current:g} A is below what the source resistor carries")
    body = RING.format(current=source, name=name, step=MAX_STEP, stop=STOP_TIME)
    return preamble(
        f"oscillator at {current * 1e9:.1f} nA, vbp from the reference", vdd, None, temp,
        enable=f"pwl(0 0 1u 0 1.01u {vdd:g})", run=f"pwl(0 0 10u 0 10.02u {vdd:g})",
    ) + body


def model_card(parameters, sample=0.0):
    missing = [name for name in PARAMETER_NAMES if name not in parameters]
    if missing:
        raise ValueError(f"model parameters missing: {', '.join(missing)}")
    lines = ["* Lobira channel model parameters from the block runs", ".model channel lobira_channel"]
    lines += [f"+ {name}={parameters[name]:.9g}" for name in PARAMETER_NAMES]
    lines.append(f"+ sample={sample:.9g}")
    return "\n".join(lines) + "\n"


def model_deck(card, vdd, vin, code, name, stop=STOP_TIME, sel=0):
    if not OSDI.exists():
        raise RuntimeError(f"{OSDI} is missing, run make model")
    levels = select_levels(sel, vdd)
    return MODEL.format(
        card=card, osdi=OSDI, vdd=vdd, vin=vin, code=code, trim=trim_levels(code, vdd),
        name=name, step=MAX_STEP, stop=stop, sel=levels,
    )


# runs

FIGURE_LINE = re.compile(r"^\s*([A-Za-z]\w*)\s*=\s*(\S+)\s*$")


def read_figures(text, names):
    """Values of 'name = number' lines, every name exactly once and finite."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, field = match.groups()
        if name in found:
            raise ValueError(f"figure {name} printed twice")
        try:
            value = float(field)
        except ValueError:
            raise ValueError(f"figure {name} is not a number: {field!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"figure {name} is {field}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"figures missing: {', '.join(missing)}")
    return found


def run_block(folder, name, text):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    deck.with_suffix(".log").write_text(output)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice exited with {result.returncode} on {deck}")
    errors = [line for line in output.splitlines() if ERROR_LINE.search(line)]
    if errors:
        raise RuntimeError(f"ngspice reported on {deck}: {errors[0].strip()}")
    return deck, output


class MirrorRun(NamedTuple):
    code: int
    iin: float
    sink: float
    iout: float


class Blocks(NamedTuple):
    converter: dict
    icomp: dict
    chain_ring: float
    mirror: list
    ring: list


def run_converter(folder, vdd, temp=None, prefix="model"):
    """Twin current and icomp at VIN 0.1, 0.3 and 0.5 V, and the ring current and twin at 0.3 V."""
    _, output = run_block(folder, f"{prefix}_chain", chain_deck(vdd, temp))
    labels = [f"{vin * 1e3:.0f}mv" for vin in (CONVERTER_VIN[0], VIN, CONVERTER_VIN[1])]
    names = [f"{vector}_{label}" for label in labels for vector in ("emf", "twin", "sink", "ring")]
    figures = read_figures(output, names)
    converter = {figures[f"emf_{label}"]: figures[f"twin_{label}"] for label in labels}
    icomp = {figures[f"emf_{label}"]: figures[f"sink_{label}"] for label in labels}
    return converter, icomp, figures[f"ring_{labels[1]}"], figures[f"twin_{labels[1]}"]


def run_mirror(folder, vdd, input_current, sink_current, temp=None, prefix="model"):
    _, output = run_block(folder, f"{prefix}_mirror", mirror_deck(vdd, input_current, sink_current, temp))
    count = len(MIRROR_CODES) + 1
    names = [f"{field}_{number}" for number in range(count) for field in ("code", "iin", "sink", "iout")]
    figures = read_figures(output, names)
    return [
        MirrorRun(int(figures[f"code_{number}"]), figures[f"iin_{number}"], figures[f"sink_{number}"],
                  figures[f"iout_{number}"])
        for number in range(count)
    ]


def run_ring(folder, vdd, current, temp=None, name="model_ring"):
    """Mean current into the oscillator over its last periods, and its frequency over them."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(ring_deck(vdd, current, name, temp))
    waveform = simulate(deck)
    time, voltage = read_wrdata(waveform)
    measured = measure_period(time, voltage, supply=vdd, periods=PERIODS)
    current_time, drawn = read_wrdata(folder / f"{name}_current.dat")
    if not np.array_equal(current_time, time):
        raise ValueError(f"{name}: FOUT and current samples have different time points")
    edges = rising_crossings(time, voltage, 0.5 * vdd)[-(PERIODS + 1):]
    return mean_over(time, drawn, edges[0], edges[-1]), 1.0 / measured.mean


def mean_over(time, value, start, stop):
    """Mean of a sampled signal from start to stop, trapezoidal between samples."""
    if not stop > start:
        raise ValueError(f"averaging window from {start:g} s to {stop:g} s is empty")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    samples = np.interp(grid, time, value)
    return float(np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(grid)) / (stop - start))


# parameters

def converter_parameters(points):
    """Line through the end points of three (VIN, twin current) points, and the bow at the middle one."""
    if len(points) != 3:
        raise ValueError(f"converter needs three VIN points, got {len(points)}")
    (low_vin, low_current), (middle_vin, middle_current), (high_vin, high_current) = sorted(points.items())
    gain = (high_current - low_current) / (high_vin - low_vin)
    if not gain > 0:
        raise ValueError(f"twin current does not rise with VIN ({gain:g} A/V)")
    offset = low_current - gain * low_vin
    bend = (middle_current - gain * middle_vin - offset) / ((middle_vin - low_vin) * (middle_vin - high_vin))
    return {
        "converter_gain": gain, "converter_offset": offset, "converter_bend": bend,
        "converter_vin_low": low_vin, "converter_vin_high": high_vin,
    }


def icomp_parameters(points):
    """icomp at the middle of three (VIN, icomp) points, and its slope through the outer two."""
    if len(points) != 3:
        raise ValueError(f"icomp needs three VIN points, got {len(points)}")
    (low_vin, low_current), (middle_vin, middle_current), (high_vin, high_current) = sorted(points.items())
    if not all(current > 0 for current in (low_current, middle_current, high_current)):
        raise ValueError("the reference must sink icomp at every VIN point")
    return {
        "icomp": middle_current, "icomp_vin": middle_vin,
        "icomp_slope": (high_current - low_current) / (high_vin - low_vin),
    }


def mirror_parameters(runs):
    """Stage-1 ratio and stage-2 gains from the mirror runs.

    Each run gives iout = G(code) (stage1_ratio iin + sink). The two code-16 runs with different sinks
    give G(16) and stage1_ratio, and the other codes give their own G against that ratio.
    """
    top = [run for run in runs if run.code == CODE]
    if len(top) != 2:
        raise ValueError(f"mirror needs two code-{CODE} runs, got {len(top)}")
    matrix = np.array([[run.iin, run.sink] for run in top])
    if abs(np.linalg.det(matrix)) < 1e-6 * abs(matrix).max() ** 2:
        raise ValueError(f"the two code-{CODE} runs do not separate the stage-1 and icomp paths")
    scaled_ratio, gain16 = np.linalg.solve(matrix, [run.iout for run in top])
    if not gain16 > 0 or not scaled_ratio > 0:
        raise ValueError(f"mirror gains come out non-positive (G16 {gain16:g}, G16 s1 {scaled_ratio:g})")
    ratio = scaled_ratio / gain16

    gains = {CODE: float(gain16)}
    for code in MIRROR_CODES:
        if code == CODE:
            continue
        matching = [run for run in runs if run.code == code]
        if len(matching) != 1:
            raise ValueError(f"mirror needs one run at code {code}, got {len(matching)}")
        run = matching[0]
        gains[code] = run.iout / (ratio * run.iin + run.sink)

    parameters = {"stage1_ratio": float(ratio), "stage2_fixed": gains[0]}
    for bit, name in enumerate(BIT_NAMES):
        parameters[name] = gains[1 << bit] - gains[0]
    negative = [name for name in BIT_NAMES if not parameters[name] > 0]
    if negative or not gains[0] > 0:
        raise ValueError(f"mirror gains out of order: {', '.join(negative) or 'stage2_fixed'} not positive")
    return parameters


def ring_parameters(points):
    """The model's ring line through the outer two of three (current, frequency) points, and its bow."""
    if len(points) != 3:
        raise ValueError(f"ring needs three points, got {len(points)}")
    (low_current, low_frequency), (middle_current, middle_frequency), (high_current, high_frequency) = sorted(points)
    if not high_current > middle_current > low_current > 0:
        raise ValueError("ring points need three different positive currents")
    if not high_frequency > middle_frequency > low_frequency > 0:
        raise ValueError("ring frequency must rise with its current")
    slope = (high_frequency - low_frequency) / (high_current - low_current)
    line = low_frequency + slope * (middle_current - low_current)
    bend = (middle_frequency - line) / ((middle_current - low_current) * (middle_current - high_current))
    return {
        "ring_current_low": low_current, "ring_frequency_low": low_frequency,
        "ring_current_high": high_current, "ring_frequency_high": high_frequency, "ring_bend": bend,
    }


def code_gain(parameters, code):
    trim_levels(code, 1.0)
    return parameters["stage2_fixed"] + sum(
        parameters[name] for bit, name in enumerate(BIT_NAMES) if code >> bit & 1
    )


def ring_current(parameters, vin, code):
    bow = (vin - parameters["converter_vin_low"]) * (vin - parameters["converter_vin_high"])
    twin = parameters["converter_gain"] * vin + parameters["converter_offset"] + parameters["converter_bend"] * bow
    icomp = parameters["icomp"] + parameters["icomp_slope"] * (vin - parameters["icomp_vin"])
    return code_gain(parameters, code) * (parameters["stage1_ratio"] * twin + icomp)


def model_frequency(parameters, vin, code, sample=0.0):
    """Settled FOUT of the model's own equations."""
    low, high = parameters["ring_current_low"], parameters["ring_current_high"]
    slope = (parameters["ring_frequency_high"] - parameters["ring_frequency_low"]) / (high - low)
    current = ring_current(parameters, vin, code)
    frequency = (parameters["ring_frequency_low"] + slope * (current - low)
                 + parameters["ring_bend"] * (current - low) * (current - high))
    return max(frequency, 0.0) * (1 + parameters["spread"] * sample)


def error_pct(model, transistor):
    for name, value in (("model", model), ("transistor", transistor)):
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{name} frequency must be positive and finite, got {value!r}")
    return 100.0 * (model / transistor - 1)


def reference_parameters(folder, vdd, temp=None, prefix="model"):
    """VREF_LO and VREF_HI with their slopes at the run's temperature, carried back to 27 C."""
    if temp is None:
        temp = float(environment_path("SIGNOFF_TEMP"))
    found = references(folder, vdd, temp, name=f"{prefix}_bandgap")
    offset = temp - REFERENCE_TEMP
    return {
        "vref_low": found["vref_lo"] - found["slope_lo"] * offset,
        "vref_high": found["vref_hi"] - found["slope_hi"] * offset,
        "vref_low_slope": found["slope_lo"],
        "vref_high_slope": found["slope_hi"],
    }


def extract(folder, vdd, temp=None, prefix="model"):
    """Model parameters from the converter, icomp, mirror and ring runs at one corner."""
    converter, icomp, chain_ring, twin = run_converter(folder, vdd, temp, prefix)
    parameters = converter_parameters(converter)
    parameters.update(icomp_parameters(icomp))

    mirror = run_mirror(folder, vdd, twin, parameters["icomp"], temp, prefix)
    parameters.update(mirror_parameters(mirror))

    expected = ring_current(parameters, VIN, CODE)
    ring = [
        run_ring(folder, vdd, expected * scale, temp, f"{prefix}_ring{index}")
        for index, scale in enumerate((1 - RING_STEP, 1.0, 1 + RING_STEP))
    ]
    parameters.update(ring_parameters(ring))
    parameters["spread"] = SPREAD
    parameters.update(reference_parameters(folder, vdd, temp, prefix))
    return parameters, Blocks(converter, icomp, chain_ring, mirror, ring)


def write_card(folder, parameters, name="lobira_channel_model.spice", sample=0.0):
    card = Path(folder) / name
    card.write_text(model_card(parameters, sample))
    return card


def run_model(folder, card, vdd, vin, code, name, stop=STOP_TIME, sel=0):
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(model_deck(card, vdd, vin, code, name, stop, sel))
    waveform = simulate(deck)
    time, voltage = read_wrdata(waveform)
    return 1.0 / measure_period(time, voltage, supply=vdd, periods=PERIODS).mean


def main():
    folder = Path(environment_path("SIGNOFF_DIR"))
    vdd = float(environment_path("SIGNOFF_VDD"))

    parameters, blocks = extract(folder, vdd)
    card = write_card(folder, parameters)

    model = run_model(folder, card, vdd, VIN, CODE, "model_channel")
    transistor = run_channel(folder, "transistor_channel", vdd, VIN, CODE).frequency

    # VREF_HI selected, the bandgap's output through the reference pair
    model_reference = run_model(folder, card, vdd, VIN, CODE, "model_reference", sel=SELECT_HIGH)
    transistor_reference = run_channel(
        folder, "transistor_reference", vdd, VIN, CODE, select=SELECT_HIGH,
    ).frequency

    # conversion gain from two more model runs either side of 0.3 V, and the line's value at VIN 0
    below = run_model(folder, card, vdd, VIN - 0.05, CODE, "model_channel_below")
    above = run_model(folder, card, vdd, VIN + 0.05, CODE, "model_channel_above")
    gain = (above - below) / 0.1

    for vin, current in sorted(blocks.converter.items()):
        print(f"twin at {vin:.4f} V: {current * 1e9:.3f} nA")
    for run in blocks.mirror:
        print(f"mirror code {run.code:2d}: iin {run.iin * 1e9:.3f} nA, sink {run.sink * 1e9:.3f} nA, "
              f"iout {run.iout * 1e9:.3f} nA")
    for vin, current in sorted(blocks.icomp.items()):
        print(f"icomp at {vin:.4f} V: {current * 1e9:.3f} nA")
    for current, frequency in blocks.ring:
        print(f"ring at {current * 1e9:.3f} nA: {frequency / 1e3:.4f} kHz")
    for name in PARAMETER_NAMES:
        print(f"{name} = {parameters[name]:.6g}")
    print(f"chain_ring_na = {blocks.chain_ring * 1e9:.4f}")
    print(f"model_ring_na = {ring_current(parameters, VIN, CODE) * 1e9:.4f}")
    print(f"fout_khz = {model / 1e3:.4f}")
    print(f"transistor_khz = {transistor / 1e3:.4f}")
    print(f"gain_hz_per_mv = {gain / 1e3:.4f}")
    print(f"offset_khz = {(model - gain * VIN) / 1e3:.4f}")
    print(f"error_pct = {error_pct(model, transistor):.4f}")
    print(f"reference_fout_khz = {model_reference / 1e3:.4f}")
    print(f"transistor_reference_khz = {transistor_reference / 1e3:.4f}")
    print(f"reference_error_pct = {error_pct(model_reference, transistor_reference):.4f}")
    return 0


if __name__ == "__main__":
    bench_main(main, "model")
