# Lobira

Lobira is a hard macro for IHP SG13G2 that converts the potential of an ion-selective electrode into a
frequency and counts it. VIN (0.1 to 0.5 V from an electrode with 10 MOhm source resistance) is forced across a
300 kOhm rppd resistor, the resulting current is scaled down about 20 times in two cascaded mirror stages, the
second of which is a 5-bit trim array, and that current starves a five-stage ring oscillator. FOUT is 50 kHz at
VIN 0.3 V after trim. A SystemVerilog controller waits for the analog blocks to wake up, restarts the ring on a
clock edge, and either counts FOUT over a gate window or times a fixed number of its periods (the reciprocal
count, FOUT in units of 2 Hz), then raises VALID. The macro runs from 1.14 to 1.26 V on sg13_lv devices over -40
to 105 C. EN low turns every bias off through a static gate on VDDA, and in the sleep modes the controller turns
the analog blocks off itself once COUNT is valid, so the macro can sleep between readings. For self-calibration
SEL switches the converter's input from VIN to one of two references from an on-chip bandgap (VREF_LO near 0.15 V,
VREF_HI near 0.45 V) through a second input pair matched to the first, and the host's ratio of the three counts
cancels the drift that the channel's blocks share.

```
            10 MOhm                    SEL: VIN, VREF_LO or VREF_HI
 electrode --/\/\-- VIN ---> converter ---iout---> mirror ---iout---> oscillator ---FOUT---> controller ---> COUNT[15:0], VALID
                    5 pF     (two matched         (stage 1 1:4.8,    (5 starved       ^           ^  |
                              PMOS pairs, gm,      stage 2 trim)      stages)          |  CLK, WINDOW, MODE, SEL, EN
                              pass, 300k, twin)      ^ icomp  ^ TRIM     ^ vbp  ^ run -+--------------+
                                 ^ vbp ^ VREF_LO, VREF_HI                              | sampled SEL, sleep
                              reference --vbp, icomp, ready----------------------------+--> ready
                              bandgap (pnpMPA 1:8, rhigh string) ----------------------+--> ref_ready

          EN ---> enable gate on VDDA ---> enable (EN and not sleep) to every analog block
                                      \-> ref_en (enable and a reference selected) to the bandgap,
                                          the reference switch and the tail steering
```

## Results

All figures are from one clean-clone `bash .ci/run` of commit e0169ba on 2026-12-24, which ran `signoff run` on
`signoff/lobira_channel.toml`, `signoff/lobira_converter.toml`, `signoff/lobira_enable.toml`,
`signoff/lobira_mirror.toml`, `signoff/lobira_oscillator.toml`, `signoff/lobira_reference.toml` and
`signoff/lobira.toml`. All seven ended `SIGNOFF PASS`. The four analog blocks and the enable gate are drawn in
Magic and every transistor row simulates their extracted netlists. The self-calibration bandgap is not drawn yet,
so it is simulated from its schematic, and `signoff` therefore reports the rows of `signoff/lobira.toml` as met on
the schematic. Corners are tt (1.2 V, 27 C), slow (ss, wcs passives, 1.14 V, -40 C) and fast (ff, bcs passives,
1.26 V, 105 C). Mismatch rows use the kit's mismatch models with fixed seeds. Every row of the specification runs
in MODE 00 with SEL 00. The rows marked own are the project's, beyond the specification.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| FOUT at code 16, whole channel with controller (main_typical) | 47.5 to 52.5 kHz | 51.38 kHz | | | met |
| COUNT against window times FOUT (main_corners) | within 1 LSB | 0.38 | 0.81 | 0.43 | met |
| VALID after the first settled period (valid_after_settle) | at least 0 us | | 1126 us | | met (worst) |
| Trimmed error at 0.3 V, 12 samples a corner (trimmed_error) | within 2% | | | -1.43 to 1.07% over all corners | met |
| Untrimmed sigma/mean, 30 samples (untrimmed_sigma) | at most 6% | 2.54% | | | met |
| INL over 0.1 to 0.5 V (inl) | at most 1.5% of span | 0.31% | 0.40% | 0.72% | met |
| Trimmed drift over supply and temperature (drift, drift_tight) | at most 12% (8% stretch) | 3.58% | 5.39% | 1.91% | met |
| Second period after EN against settled (wake_settle) | within 1% | -0.025% | -0.030% | -0.016% | met |
| End of the second period after EN (wake_time) | at most 100 us | | 55.2 us | | met (worst) |
| Analog power at VIN 0.5 V (active_power) | at most 10 uW | 7.27 uW | | | met |
| Analog power at VIN 0.5 V, larger of SEL 00 and SEL 10 (active_power_all, own) | at most 10 uW | 7.27 uW | 5.76 uW | 9.62 uW (SEL 10) | met |
| Supply current with EN low, TRIM high at VDDA (powerdown_current) | at most 100 nA | | | 76.2 nA | met |
| Supply current with EN low (enable_low_bias) | at most 5 nA | 2.76 nA | 0.49 nA | | met |
| FOUT from 2 us after EN falls while FOUT is high (enable_low_fout) | within 60 mV | | | 0.001 mV | met (worst) |
| COUNT from 2 us after EN falls (enable_low_count) | 0 | 0 | 0 | 0 | met |
| FOUT reversals, VIN 0.1 V to the supply (monotonic) | 0 | 0 | 0 | 0 | met |
| Highest FOUT up to VIN at the supply (fout_ceiling) | at most 250 kHz | | | 115.4 kHz | met (worst) |
| Trim span, code 16 to 0 (trim_span_low) | at least 35% | | 38.09% | | met (worst) |
| Trim span, code 16 to 31 (trim_span_high) | at least 35% | | 35.70% | | met (worst) |
| Converter loop phase margin, VIN 0.1, 0.3, 0.5 V (loop_phase_margin) | at least 60 deg | 68.2 deg | 71.0 deg | 67.0 deg | met |
| Reference start-up, EN step and supply ramp (reference_startup) | at most 20 us | | 14.2 us | | met (worst) |
| Verilog-A model against the transistor channel (model_agreement) | within 3% | -0.017% | -0.022% | -0.037% | met |
| Controller bench around the model, failed checks of 757 (logic_bench) | 0 | 0 | | | met |
| Unknown controller outputs after reset in Icarus, 648 cases (logic_reset) | 0 | 0 | | | met |
| Routing and antenna violations of the routed controller (flow_violations) | 0 | 0 | | | met |
| Worst slack with a 5% derate, slow and fast (flow_slack_slow, flow_slack_fast) | at least 0 ns | | 0.404 ns | 0.137 ns | met |
| Reciprocal COUNT against FOUT/2 Hz of the same run, MODE 11, WINDOW 0 (recip_count, own) | within 0.5% | +0.052% | -0.051% | -0.069% | met |
| Supply current asleep after VALID, EN high (sleep_bias, sleep_current, own) | 5 nA at tt and slow, 100 nA at fast | 2.39 nA | 0.44 nA | 76.4 nA | met |
| COUNT and VALID held asleep, FOUT asleep, COUNT after EN falls (sleep_held, sleep_fout, sleep_enable_low_count, own) | 0, within 60 mV, 0 | 0, 0.00002 mV, 0 | 0, 0.000001 mV, 0 | 0, 0.001 mV, 0 | met |
| Bandgap references' box coefficient over -40 to 105 C (bandgap_tc_lo, bandgap_tc_hi, own) | at most 20 ppm/K | 4.69 ppm/K | 6.04 ppm/K | 5.63 ppm/K | met |
| Bandgap power with ref_en high, and off (bandgap_power, bandgap_off, own) | at most 1 uW, off 5 nA at fast | 0.47 uW | 0.30 uW | 0.81 uW, off 3.21 nA | met |
| Bandgap ready and VREF_HI settling, worst of -40, 27, 105 C at 1.14 and 1.26 V (bandgap_ready, bandgap_settle, own) | at most 50 us each | 1.28, 5.57 us | 2.33, 6.32 us | 0.83, 4.27 us | met |
| Leak of the unselected pair, SEL 01 and 10, electrode at 0.1 and 0.5 V (pair_leak, own) | under 20 uV | | | 0.003 uV | met |
| VALID after the first settled period, SEL 10 from a cold start (valid_after_settle_reference, own) | at least 0 us | | 806 us | | met |
| Verilog-A model against transistors with SEL 10 (model_reference_agreement, own) | within 3% | -0.048% | -0.296% | +0.676% | met |
| Drawn channel FOUT, free-running, VIN 0.3 V, code 16 (own rows) | tt 47.5 to 52.5 kHz, slow and fast within 3% of the leaf-extracted 39.245 and 63.044 kHz | 51.43 kHz | 39.27 kHz | 63.13 kHz | met, DRC, LVS and LEF clean, 120,990 um2 |
| Enable gate alone: slowest edge into the channel's load, select levels (enable_edge, enable_select_level, own) | at most 20 ns, 100 mV | 6.18 ns | 6.89 ns | 5.53 ns | met, DRC and LVS clean, 1,229 um2 |
| Reference alone: vbp unit settling after EN (reference_settle, own) | at most 20 us | | 14.08 us | | met, DRC and LVS clean, 14,444 um2 |
| Converter alone, SEL 00: twin current INL (converter_inl, own) | at most 0.5% of span | | 0.32% | | met, DRC and LVS clean, 25,407 um2 |
| Mirror alone: output against input at code 16, and area (mirror_ratio, mirror_area, own) | 0.045 to 0.055, at most 25,000 um2 | | 0.0499 (least) | 0.0532 | met, DRC and LVS clean, 17,973 um2 |
| Oscillator alone: FOUT at 140 nA (ring_frequency, own) | 41.5 to 52.5 kHz | | 51.49 kHz | 44.98 kHz | met, DRC and LVS clean, 8,482 um2 |

The model's figures are FOUT of the Verilog-A model with its parameters from block runs of the same corner,
against the transistor channel. The logic and reset rows are RTL simulations and the flow rows time the routed
controller (1014 cells on a 170 x 170 um die) at the kit's slow and fast standard-cell views, so they have no
process corner of their own. The reciprocal and sleep rows come from one transistor run a corner in MODE 11.

Eight planted faults are caught in that run: a trim unit wired to the wrong bit in the mirror's layout (LVS), a
trim bit drawn one unit short in both the mirror's schematic and its layout (trim_span_high, 33.32%), a converter
limit device drawn one unit short (converter_inl), one ring capacitor drawn a third of its size in schematic and
layout (main_typical, 57.31 kHz), one ring capacitor wired to the wrong stage in the oscillator's layout (LVS),
VALID raised two cycles before COUNT is loaded (logic_bench, 41 failures), a reciprocal span timed to the P-th
FOUT rise instead of the (P+1)-th (logic_bench, 74 failures), and the bandgap's junctions at 1:4 instead of 1:8
(bandgap_tc_hi, 627 ppm/K).

The run took 46 min 24 s of wall time on 8 cores and 261.6 CPU-minutes (user 255.3 min, sys 6.4 min), which is
over the project's budget of 200 CPU-minutes. The reference pair, its switches and the enable gate's decode took
the channel from 192 to 247 devices, and each channel run now costs about 45% more CPU for the same time points.
Ending every free-running run at the FOUT edge that closes its last period won back part of it, but not enough,
and the overrun is the first open item (see below and `doc/failures.rst`). The largest shares were the trim
search (74 min over 36 samples), the three whole conversions of the channel, power-down and modes benches (27, 27
and 23 min) and the linearity bench (17 min).
A second clean-clone run, of 8fc1c45 (which only moves the SEL pin levels of the channel and model decks into
one helper, with byte-identical decks), ended `SIGNOFF PASS` for all seven configurations with every figure of
`signoff/lobira.toml` unchanged and all eight faults caught, in 41 min 47 s and 233.7 CPU-minutes (user 227.6 min,
sys 6.1 min). The two runs differ by about 12% in CPU time with the same work, and both are over the budget.
A third, of 6ff405c (documents only, so the same decks again), ended `SIGNOFF PASS` for all seven configurations
with every figure of `signoff/lobira.toml` unchanged and all eight faults caught, in 85 min 4 s on 8 cores and
505.4 CPU-minutes (user 498.9 min, sys 6.5 min) on 2026-12-24. The same decks took about twice the CPU time of the
two runs before it, so CPU figures compare only within one machine. In that run signoff noted that an operating
point of the untrimmed bench converged only through ngspice's transient fallback, the supply ramp that
`doc/failures.rst` describes.

Items that stay open, none of them a row of the specification: the CI's CPU time above; the converter's smallest
Vds margin of 82.9 mV against the 100 mV aimed for in the plan, after the four attempts that `doc/failures.rst`
records and the 1.0 mV that the reference pair's switches took; the 216 power-up cases of the reset test in
which a controller whose flops start at random with EN high can start asleep (`power_up_unknown`), until the macro
has a power-on reset on VDDD; the bandgap, which is not drawn yet; and two cases of the crossings record that
were not measured on the drawn channel. Each stands in `signoff/pending` with its reason, the CPU time under a
key of the project's own, since it is not a row of `signoff`.

The design follows the plan of blocks and budgets, with two departures that the datasheet explains: icomp is a
replica of the ring's switch pair alone, with no PTAT part, and mirror units that share all four nets are one
device with a finger for each unit. `doc/datasheet.rst` has the pins, the conversion sequence, characteristics with
the run and source of every figure, the figures in the electrode's terms (VIN pin current, settling at the window
and drift in mV), the transfer, resolution, noise and energy, self-calibration with its sequence and drift, the
model, the controller, the layouts, crossings and records.
`doc/design_review.rst` holds the review findings with what covers each, and `doc/failures.rst` every design
failure met so far.

## Using it

The Makefile builds everything on a fresh machine: the controller for Icarus, the channel model for ngspice
(OpenVAF), a Python environment with numpy and pytest under `build/`, the five drawn blocks (the four analog blocks and the enable gate) and the assembled
channel (with its LEF) from their Magic scripts, and their extracted netlists.

| Command | What it does |
|---|---|
| `make channel` | runs the whole channel with its controller at the typical corner, VIN 0.3 V, code 16, and prints FOUT (`fout_khz`) and COUNT (`count`) |
| `make test` | runs the Python and controller tests, then `signoff run` on every configuration in `signoff/` (the drawn blocks and the assembled channel, then the whole channel's rows) |
| `make layout`, `make extracted` | draws the five blocks and the assembled channel under `build/layout/`, and writes their channel netlists under `build/extracted/` |
| `make crossings` | runs each block's short bench at the locked corners and at the crossings of the specification's ranges (`benches/crossings.toml`) |
| `make wake-low`, `make drift-samples` | wake-up at VIN 0.1 V at the three corners, and trimmed drift over the 12 mismatch samples of each corner (`benches/records.toml`) |
| `make electrode` | the VIN pin current, the drift referred to VIN, and the largest electrode that settles before the window opens with the ring parked (run low), at the three corners |
| `make model` | compiles the Verilog-A channel model to `build/model/lobira_channel.osdi` |
| `make flow` | takes the controller through the kit's stock OpenROAD flow into `build/flow/` and prints its violations, slacks, area and cell count |
| `make model-trim`, `make model-transfer`, `make model-trim-table`, `make model-drift` | records on the channel model at the three corners: 1,000 mismatch samples of the trim, the transfer in 10 mV steps, the 32-code table and the drift map at VIN 0.1, 0.3 and 0.5 V (`make model-records` runs all four) |
| `make wave`, `make noise` | the wake-up waveform at tt, and the ring-current .noise record with its count-noise estimate for the gate and reciprocal counts |
| `make recip-transfer`, `make plot-recip` | reciprocal COUNT against VIN at the three corners on the transistor channel with its controller, and its plot |
| `make selfcal-drift`, `make plot-selfcal` | VREF_LO, VIN at 0.1, 0.3 and 0.5 V and VREF_HI converted at the nine temperature and supply points of each corner, the raw and the self-calibrated drift referred to VIN, and its plot |
| `make pair-mismatch` | the offset difference of the converter's two input pairs over 30 mismatch samples at -40, 27 and 105 C |
| `make plots` | draws the datasheet's curves into `doc/plots/` from a sign-off run (`SIGNOFF_RUN`, default `build/signoff/lobira`) and the records above |
| `make pictures` | renders the six layouts to `doc/plots/` with KLayout |

`make test` is what CI runs (`.ci/run`), and `.ci/run` prints its wall time and the number of cores at the end.
It needs the tools of this machine: ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, OpenVAF, Icarus
Verilog, Verilator (for the lint test), Magic, netgen, Yosys and OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, KLayout's Python module in
`$PYTHON_EXE` (for the pictures only) and `signoff`. `make plots` installs matplotlib in a separate environment
under `build/`, which CI does not need.

`signoff` is the project's sign-off tool, and the project depends on it. It runs every bench at the typical,
slow and fast corners (and mismatch samples where a row asks for them) and holds each figure to the
specification. For the drawn blocks it also requires zero DRC errors and an LVS match, and simulates the
extracted netlist. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. While rows are still open
it ends with `SIGNOFF OPEN`, which lists them, and every open item is in `signoff/pending` with its reason.
`signoff/lobira.limits.toml` is the locked copy of the specification's corners and rows and must not be edited
here.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block, `lobira_channel.spice` wiring the drawn ones and `lobira_analog.spice` adding the bandgap |
| `rtl/` | the conversion controller in SystemVerilog |
| `benches/` | ngspice decks of the sign-off benches and records, the co-simulation wrappers of the controller, the logic checker, the reset test and shared bench pins |
| `lobira/` | the production trim procedure, the command benches that run it, the model bench and records, the logic bench and the count-noise estimate (Python with numpy) |
| `model/` | the Verilog-A channel model |
| `flow/` | the controller's OpenROAD flow script, its design configuration and its constraints |
| `layout/` | one Magic script a drawn block and one for the assembled channel, and the netlist fold for the channel view |
| `signoff/` | sign-off configurations (the channel's rows, the assembled channel and each drawn block), the locked limits and the pending list |
| `tests/` | pytest tests and the controller testbench, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | datasheet, design review and failure log, with the curves, the layout pictures and their scripts in `doc/plots/` |
