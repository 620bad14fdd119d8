"""One transient of the Lobira channel in ngspice, and FOUT's period from it."""

import os
import re
import subprocess
import sys
from pathlib import Path
from typing import NamedTuple

from lobira.period import measure_period, read_wrdata, rising_crossings

# supply, electrode, EN, run and trim drive of a channel deck, shared with the model bench
PINS = """\
vvdda vdda 0 {vdd:g}

* electrode
vemf emf 0 {vin:g}
relectrode emf vin 10meg
cpad vin 0 5p

* enable, sleep and run
ven en_drive 0 pwl(0 0 1u 0 1.01u {vdd:g})
ren en_drive en 1k
vsleep sleep_drive 0 0
rsleep sleep_drive sleep 1k
vrun run_drive 0 {vdd:g}
rrun run_drive run 1k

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

* input select
vsel0 sel0_drive 0 {sel[0]:g}
rsel0 sel0_drive sel0 1k
vsel1 sel1_drive 0 {sel[1]:g}
rsel1 sel1_drive sel1 1k

"""

DECK = """\
* Lobira channel, VIN {vin:g} V, trim code {code}
.include {header}
.include {netlist}
.include {channel}
{extra}
""" + PINS + """\
xanalog vdda 0 en sleep sel0 sel1 run vin trim0 trim1 trim2 trim3 trim4 fout ready ref_ready lobira_analog
cload fout 0 10f
{counter}
.control
set num_threads=1
set numdgt=12
unset wr_vecnames
unset wr_singlescale
save v(fout) v(edges)
stop when v(edges) > 0.5
tran {step:g} {stop:g} 0 {step:g}
wrdata {output} v(fout)
.endc
.end
"""

# The sign-off netlist holds the leaf cells, and ngspice keeps the first definition of a subcircuit,
# so the channel's own includes of those cells are ignored with a warning.
CHANNEL = Path(__file__).resolve().parents[1] / "cells" / "lobira_analog.spice"

# Five rising edges at 33 kHz, the lowest FOUT that a trim search meets, come by about 145 us.
STOP_TIME = 160e-6

# FOUT falls in about 17 ns at the end of a 160 ns swing of the oscillator's output stage. A 50 ns step could
# take the whole fall at once and fail to converge, and a failed attempt can leave NaN in every node, from
# which no shorter step recovers. 20 ns steps follow the swing.
MAX_STEP = 20e-9
PERIODS = 3

# SEL codes: 11 converts VIN as 00 does
SELECT_VIN, SELECT_LOW, SELECT_HIGH = 0, 1, 2

# A run ends at the FOUT edge that closes its last period, or at its stop time. The first period
# after EN is the wake-up one, so the periods measured start at the second edge.
EDGES = PERIODS + 2

COUNTER_HEAD = """\
* FOUT edge counter
abridge_edge [fout] [fout_edge] edge_slicer
.model edge_slicer adc_bridge(in_low={threshold:g} in_high={threshold:g} rise_delay=1n fall_delay=1n)
apullup edge0 edge_pullup
.model edge_pullup d_pullup(load=0)
.model edge_flop d_dff(clk_delay=1n set_delay=1n reset_delay=1n ic=0)
abridge_count [edge{edges}] [edges] edge_level
.model edge_level dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=1n t_fall=1n)
"""


def edge_counter(edges, vdd):
    """XSPICE shift register whose node edges rises on the edges-th rising edge of FOUT."""
    if not isinstance(edges, int) or edges < 1:
        raise ValueError(f"edge count must be a positive integer, got {edges!r}")
    lines = [COUNTER_HEAD.format(threshold=0.5 * vdd, edges=edges)]
    for stage in range(1, edges + 1):
        lines.append(f"aedge{stage} edge{stage - 1} fout_edge null null edge{stage} null edge_flop")
    return "\n".join(lines) + "\n"

ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted", re.IGNORECASE)


class ChannelRun(NamedTuple):
    period: float
    frequency: float
    periods: list
    deck: Path
    crossings: list


def environment_path(name):
    value = os.environ.get(name)
    if not value:
        raise RuntimeError(f"{name} is not set (the sign-off tool sets it for a command bench)")
    return value


def select_levels(select, vdd):
    """Pin levels of SEL[1:0], bit 0 first."""
    if select not in (SELECT_VIN, SELECT_LOW, SELECT_HIGH, 3):
        raise ValueError(f"input select must be 0 to 3, got {select!r}")
    return [vdd if select >> bit & 1 else 0.0 for bit in range(2)]


def channel_deck(vdd, vin, code, temp=None, output="fout.dat", stop=STOP_TIME, step=MAX_STEP, select=SELECT_VIN,
                 edges=EDGES):
    if not isinstance(code, int) or not 0 <= code <= 31:
        raise ValueError(f"trim code must be an integer from 0 to 31, got {code!r}")
    sel = select_levels(select, vdd)
    if not vdd > 0:
        raise ValueError(f"supply must be positive, got {vdd!r}")

    # the header sets the temperature, and a later .temp overrides it
    extra = "" if temp is None else f".temp {temp:g}\n"
    trim = [vdd if code >> bit & 1 else 0.0 for bit in range(5)]
    return DECK.format(
        header=environment_path("SIGNOFF_HEADER"),
        netlist=environment_path("SIGNOFF_NETLIST"), channel=CHANNEL,
        extra=extra, vdd=vdd, vin=vin, code=code, trim=trim, sel=sel,
        counter=edge_counter(edges, vdd),
        stop=stop, step=step, output=output,
    )


def write_deck(folder, name, vdd, vin, code, temp=None, **options):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(channel_deck(vdd, vin, code, temp=temp, output=f"{name}.dat", **options))
    return deck


def run_channel(folder, name, vdd, vin, code, temp=None, periods=PERIODS, **options):
    deck = write_deck(folder, name, vdd, vin, code, temp=temp, **options)
    waveform = simulate(deck)
    time, voltage = read_wrdata(waveform)
    measured = measure_period(time, voltage, supply=vdd, periods=periods)
    crossings = [float(moment) for moment in rising_crossings(time, voltage, 0.5 * vdd)]
    return ChannelRun(measured.mean, 1.0 / measured.mean, measured.periods, deck, crossings)


def simulate(deck):
    waveform = deck.with_suffix(".dat")
    log = deck.with_suffix(".log")
    waveform.unlink(missing_ok=True)

    result = subprocess.run(
        ["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True
    )
    output = result.stdout + result.stderr
    log.write_text(output)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice exited with {result.returncode} on {deck}, see {log}")
    errors = [line for line in output.splitlines() if ERROR_LINE.search(line)]
    if errors:
        raise RuntimeError(f"ngspice reported on {deck}: {errors[0].strip()}")
    if not waveform.exists():
        raise RuntimeError(f"ngspice wrote no waveform for {deck}, see {log}")
    return waveform


def bench_main(main, label):
    """Run a command bench's main, and exit non-zero with one line on stderr if it fails."""
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, OSError) as failure:
        print(f"{label}: {failure}", file=sys.stderr)
        sys.exit(1)
