"""Offset difference of the converter's VIN and reference pairs for one mismatch sample, at -40, 27 and 105 C."""

import subprocess
from pathlib import Path

import numpy as np

from lobira.channel_run import ERROR_LINE, bench_main, environment_path

TEMPS = (-40.0, 27.0, 105.0)
REFERENCES = {"lo": 0.15, "hi": 0.45}

# VIN is swept this far either side of the reference, in this step, and the twin current is interpolated.
SPAN = 0.02
STEP = 0.005

DECK = """\
* Lobira converter pairs, offset difference
.include {header}
.include {netlist}

vdd vdda 0 {vdd:g}
ven en_src 0 {vdd:g}
ren en_src en 1k
vemf emf 0 {lo:g}
rsrc emf vin 10meg
csrc vin 0 5p

* select lines
vselen ref_en_src 0 0
rselen ref_en_src ref_en 1k
vselhi ref_hi_src 0 0
rselhi ref_hi_src ref_hi 1k

* stiff references, so that only the pairs set the difference
vreflo reflo_src 0 {lo:g}
rreflo reflo_src vref_lo 1k
vrefhi refhi_src 0 {hi:g}
rrefhi refhi_src vref_hi 1k

* bias from the real reference
xref vdda 0 en vbp icomp ready lobira_reference
xicomp icomp icomp vdda vdda sg13_lv_pmos w=4u l=4u

xconv vdda 0 en ref_en ref_hi vin vref_lo vref_hi vbp iout lobira_converter
vsense iout iin 0
xload iin iin 0 0 sg13_lv_nmos w=4u l=4u   $ stands in for the mirror input

.control
set num_threads=1
set numdgt=12
unset wr_vecnames
set wr_singlescale
{runs}
.endc
.end
"""

# One temperature: the twin current with each reference selected, then VIN swept about each with SEL 00.
# The run keeps its mismatch draw across the temperatures.
RUN = """\
option temp={temp:g}
alter vselen dc = {vdd:g}
alter vselhi dc = 0
op
let twin = i(vsense)
let gate = v(vref_lo)
echo "twin_lo_{tag} = $&twin"
echo "gate_lo_{tag} = $&gate"
alter vselhi dc = {vdd:g}
op
let twin = i(vsense)
let gate = v(vref_hi)
echo "twin_hi_{tag} = $&twin"
echo "gate_hi_{tag} = $&gate"
alter vselen dc = 0
alter vselhi dc = 0
dc vemf {lo_start:g} {lo_stop:g} {step:g}
wrdata sweep_lo_{tag}.dat v(vin) i(vsense)
dc vemf {hi_start:g} {hi_stop:g} {step:g}
wrdata sweep_hi_{tag}.dat v(vin) i(vsense)
"""


def temperature_tag(temp):
    return f"m{-temp:g}" if temp < 0 else f"{temp:g}"


def crossing(folder, name, target):
    """VIN at which the SEL 00 twin current equals the target, from a swept file."""
    rows = [line.split() for line in (folder / name).read_text().splitlines() if line.strip()]
    if not rows or any(len(row) != 3 for row in rows):
        raise RuntimeError(f"{name}: expected rows of sweep, VIN and twin current")
    data = np.array(rows, dtype=float)
    if not np.all(np.isfinite(data)):
        raise RuntimeError(f"{name}: non-finite value")
    vin, current = data[:, 1], data[:, 2]
    if not np.all(np.diff(current) > 0):
        raise RuntimeError(f"{name}: twin current does not rise with VIN")
    if not current[0] <= target <= current[-1]:
        raise RuntimeError(f"{name}: target {target:.6e} A lies outside the sweep, {current[0]:.6e} to {current[-1]:.6e} A")
    return float(np.interp(target, current, vin))


def main():
    folder = Path(environment_path("SIGNOFF_DIR"))
    vdd = float(environment_path("SIGNOFF_VDD"))
    lo, hi = REFERENCES["lo"], REFERENCES["hi"]

    runs = "".join(
        RUN.format(temp=temp, tag=temperature_tag(temp), vdd=vdd, step=STEP,
                   lo_start=lo - SPAN, lo_stop=lo + SPAN, hi_start=hi - SPAN, hi_stop=hi + SPAN)
        for temp in TEMPS
    )
    deck = folder / "pair_mismatch.sp"
    deck.write_text(DECK.format(header=environment_path("SIGNOFF_HEADER"), netlist=environment_path("SIGNOFF_NETLIST"),
                                vdd=vdd, lo=lo, hi=hi, runs=runs))

    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / "pair_mismatch.log").write_text(output)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice exited with {result.returncode}, see pair_mismatch.log")
    errors = [line for line in output.splitlines() if ERROR_LINE.search(line)]
    if errors:
        raise RuntimeError(f"ngspice reported: {errors[0].strip()}")

    values = {}
    for line in output.splitlines():
        name, equals, number = line.partition(" = ")
        if equals and name.strip().startswith(("twin_", "gate_")):
            values[name.strip()] = float(number)

    differences = {}
    for level in REFERENCES:
        for temp in TEMPS:
            tag = temperature_tag(temp)
            twin, gate = values[f"twin_{level}_{tag}"], values[f"gate_{level}_{tag}"]
            vin = crossing(folder, f"sweep_{level}_{tag}.dat", twin)
            differences[(level, temp)] = vin - gate
            print(f"diff_{level}_{tag}_uv = {1e6 * (vin - gate):.3f}")

    drifts = []
    for level in REFERENCES:
        drift = (differences[(level, TEMPS[-1])] - differences[(level, TEMPS[0])]) / (TEMPS[-1] - TEMPS[0])
        drifts.append(abs(drift))
        print(f"drift_{level}_uvk = {1e6 * drift:.4f}")
    print(f"drift_worst_uvk = {1e6 * max(drifts):.4f}")
    return 0


if __name__ == "__main__":
    bench_main(main, "pair_mismatch")
