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

RESULTS_TABLE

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
