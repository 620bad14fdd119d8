# Lobira

Lobira is a hard macro for IHP SG13G2 that converts the potential of an ion-selective electrode into a
frequency and counts it. VIN (0.1 to 0.5 V from an electrode with 10 MOhm source resistance) is forced across a
300 kOhm rppd resistor, the resulting current is scaled down about 20 times in two cascaded mirror stages, the
second of which is a 5-bit trim array, and that current starves a five-stage ring oscillator. FOUT is 50 kHz at
VIN 0.3 V after trim. A SystemVerilog controller waits for the analog blocks to wake up, restarts the ring on the
clock edge that opens the gate window, counts FOUT and raises VALID. The macro runs from 1.14 to 1.26 V on sg13_lv
devices over -40 to 105 C, and EN low turns every bias off so that it can sleep between readings.

```
            10 MOhm
 electrode --/\/\-- VIN ---> converter ---iout---> mirror ---iout---> oscillator ---FOUT---> controller ---> COUNT[15:0], VALID
                    5 pF     (OTA, gm stage,       (stage 1 1:4.8,    (5 starved       ^           ^  |
                              pass, 300k, twin)    stage 2 trim)      stages)          |  CLK, WINDOW, EN
                                 ^ vbp               ^ icomp  ^ TRIM     ^ vbp  ^ run -+--------------+
                              reference --vbp, icomp, ready-------------------------------> ready
```

## Results

All figures are from the schematic with estimated wire loads, from one `signoff run signoff/lobira.toml` made by
`.ci/run` in a clean clone on 2026-12-23 (the run that closes this first cut). Corners are tt (1.2 V, 27 C), slow
(ss, wcs passives, 1.14 V, -40 C) and fast (ff, bcs passives, 1.26 V, 105 C). Mismatch rows use the kit's mismatch
models with fixed seeds. No block is drawn yet, so nothing is extracted.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| FOUT at code 16, whole channel with controller (main_typical) | 47.5 to 52.5 kHz | 51.24 kHz | | | met |
| COUNT against window times FOUT (main_corners) | within 1 LSB | 0.53 | -0.01 | 0.26 | met |
| VALID after the first settled period (valid_after_settle) | at least 0 us | 1133 us | 1099 us | 1137 us | met |
| Trimmed error at 0.3 V, 12 samples a corner (trimmed_error) | within 2% | -1.23 to 1.11% | -0.90 to 0.46% | -1.31 to 1.35% | met |
| Untrimmed sigma/mean, 30 samples (untrimmed_sigma) | at most 6% | 2.57% | | | met |
| INL over 0.1 to 0.5 V (inl) | at most 1.5% of span | 0.39% | 0.40% | 0.85% | met |
| Trimmed drift over supply and temperature (drift) | at most 12% | 3.60% | 5.41% | 1.90% | met |
| Same, stretch (drift_tight) | at most 8% | 3.60% | 5.41% | 1.90% | met |
| Second period after EN against settled (wake_settle) | within 1% | -0.04% | -0.02% | -0.12% | met |
| End of the second period after EN (wake_time) | at most 100 us | 51.2 us | 53.5 us | 54.5 us | met |
| Analog power at VIN 0.5 V (active_power) | at most 10 uW | 7.57 uW | | | met |
| Supply current with EN low (powerdown_current) | at most 100 nA | | | 39.2 nA | met |
| Supply current with EN low (enable_low_bias) | at most 5 nA | 1.30 nA | 0.28 nA | | met |
| FOUT from 2 us after EN falls while FOUT is high (enable_low_fout) | within 60 mV | 0.00 mV | 0.00 mV | 0.00 mV | met |
| COUNT from 2 us after EN falls (enable_low_count) | 0 | 0 | 0 | 0 | met |
| FOUT reversals, VIN 0.1 V to the supply (monotonic) | 0 | 0 | 1 | 0 | missed, pending |
| Highest FOUT up to VIN at the supply (fout_ceiling) | at most 250 kHz | 91.2 kHz | 66.2 kHz | 124.2 kHz | met |
| Trim span, code 16 to 0 (trim_span_low) | at least 35% | 38.09% | 38.09% | 38.00% | met |
| Trim span, code 16 to 31 (trim_span_high) | at least 35% | 35.71% | 35.70% | 35.94% | met |
| Converter loop phase margin, VIN 0.1, 0.3, 0.5 V (loop_phase_margin) | at least 60 deg | 73.0 deg | 75.6 deg | 70.1 deg | met |
| Reference start-up, EN step and supply ramp (reference_startup) | at most 20 us | 5.65 us | 7.24 us | 4.17 us | met |
| Model against transistors, logic bench, reset test, flow | | | | | not built, pending |

The one reversal is at the slow corner, where FOUT falls by 0.008% between VIN 0.9 V and VIN at the supply while the
converter sits on its current ceiling. The verdict of that run is `SIGNOFF OPEN`, with every open item listed in
`signoff/pending`.

The design follows the plan of blocks and budgets, with two departures that the datasheet explains: icomp is a
replica of the ring's switch pair alone, with no PTAT part, and mirror units that share all four nets are one
device with a finger for each unit. `doc/datasheet.rst` has the pins and characteristics, `doc/design_review.rst`
the review findings with what covers each, and `doc/failures.rst` every design failure met so far.

## Using it

Two commands do the whole set-up on a fresh machine (they build the controller for Icarus and a Python
environment with numpy and pytest under `build/`):

| Command | What it does |
|---|---|
| `make channel` | runs the whole channel with its controller at the typical corner, VIN 0.3 V, code 16, and prints FOUT (`fout_khz`) and COUNT (`count`) |
| `make test` | runs the Python and controller tests, then `signoff run signoff/lobira.toml` |

`make test` is what CI runs (`.ci/run`). It needs the tools of this machine: ngspice 45 with the IHP SG13G2 kit
under `$PDK_ROOT`, Icarus Verilog, and `signoff`.

`signoff` is the project's sign-off tool, and the project depends on it. It runs every bench at the typical,
slow and fast corners (and mismatch samples where a row asks for them) and holds each figure to the
specification. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. While rows are still open
it ends with `SIGNOFF OPEN`, which lists them, and every open item is in `signoff/pending` with its reason.
`signoff/lobira.limits.toml` is the locked copy of the specification's corners and rows and must not be edited
here.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block, and `lobira_channel.spice` wiring them |
| `rtl/` | the conversion controller in SystemVerilog |
| `benches/` | ngspice decks of the sign-off benches, the co-simulation wrapper of the controller and shared bench pins |
| `lobira/` | the production trim procedure and the command benches that run it (Python with numpy) |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests and the controller testbench, with their inputs in `tests/cases/` |
| `doc/` | datasheet, design review and failure log |
