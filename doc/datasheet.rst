Lobira datasheet
================

Lobira converts the potential of an ion-selective electrode into a trimmed frequency and counts it. The
electrode drives VIN through its own 10 MOhm source resistance. A V-to-I converter forces VIN across a 300 kOhm
rppd resistor, so its twin output carries VIN/300 kOhm (1 uA at 0.3 V). Two cascaded mirror stages scale that
current down by about 20. The first is a fixed NMOS mirror of 24:5 units, and the second is a PMOS mirror whose
output is 26 fixed units plus binary-weighted trim bits of 1 to 16 units. A compensation current from the
reference (icomp) joins the signal at the second stage's input. The result, about 140 nA at VIN 0.3 V and code
16, starves a five-stage ring oscillator loaded with cap_cmim capacitors. FOUT is about 51.5 kHz at code 16 at
the typical corner and 50 kHz after trim.

A conversion starts when EN rises. The reference raises ready once its core current is established, and the
controller waits 128 CLK cycles for every block to settle. It then stops the ring for two cycles and restarts
it on the CLK edge that opens the gate window, counts FOUT's rising edges for the window and raises VALID with
COUNT. The restart on a CLK edge makes COUNT depend on the ring current alone, not on the phase of FOUT to CLK.

The controller has four modes (see Modes). Tied low, MODE gives the gate count above, and the other modes add a
reciprocal count, which times a fixed number of FOUT periods, and a sleep that turns the analog blocks off once
COUNT is valid.

Every figure on this page names its run and says whether it comes from the model, from schematics or from the
drawn and extracted blocks. Older records name the design they ran on.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VDDA
     - supply
     - analog blocks, 1.14 to 1.26 V
   * - VDDD
     - supply
     - controller, same range as VDDA
   * - VSS
     - ground
     - common ground
   * - VIN
     - analog in
     - electrode potential, 0.1 to 0.5 V through 10 MOhm
   * - EN
     - in
     - high converts. Low stops the ring, clears COUNT and VALID and turns every bias off. Must be held low
       until VDDA and VDDD are within range
   * - TRIM[4:0]
     - in
     - frequency trim, a higher code gives a higher FOUT, 16 is the untrimmed code. Driven between VSS and
       VDDA. A high below VDDA, such as from logic on a lower VDDD, makes the mirror's input inverters conduct
       and raises the supply current with EN low
   * - WINDOW[1:0]
     - in
     - gate window of 2^(10+2*WINDOW) CLK cycles (1.024, 4.096, 16.384 or 65.536 ms at 1 MHz)
   * - MODE[1:0]
     - in
     - bit 0 selects the reciprocal count, bit 1 sleep after VALID (see Modes). Tie low for the gate count
   * - SEL[1:0]
     - in
     - input converted: 00 VIN, 01 VREF_LO, 10 VREF_HI, 11 as 00 (see Self-calibration). Tie low for VIN alone
   * - CLK
     - in
     - 1 MHz clock
   * - FOUT
     - out
     - oscillator output, 50 kHz at VIN 0.3 V after trim
   * - COUNT[15:0]
     - out
     - FOUT rising edges in the window (MODE x0) or FOUT in units of 2 Hz (MODE x1), held while VALID is high,
       zero otherwise. Saturates at 65535
   * - VALID
     - out
     - COUNT holds a finished conversion

Operating conditions
--------------------

VDDA and VDDD are 1.14 to 1.26 V and the junction temperature is -40 to 105 C. TRIM[4:0] must swing to VDDA, so
with VDDD below VDDA it needs a source on VDDA. EN must stay low until both supplies are within range. The
reference's ready only says that its core current is established, and the core runs from well below 1 V. On a 1 ms
ramp ready rose at 0.47 V at tt and 0.84 V at the slow corner (``benches/startup.sp`` in the clean-clone sign-off
run of commit d1c8ed3, 2026-12-23). With EN tied high during a slow supply ramp the controller would start its
blank and window while the supply is still low, and VALID would then hold a COUNT taken at the wrong supply. The
host's power-on reset must therefore hold EN low until the supplies have settled. EN may then rise at any time, and
every conversion starts from reset.

Conversion sequence
-------------------

A conversion runs from EN rising to VALID, on CLK at 1 MHz. The times below are for the shortest window at tt,
from the channel bench of the clean-clone sign-off run of commit d1c8ed3 (2026-12-23) and the wake-up waveform
below.

.. list-table::
   :header-rows: 1

   * - Step
     - Length
     - What happens
   * - Reference start-up
     - 4.5 us at tt, up to 7.2 us (slow)
     - The reference core starts and raises ready. COUNT and VALID are held at zero.
   * - Reset release
     - 2 cycles
     - The controller leaves reset on two CLK edges after EN and ready are both high.
   * - Blank
     - 128 cycles
     - The ring runs (run high) while the converter and the mirror settle.
   * - Restart
     - 2 cycles
     - run is low, and the ring is parked with FOUT low.
   * - Gate window
     - 2^(10+2*WINDOW) cycles
     - run rises on the CLK edge that opens the window, and synchronised FOUT rising edges are counted.
   * - Result
     - 2 cycles after the window
     - COUNT is loaded and VALID rises. Both hold until EN or ready falls.

VALID therefore rises about 136 us plus the window after EN (1160.5 us for WINDOW = 0 at tt). WINDOW is sampled
once, at the start of the blank, so a change during a conversion takes effect at the next one. COUNT is
FOUT times the window, within one count, and saturates at 65535, although FOUT below a quarter of CLK cannot
reach that count in any window. In MODE 00 the ring keeps running after VALID, so the host should drop EN once it
has read COUNT, or select a sleep mode (see Modes).

.. image:: plots/wakeup.png
   :width: 70%

The waveform is the record ``make wave`` of 2026-12-23 (``benches/wakeup_wave.sp``, tt, VIN 0.3 V, code 16,
extracted converter and mirror), with EN rising at 1 us and the reference cold. ready rises at 4.5 us, the first
FOUT edge comes at 16.9 us, and the analog supply settles at 5.0 uA.

Modes
-----

MODE[1:0] is sampled with WINDOW when the controller leaves reset, so a change during a conversion takes effect
at the next one. Every mode starts the same way: reset release, the 128-cycle blank, two cycles with the ring
parked and the restart on a CLK edge. Bit 0 selects how the ring is measured and bit 1 what happens after VALID.

.. list-table::
   :header-rows: 1

   * - MODE
     - Conversion
     - COUNT
     - After VALID
   * - 00
     - gate count, the specification's behaviour
     - FOUT rising edges in 2^(10+2*WINDOW) cycles
     - the channel runs until EN falls
   * - 01
     - reciprocal count
     - FOUT in units of 2 Hz (25,000 at 50 kHz)
     - the channel runs until EN falls
   * - 10
     - gate count
     - as MODE 00
     - sleep
   * - 11
     - reciprocal count
     - as MODE 01
     - sleep

In a reciprocal conversion the controller times P = 2^(5+2*WINDOW) periods of FOUT (32 to 2048). The span runs
from the restart edge to the CLK edge that presents the (P+1)-th synchronised FOUT rise, less the synchroniser's
two cycles, and a 16-step restoring divider then forms COUNT = floor((P + 0.106) 10^6 / (2 cycles - 1)). Counting
in half cycles centres the wait of up to one cycle between a FOUT rise and the edge that samples it. The 0.106
is the delay from run rising to the first FOUT rise as a fraction of a period, which the extracted ring gives at
tt (``benches/oscillator.sp`` at 140 nA: 0.106 at tt, 0.103 at slow and 0.111 at fast). Without it COUNT would
read one period short in 32, 2.6% high at WINDOW 0. VALID rises 18 to 19 cycles after the last timed rise.
COUNT saturates at 65535 from about 131 kHz.

A ring that gives fewer than P + 1 rises in 2^(12+2*WINDOW) cycles (4.1, 16.4, 65.5 or 262.1 ms) ends the
conversion with COUNT 0 and VALID. That happens below about 7.8 kHz, far under code 0 at the slow corner and
VIN 0.1 V, so a stopped ring reads lower than every input in range.

With MODE bit 1 set the controller raises its registered output sleep on the same CLK edge as VALID. The
channel's static enable gate (``lobira_enable``, EN and not sleep, on VDDA) then turns every bias off, the
reference drops ready, and the ring parks with FOUT low. From then on ready low no longer resets the
controller, so COUNT, VALID and sleep hold until EN falls. Before VALID ready low still resets it, and EN low
always clears everything. The host may therefore read COUNT at its leisure without paying for the analog supply.

.. list-table::
   :header-rows: 1

   * - Figure (transistor channel with its controller, VIN 0.3 V, code 16, WINDOW 0, MODE 11)
     - tt
     - slow
     - fast
   * - VALID after EN
     - 780.5 us
     - 979.5 us
     - 662.5 us
   * - COUNT against FOUT/2 Hz of the same run (row recip_count)
     - +0.055%
     - -0.051%
     - -0.032%
   * - Analog energy from EN to VALID
     - 4.00 nJ
     - 3.81 nJ
     - 4.55 nJ
   * - Analog supply current asleep with EN high (rows sleep_bias, sleep_current)
     - 1.75 nA
     - 0.31 nA
     - 60.6 nA

The figures are from the modes bench of the clean-clone ``.ci/run`` of commit ba673b8 (2026-12-24, five
extracted leaf cells). The plot is the record ``make recip-transfer`` of the same day, run on the design of
commit 29bec06, before the power work lowered the converter's and the reference's bias. It is a reciprocal
conversion at VIN 0.1 to 0.5 V at each corner, and its COUNT agrees with FOUT/2 Hz of the same run within 0.084%
at all 15 points.

.. image:: plots/reciprocal.png
   :width: 70%

Resolution and energy
~~~~~~~~~~~~~~~~~~~~~

A gate count moves in steps of one edge, 1/T of FOUT, where T is the gate time. A reciprocal count moves when
the span changes by one half cycle, a step of FOUT^2 x 1 us/(P + 0.106), but never less than its own 2 Hz. At
WINDOW 0 the reciprocal step is about 78 Hz at 50 kHz against 977 Hz for the gate count. The steps in mV use the
trimmed gains of 49.9 to 57.5 Hz/mV (``make model-drift``). The noise is the estimate of ``make noise``
(``benches/noise.sp`` and ``lobira/count_noise.py`` at tt, 2026-12-24), the ring current's .noise averaged over
the gate time or the timed span and scaled to FOUT at 50 kHz. Flicker noise of the mirror and the converter
dominates, so a longer window averages little of it. The energy is that of the analog supply from EN to VALID
at VIN 0.3 V and tt, with EN dropped at VALID or the channel asleep.

.. list-table::
   :header-rows: 1

   * - MODE, WINDOW
     - EN to VALID at 50 kHz
     - Step
     - Noise (estimate)
     - Energy
   * - gate, 0
     - 1.16 ms
     - 977 Hz, 17.0 to 19.6 mV
     - 17.2 Hz, 0.30 to 0.35 mV rms
     - 6.0 nJ
   * - gate, 1
     - 4.23 ms
     - 244 Hz, 4.2 to 4.9 mV
     - 15.9 Hz, 0.28 to 0.32 mV rms
     - 22 nJ
   * - gate, 2
     - 16.5 ms
     - 61.0 Hz, 1.06 to 1.22 mV
     - 14.6 Hz, 0.25 to 0.29 mV rms
     - 85 nJ
   * - gate, 3
     - 65.7 ms
     - 15.3 Hz, 0.27 to 0.31 mV
     - 13.2 Hz, 0.23 to 0.27 mV rms
     - 0.34 uJ
   * - reciprocal, 0
     - 0.80 ms
     - 78 Hz, 1.35 to 1.56 mV
     - 17.7 Hz, 0.31 to 0.36 mV rms
     - 4.0 nJ
   * - reciprocal, 1
     - 2.72 ms
     - 19.5 Hz, 0.34 to 0.39 mV
     - 16.3 Hz, 0.28 to 0.33 mV rms
     - 14 nJ
   * - reciprocal, 2
     - 10.4 ms
     - 4.9 Hz, 0.085 to 0.098 mV
     - 15.0 Hz, 0.26 to 0.30 mV rms
     - 53 nJ
   * - reciprocal, 3
     - 41.1 ms
     - 2 Hz (the count), 0.035 to 0.040 mV
     - 13.7 Hz, 0.24 to 0.27 mV rms
     - 0.21 uJ

A reading good to 1 mV rms needs the quantisation (step over the square root of 12) and the noise to add up to
no more than 1 mV rms. A gate count first gets there at WINDOW 2 (0.40 to 0.46 mV rms for 85 nJ), while a
reciprocal count gets there at WINDOW 0 (0.5 to 0.6 mV rms for 4.0 nJ, inside the 5 nJ aimed for). The
reciprocal WINDOW 0 energy is the modes bench's figure at tt, and every other energy in the table scales that
run's average of 5.13 uW from EN to VALID by its own time. The controller's supply is not included.

Self-calibration
----------------

Referred to VIN, the trimmed channel moves with temperature and supply, because icomp's offset, the converter's
gain and the ring all drift. That drift is common to every input, so converting two on-chip references through the
same path removes most of it. SEL[1:0] chooses what the converter sees: VIN (00 and 11), VREF_LO (01) or VREF_HI
(10). The references come from ``lobira_bandgap``, a sub-1 V current-mode bandgap with pnpMPA junctions at 1:8 and
rhigh resistors, whose PTAT and CTAT currents flow through a tapped string to give VREF_LO near 0.15 V and VREF_HI
near 0.45 V. Both come from one current, so they track each other. Their absolute values spread with process and
need no trim, because the host calibrates the ratio, not the volts. The resistors are rhigh rather than rppd, because the 22 MOhm
that 1 uW allows would take about 48,000 um of rppd strip, five times the block's area aim, and every value is a
ratio, so rhigh's large temperature coefficient drops out.

The converter has a second PMOS input pair, matched to the VIN pair and drawn common-centroid with it (A B C D D C
B A with a dummy at each end). The tail goes to one pair at a time. The unselected pair is cut from the OTA's load
by drain switches, with its drains and source held at VSS, and the reference pair's gate is tied to VDDA while no
reference is selected. VIN still touches exactly one gate. The gate-side switches are two thin NMOS in series whose
middle node is held high when off, so the device on the OTA's output node sits at a negative Vgs and leaks
little, and the load-side switches are thick oxide.

SEL is sampled with WINDOW and MODE when the controller leaves reset, and the sampled lines drive the channel's
static enable gate on VDDA. The gate enables the bandgap, the reference switch and the tail steering only while
EN is high, sleep is low and a reference is selected, so the bandgap draws nothing with SEL at 00, in sleep or with
EN low. While a reference is selected the controller holds its blank timer at zero until the bandgap's ref_ready
is high. ref_ready never resets the controller, because a reset would clear the sampled SEL that keeps the bandgap
on. A bandgap that never starts therefore leaves VALID low for good, and the host's own timeout must catch it.

Host sequence
~~~~~~~~~~~~~

The host converts VREF_LO, VIN and VREF_HI one after the other, each with EN raised and dropped again as usual,
the same MODE and WINDOW, and SEL set before EN rises. It forms

    r = (COUNT_in - COUNT_lo) / (COUNT_hi - COUNT_lo)

in reciprocal mode for resolution. At installation it records r for two buffer solutions and maps r to the
electrode's potential by the line through those two points. Any drift that scales or shifts all three readings
together drops out of r. A supply that moves between the three conversions does not cancel, so the three should
follow each other closely.

A reference conversion adds only the bandgap's start to a normal one. The sampled SEL turns the bandgap on at
reset release, ref_ready follows within 2.3 us at every corner and temperature, VREF_HI is within 0.1% within
6.3 us, and the 128-cycle blank then starts. In the VREF_HI conversion of the sign-off run (slow corner, MODE 01,
WINDOW 0, cold start) ref_ready rose 15.8 us after EN and VALID 844.5 us after EN, 806 us after the ring had
settled, and COUNT read within 0.032% of FOUT/2 Hz of the same run. At WINDOW 0 in reciprocal mode a
self-calibrated reading is three conversions of 0.14 ms plus 32 periods each, about 2.5 ms at tt. Its analog
energy is about three times the 4.0 nJ of one reciprocal reading (see Resolution and energy) plus the bandgap's
0.47 uW while a reference is converted, about 13 nJ at tt. This is an estimate from those two figures, not a
simulated sequence.

Figures
~~~~~~~

The figures are from the clean-clone sign-off run of e0169ba (2026-12-24), the bandgap from its schematic and the
channel's blocks extracted.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - VREF_LO and VREF_HI at 27 C
     - 0.1502, 0.4507 V
     - 0.1500, 0.4501 V
     - 0.1504, 0.4512 V
   * - Box coefficient over -40 to 105 C, both references (rows bandgap_tc_lo, bandgap_tc_hi, at most 20 ppm/K)
     - 4.69 ppm/K
     - 6.04 ppm/K
     - 5.63 ppm/K
   * - Bandgap power with ref_en high, at the corner's temperature (row bandgap_power, at most 1 uW)
     - 0.47 uW
     - 0.30 uW
     - 0.81 uW
   * - Bandgap current with ref_en low (row bandgap_off, at most 5 nA at fast)
     - 0.36 nA
     - 0.08 nA
     - 3.21 nA
   * - ref_ready and VREF_HI within 0.1%, worst of -40, 27 and 105 C at 1.14 and 1.26 V (rows bandgap_ready,
       bandgap_settle, at most 50 us)
     - 1.28, 5.57 us
     - 2.33, 6.32 us
     - 0.83, 4.27 us
   * - Analog power at VIN 0.5 V with SEL 00 and with SEL 10 (row active_power_all on the larger)
     - 7.27, 7.22 uW
     - 5.76, 5.60 uW
     - 9.45, 9.62 uW
   * - Verilog-A model against transistors with SEL 10 (row model_reference_agreement, within 3%)
     - -0.048%
     - -0.296%
     - +0.676%

The leak of the unselected pair (finding C2) is 0.003 uV referred to VIN at the fast corner: the twin current with
SEL 01 and SEL 10 moves by that much when the electrode goes from 0.1 to 0.5 V (row pair_leak, under 20 uV, bench
``benches/pair_leak.sp`` with VREF_LO and VREF_HI from sources through their string resistances). With SEL 00 the
unselected reference pair shifts the converter's twin current at VIN 0.1 V by about 0.83 mV referred to VIN at
the fast corner (schematic runs of the converter and reference alone), the same with either selection, so
self-calibration removes it. With SEL 00, converter_inl is 0.27% of span at the fast corner and 0.29% at ff, 105 C
and 1.14 V, and the channel's inl 0.72% and 0.83% there, against 0.5% and 1.5% (the converter and linearity
benches of ``make crossings`` run at those two corners alone with ``signoff sim benches/crossings.toml linearity
converter --corner fast,ff_hot_low``, design of e0169ba, 2026-12-24).

The offset difference of the two pairs is the record ``make pair-mismatch`` (``lobira/pair_mismatch.py``, 30
fixed-seed mismatch samples of the converter at tt, run on 2026-12-24 on the converter of commit 4b5bfdf, which
the merge kept unchanged). It is the VIN at which the SEL 00 twin current equals the twin current with a
reference selected, at 0.15 and 0.45 V and at -40, 27 and 105 C. At 27 C it is 354 uV on average with a sigma of
1.61 mV (from -2.47 to +3.24 mV), and its drift from -40 to 105 C has a sigma of 0.95 uV/K, at most 2.29 uV/K over
the 30 samples. The review's estimate of 13 to 20 uV/K for this term assumed a drift of 2 to 3 uV/K for each mV of
offset, and the kit's mismatch gives about a tenth of that.

The Verilog-A model takes SEL and gives ref_ready ref_ready_delay after a reference is enabled. Its references,
vref_low and vref_high at 27 C with vref_low_slope and vref_high_slope, come from a short temperature sweep of the
bandgap at each corner in the model bench, so an integrator can simulate the whole calibration sequence.

Self-calibrated drift
~~~~~~~~~~~~~~~~~~~~~

The record ``make selfcal-drift`` (``lobira/selfcal_bench.py``, design of e0169ba, run on 2026-12-24) trims each
corner's process at VIN 0.3 V, 27 C and 1.2 V, then converts VREF_LO, VIN at 0.1, 0.3 and 0.5 V and VREF_HI on the
transistor channel at -40, 27 and 105 C and 1.14, 1.2 and 1.26 V, 45 runs for each corner. Each reading is FOUT
over the last three periods before 300 us, at least 130 us after EN, where the controller's blank would have ended.
The raw reading maps FOUT to VIN by the line through the two buffers (VIN 0.1 and 0.5 V) read at 27 C and 1.2 V,
and the self-calibrated reading does the same with r. The table gives the worst slope from 27 C at 1.2 V over
-40 and 105 C, and the change from 1.14 to 1.26 V at the worst temperature, both referred to VIN. The aim was 25
uV/K over 0.1 to 0.5 V, and every point meets it, the worst being 17.1 uV/K at VIN 0.3 V at the fast process.

.. list-table::
   :header-rows: 1

   * - Process, VIN
     - Raw, uV/K
     - Self-calibrated, uV/K
     - Raw, mV/V
     - Self-calibrated, mV/V
   * - tt, 0.1 V
     - 519
     - 5.3
     - 362
     - 4.7
   * - tt, 0.3 V
     - 351
     - 11.3
     - 167
     - 6.1
   * - tt, 0.5 V
     - 184
     - 1.8
     - 193
     - 19.0
   * - ss, 0.1 V
     - 666
     - 1.8
     - 394
     - 2.3
   * - ss, 0.3 V
     - 520
     - 5.9
     - 194
     - 7.3
   * - ss, 0.5 V
     - 373
     - 5.8
     - 195
     - 5.4
   * - ff, 0.1 V
     - 342
     - 8.8
     - 338
     - 10.6
   * - ff, 0.3 V
     - 248
     - 17.1
     - 149
     - 6.0
   * - ff, 0.5 V
     - 504
     - 7.4
     - 172
     - 8.7

.. image:: plots/selfcal.png
   :width: 90%

The budget of the plan at VIN 0.5 V holds up. The references' coefficient (4.7 to 6.0 ppm/K box) gives 2.3 to 3
uV/K at 0.5 V, and the pairs' offset difference 0.95 uV/K sigma (``make pair-mismatch``). We read the rest, up to
17 uV/K at 0.3 V, as the change of the transfer's bow with temperature (the plan's INL against the 0.15 to 0.45 V
chord), which a ratio of two points cannot remove and which is largest mid-range. The supply term falls from 149 to
394 mV/V to 2.3 to 19 mV/V, so a supply that stays
put through the three conversions is as good as regulated. Ripple within a conversion is not removed. The record
ran without mismatch, so it does not hold the pairs' offset difference, which adds its own drift of about 1 uV/K
sigma.

Trim
----

The production trim measures FOUT at VIN 0.3 V, 27 C and 1.2 V, and picks the code by binary search
(``lobira/trim.py``). It finds the lowest code whose frequency is at or above 50 kHz, compares it with the code
below and keeps the closer, with a tie going to the upper code. It clamps at codes 0 and 31. A search takes five
or six measurements, because the code below the answer has always been measured on the way. On a table that is
not monotonic the search still returns the closer of one neighbouring pair around 50 kHz, which need not be the
best code of the whole range.

.. image:: plots/trim_table.png
   :width: 70%

The code table is the record ``make model-trim-table`` (the channel model at each corner's own supply and
temperature, 2026-12-23). Each step of the code is 2.4% at code 16 and at most 3.8% (fast, low codes).

Characteristics
---------------

Unless the source says otherwise, the figures are from the ``signoff run`` that a clean-clone ``.ci/run`` of
commit e0169ba made on 2026-12-24 (46 min 24 s on 8 cores), which ended ``SIGNOFF PASS`` for the channel's rows,
the assembled channel, the enable gate and each of the four drawn analog blocks. The worst value over the tt,
slow and fast corners is given. "Extracted" means that all five drawn leaf blocks are their extracted layouts,
with the bandgap, which is not drawn yet, from its schematic (off with SEL 00). The trim and sigma rows use the kit's
mismatch models with fixed seeds. Rows of the model that are marked ``make model-...`` ran before the blocks were
drawn (see Records).

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - Value
     - Limit
     - Source
   * - FOUT, untrimmed
     - VIN 0.3 V, code 16, tt
     - 51.38 kHz
     - 47.5 to 52.5 kHz
     - extracted
   * - FOUT spread before trim
     - VIN 0.3 V, code 16, tt, 30 samples
     - 2.54% sigma/mean
     - at most 6%
     - extracted
   * - FOUT error after trim
     - VIN 0.3 V, 27 C, 1.2 V, 12 samples at each corner
     - -1.43 to +1.07%
     - within 2%
     - extracted
   * - FOUT error after trim, 1,000 samples
     - same, at each corner
     - -2.08 to +1.51%, 1 sample of 3,000 outside 2% (slow)
     - within 2%
     - model, ``make model-trim``
   * - Trimmed drift at VIN 0.3 V
     - -40 to 105 C, 1.14 to 1.26 V
     - 5.39% (slow)
     - at most 12% (8% stretch)
     - extracted
   * - Trimmed drift at VIN 0.1 V
     - same
     - 10.36% (slow)
     -
     - model, ``make model-drift``
   * - Trimmed drift at VIN 0.5 V
     - same
     - 3.64% (slow)
     -
     - model, ``make model-drift``
   * - INL
     - VIN 0.1 to 0.5 V, code 16
     - 0.72% of span (fast)
     - at most 1.5%
     - extracted
   * - FOUT ceiling
     - VIN up to the supply
     - 115.4 kHz (fast)
     - at most 250 kHz
     - extracted
   * - COUNT error
     - WINDOW 0, against FOUT of the same run
     - 0.81 LSB (slow)
     - within 1 LSB
     - extracted, with the controller in co-simulation
   * - VALID margin
     - VALID after the first period within 1% of the settled one
     - 1126 us (slow)
     - at least 0
     - extracted, with the controller in co-simulation
   * - Wake-up
     - end of the second FOUT period after EN, VIN 0.3 V
     - 55.2 us (slow), second period within 0.03% of settled
     - at most 100 us, within 1%
     - extracted
   * - Active power
     - VIN 0.5 V, tt
     - 7.27 uW
     - at most 10 uW
     - extracted
   * - Active power
     - VIN 0.5 V, every corner, the larger of SEL 00 and SEL 10
     - 9.62 uW (fast, SEL 10; 9.45 uW with SEL 00)
     - at most 10 uW (own row)
     - extracted
   * - Power-down current
     - EN low, TRIM high at VDDA, fast, 1.26 V, 105 C
     - 76.2 nA
     - at most 100 nA
     - extracted
   * - Power-down current
     - EN low, tt and slow
     - 2.76 nA
     - at most 5 nA
     - extracted
   * - Converter loop phase margin
     - VIN 0.1, 0.3 and 0.5 V
     - 67.0 deg (fast, VIN 0.1 V)
     - at least 60 deg
     - extracted
   * - Reference settling
     - EN step and supply ramp
     - 14.2 us (slow)
     - at most 20 us
     - extracted
   * - Trim span
     - code 16 to 0, and 16 to 31
     - -38.09%, +35.70%
     - at least 35% each way
     - extracted
   * - Model against transistors
     - VIN 0.3 V, code 16
     - -0.037 to -0.017%
     - within 3%
     - model and extracted
   * - Reciprocal COUNT against FOUT/2 Hz
     - MODE 11, WINDOW 0, VIN 0.3 V, code 16
     - -0.069 to +0.052%
     - within 0.5% (own row)
     - extracted, with the controller in co-simulation
   * - Supply current asleep, EN high
     - MODE 11 after VALID, tt and slow / fast
     - 2.39 nA / 76.4 nA
     - at most 5 nA / 100 nA (own rows)
     - extracted, with the controller in co-simulation
   * - Conversion gain
     - VIN 0.3 V, code 16
     - 54.5 (tt), 52.9 (slow), 57.8 (fast) Hz/mV
     -
     - model bench, from extracted block runs (converter and mirror drawn, run of d1c8ed3)
   * - Offset
     - FOUT extrapolated to VIN 0, code 16
     - 34.8 (tt), 23.1 (slow), 45.5 (fast) kHz
     -
     - model bench, from extracted block runs (converter and mirror drawn, run of d1c8ed3)

In the electrode's terms
------------------------

An electrode user reads drift and loading in mV at the input rather than in percent of FOUT. The figures below
come from two records on the fully extracted channel, ``make electrode`` (``lobira/electrode_bench.py``), run on
2026-12-23 at commit 37b42fb (the runners of commit 9a94687).

**VIN pin current.** VIN touches only the gate of the converter's input pair, so the electrode sees that gate's
tunnelling current. The bench runs the channel with the ring parked (run low), EN high or held low, and averages
the current out of the electrode between 0.5 and 1 ms, when the 10 MOhm and 5 pF input has long settled. Positive
current flows into the pin.

.. list-table::
   :header-rows: 1

   * - Corner
     - EN high
     - EN low
   * - tt
     - -1.15 pA
     - +0.34 pA
   * - slow
     - -0.28 pA
     - +0.13 pA
   * - fast
     - -4.33 pA
     - +1.76 pA

With EN high the pin sources up to 4.3 pA, which drops 43 uV across a 10 MOhm electrode (0.12 counts of WINDOW 3
at fast), a fixed offset that a two-buffer calibration takes out.

**Settling at the window.** EN moves VIN by the change of the input pair's gate charge, and the controller's run
edges also couple into VIN through the channel's wiring. The controller raises run for the blank, drops it for
the restart and raises it again as the window opens, so with a 10 MOhm electrode VIN has not settled to a tenth
of a count of WINDOW 3 when the window opens. The residual decays with the electrode's 50 us time constant, and
its effect on a count is far below one count.

**Drift referred to VIN.** Each corner's part is trimmed at 27 C and 1.2 V, and then converts VIN 0.1, 0.3 and
0.5 V at -40, 27 and 105 C by 1.14, 1.2 and 1.26 V. The changes of FOUT are divided by the part's end-point gain
at 27 C and 1.2 V. The temperature coefficient is the end-point slope from -40 to 105 C at 1.2 V, and the supply
sensitivity is the largest end-point slope from 1.14 to 1.26 V of the three temperatures.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Gain
     - Temperature coefficient at VIN 0.1 / 0.3 / 0.5 V
     - Supply sensitivity at VIN 0.1 / 0.3 / 0.5 V
   * - tt
     - 15
     - 53.6 Hz/mV
     - 0.46 / 0.27 / 0.09 mV/K
     - 362 / 167 / -194 mV/V
   * - slow
     - 25
     - 58.0 Hz/mV
     - 0.64 / 0.48 / 0.32 mV/K
     - 393 / 194 / -195 mV/V
   * - fast
     - 6
     - 48.9 Hz/mV
     - 0.19 / -0.06 / -0.29 mV/K
     - 337 / 149 / -173 mV/V

Referred to VIN, the trimmed channel moves by up to 0.64 mV/K and 0.39 V/V. The drift is not the same at every
input, because icomp's offset, the converter's gain and the ring move apart, and the largest supply slope at VIN
0.5 V has the opposite sign to those at 0.1 and 0.3 V. Readings that
need better than a few mV over temperature need a calibration against known inputs through the same path.

Transfer, resolution and noise
------------------------------

FOUT rises linearly with VIN, from about 40 kHz at 0.1 V to 62 kHz at 0.5 V at code 16 and tt. The offset is
icomp, the compensation current that joins the signal at the mirror's second stage, so FOUT at VIN 0 would be
about two thirds of FOUT at 0.3 V. The trim scales gain and offset together.

.. image:: plots/transfer.png
   :width: 70%

The points are the linearity bench of the sign-off run above (extracted) and the lines the record ``make
model-transfer`` (10 mV steps, 2026-12-23), whose end-point INL is 0.15 to 0.26% against the transistors' 0.30
to 0.68%. The model's three-point bows follow the curve less closely than the transistors, so the model is not
used for INL.

The model carries one mismatch factor, so gain and offset spread together with FOUT (3.32% sigma before trim),
and the trim at VIN 0.3 V takes the spread out of both. Over temperature and supply the trimmed gain and offset
move in opposite directions, as the drift record at VIN 0.1, 0.3 and 0.5 V shows (``make model-drift``,
2026-12-23, trimmed at 27 C and 1.2 V).

.. list-table::
   :header-rows: 1

   * - Corner
     - Trim code
     - Gain at 27 C, 1.2 V
     - Gain change over -40 to 105 C, 1.14 to 1.26 V
     - Offset at 27 C, 1.2 V
     - Offset change
   * - tt
     - 15
     - 53.3 Hz/mV
     - -10.2 to +11.6%
     - 34.0 kHz
     - -10.7 to +7.2%
   * - slow
     - 25
     - 57.5 Hz/mV
     - -10.0 to +11.1%
     - 32.6 kHz
     - -14.2 to +11.5%
   * - fast
     - 7
     - 49.9 Hz/mV
     - -8.9 to +12.1%
     - 35.8 kHz
     - -7.7 to +2.7%

The worst drift of the trimmed FOUT is at VIN 0.1 V, -40 C and 1.14 V at every corner, where the gain is
highest and the offset lowest.

.. image:: plots/drift.png
   :width: 70%

The drift plot is the drift bench of the sign-off run (extracted, trimmed at 27 C and 1.2 V, VIN 0.3 V).

One count of the shortest window is worth about 18 mV of VIN, so the longer windows are the ones for
measurement. The resolution below uses the trimmed gains of the table above.

.. list-table::
   :header-rows: 1

   * - WINDOW
     - Gate time
     - COUNT at 50 kHz
     - Resolution
     - Count noise (estimate)
   * - 0
     - 1.024 ms
     - 51
     - 17.0 to 19.6 mV a count
     - 0.018 counts rms (0.021 slow)
   * - 1
     - 4.096 ms
     - 205
     - 4.2 to 4.9 mV a count
     - 0.065 counts rms (0.078 slow)
   * - 2
     - 16.384 ms
     - 819
     - 1.06 to 1.22 mV a count
     - 0.24 counts rms (0.29 slow)
   * - 3
     - 65.536 ms
     - 3277
     - 0.27 to 0.31 mV a count
     - 0.87 counts rms (1.04 slow)

The count noise is an estimate. ngspice has no periodic noise analysis and its devices are silent in a
transient, so the record ``make noise`` (``benches/noise.sp``, 2026-12-23, extracted converter and mirror) runs
.noise on the channel with the ring parked. It takes the noise of the ring's bias current, which the mirror
delivers, with the ring's own diode as load, and ``lobira/count_noise.py`` passes it through the window's
averaging (a sinc response) and scales it to counts at 50 kHz. The spectrum runs from 0.01 Hz to 1 MHz.
Flicker noise of the mirror and converter dominates, so the figure grows as the band reaches lower and holds for
readings up to about 100 s apart. The ring's own jitter and the controller are not in it. The kit's rppd
resistor makes thermal noise in .noise (a 5.2 kOhm test strip gave 9.29 nV/sqrt(Hz), which is 4kTR).

Energy of one conversion
------------------------

The analog supply takes 5.0 uA (6.0 uW) at VIN 0.3 V and tt once awake (``make wave``), and 8.14 uW at VIN 0.5 V
(the active_power row). With EN dropped at VALID, one conversion at VIN 0.3 V costs the analog supply:

.. list-table::
   :header-rows: 1

   * - WINDOW
     - EN to VALID
     - Energy at VIN 0.3 V
     - Energy at VIN 0.5 V
   * - 0
     - 1.16 ms
     - 7.0 nJ
     - 9.4 nJ
   * - 1
     - 4.23 ms
     - 25 nJ
     - 34 nJ
   * - 2
     - 16.5 ms
     - 100 nJ
     - 134 nJ
   * - 3
     - 65.7 ms
     - 0.40 uJ
     - 0.53 uJ

The controller's supply is not simulated and not included.

Channel model
-------------

``model/lobira_channel.va`` is a Verilog-A model of the channel with the ports of ``lobira_channel``, compiled
with OpenVAF (``make model``) for ngspice's OSDI interface. It follows the signal path:

- The twin current is converter_gain times VIN plus converter_offset, with a small bow fitted to the converter's
  value at 0.3 V.
- The ring current is G(code) times (stage1_ratio times the twin current plus icomp), where G(code) is the
  stage-2 gain of the fixed units plus each trim bit that is set, and icomp falls slightly with VIN.
- FOUT's frequency is a line with a bow through the ring's frequency at three currents, times
  (1 + spread times sample) for mismatch.
- The phase is integrated on an internal node and held at zero while run is low, and FOUT is a tanh of the
  sine of the phase. The model has no timer or event, because OpenVAF compiles continuous-time models only.

The ``model`` bench (``lobira/model_bench.py``) takes every parameter from block runs at the corner, through the
same netlists as the other benches: the converter and icomp in one DC deck with the blocks wired as in the
channel, the mirror at codes 0, 1, 2, 4, 8 and 16 with the parked oscillator as load, and the ring at its
expected current and 30% either side. It then runs the model and the transistor channel at VIN 0.3 V and code
16. spread is the untrimmed sigma of 3.32% from the sign-off run of commit 6725c14.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model
     - Transistors
     - Error
     - icomp at 0.3 V
   * - tt
     - 51.146 kHz
     - 51.139 kHz
     - +0.012%
     - 402.8 nA
   * - slow
     - 39.001 kHz
     - 38.999 kHz
     - +0.005%
     - 253.2 nA
   * - fast
     - 62.843 kHz
     - 62.839 kHz
     - +0.007%
     - 592.6 nA

The records too long for CI run on the model, each with its parameters from its own block runs (make targets
``model-trim``, ``model-transfer``, ``model-trim-table`` and ``model-drift``, ``benches/records.toml``, all run on
2026-12-23 at commit e9d4f6f, whose circuits are those of the sign-off run). The 1,000-sample trim evaluates each
sample as the model's code table times its mismatch factor, which is the model's own equation, and runs five
samples a corner through ngspice as a check (same codes, within 0.0007%).

.. list-table::
   :header-rows: 1

   * - Record
     - tt
     - slow
     - fast
   * - Trimmed error, 1,000 samples
     - -1.27 to +1.23%
     - -2.08 to +0.99%, 1 outside 2%
     - -1.51 to +1.51%
   * - Codes chosen
     - 10 to 21
     - 19 to 31
     - 3 to 11
   * - Code 0 and code 31 at VIN 0.3 V
     - 32.29 and 68.74 kHz
     - 24.46 and 52.53 kHz
     - 39.40 and 84.93 kHz
   * - Largest code step
     - 3.66%
     - 3.73%
     - 3.79%
   * - INL at 10 mV steps
     - 0.19%
     - 0.15%
     - 0.26%
   * - Trimmed drift at VIN 0.1, 0.3, 0.5 V
     - 7.70, 3.59, 1.63%
     - 10.36, 5.41, 3.64%
     - 5.27, 1.90, 3.04%

The slow sample outside 2% was drawn at -3.55 sigma and needed more than code 31. At slow code 31 lifts FOUT by
34.7% over code 16, less than the mirror current's 35.7%, because the ring's frequency is not quite proportional
to its current. At 3 sigma the trim still reaches 50 kHz at every corner.

Controller
----------

The controller (``rtl/lobira_controller.sv``) goes through the kit's stock OpenROAD flow by one script,
``flow/run_flow.py``, with the slow and fast Liberty views of the standard cells. The script then times the
routed block at each corner on its own with a 5% derate (``set_timing_derate -early 0.95 -late 1.05``). FOUT,
EN and ready are asynchronous and have a 10 ns bound to their first flop. The kit's slow view (1.08 V, 125 C)
and fast view (1.32 V, -40 C) lie outside the macro's range, so both are on the safe side.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Die
     - 170 x 170 um (28,900 um2)
   * - Cells (without fill)
     - 1014
   * - Routing and antenna violations
     - 0
   * - Worst slack, slow
     - 0.404 ns (hold), setup 9.21 ns
   * - Worst slack, fast
     - 0.137 ns (hold), setup 9.71 ns

The logic bench (``lobira/logic_bench.py``) runs the controller in d_cosim around the channel model in ngspice,
with CLK, EN and WINDOW through 1 kOhm and VIN through the 10 MOhm electrode. A SystemVerilog checker compiled
into the same Icarus image checks 32 conversions around the model, one more with a bandgap that never starts, and
30 on a bench ring in Icarus (757 checks in the sign-off run of e0169ba, none failed). In MODE 00 it checks COUNT against
FOUT's measured frequency times each of the four windows, VALID only after the blank and with COUNT final,
WINDOW changes that wait for the next conversion, EN cut in the middle of a window and a new conversion after
it, and VIN stepped by 0.5 mV across the step of COUNT from 51 to 52, where COUNT never falls. In the other
modes it checks the reciprocal COUNT within one step of FOUT/2 Hz at 40, 50 and 100 kHz and every WINDOW, VIN in
0.25 mV steps across a reciprocal step with COUNT never falling, FOUT held low and held high at every WINDOW
(VALID at the timeout with COUNT 0), FOUT stepped from 7.0 to 8.6 kHz through the timeout with COUNT never
falling, sleep raised at VALID with COUNT held while ready falls and cleared by EN, and MODE changed during a
conversion taking effect at the next one. With a reference selected it checks SEL held from reset release when
changed in the blank, in the reference wait and in the middle of the timed span, the blank opening only after
ref_ready (the model's bandgap raises it 20 us after its enable), COUNT equal to a clean conversion of VREF_LO
or VREF_HI, SEL 11 converting VIN, and, with a bandgap that never starts, its enable held high and VALID never
rising. The bench ring gives the frequencies that the model does not reach. Saturation at
65535 cannot be reached from the pins, so an Icarus run (``benches/logic_saturation.sv``) sets the internal tally
200 below it and checks that COUNT stops at 65535. The reset test (``benches/reset_tb.sv``) holds reset with EN
low or with ready low and each other input, MODE among them, at 0, 1 or x, with CLK held or running (648 cases).
SEL and ref_ready take 0, 1 or x in step with WINDOW, MODE and FOUT, so that every pair of their levels meets every
level of EN, ready, MODE and CLK, because the full product of all inputs would be 5,832 controllers, which Icarus
could not elaborate in 14 minutes. The test finds no unknown or floating output, sleep and the sampled SEL among
them, from reset through a conversion. A controller whose
flops power up at random with EN high can start asleep, and then only EN low releases it, so the test applies EN
low after the supply ramp and prints the 216 power-up cases without it (``power_up_unknown``) as a listed miss.
``verilator --lint-only -Wall`` finds no warning in the RTL (a pytest test).

Planted faults
--------------

Each fault is a patch that a sign-off run applies to a copy of the project (``tests/faults/``). All eight were
caught in the clean-clone sign-off run of e0169ba (2026-12-24).

.. list-table::
   :header-rows: 1

   * - Fault
     - Caught by
   * - A trim unit wired to the wrong bit in the mirror's layout
     - LVS of the mirror
   * - Trim bit 3 one unit short in the mirror's schematic and layout
     - trim_span_high, 33.32% at slow
   * - The converter's limit device one unit short
     - converter_inl, 63.4% at slow
   * - Stage 3's ring capacitor drawn a third of its size, which moves the model's ring frequency and FOUT by
       about +11.7%
     - main_typical, 57.31 kHz
   * - One ring capacitor wired to the wrong stage in the oscillator's layout
     - LVS of the oscillator
   * - VALID raised two cycles before COUNT is loaded
     - logic_bench, 41 failures
   * - The reciprocal span timed to the P-th FOUT rise instead of the (P+1)-th
     - logic_bench, 74 failures
   * - The bandgap's junctions at 1:4 instead of 1:8
     - bandgap_tc_hi, 627 ppm/K at slow

How the blocks were sized
-------------------------

The converter forces VIN across 300 kOhm with a PMOS-input OTA that drives an NMOS transconductor into a PMOS
diode, mirrored 1:4 onto the pass device and 1:4 onto the twin. The OTA cannot drive the pass gate itself,
because its output stays below the pair's common source. The OTA's tail runs in weak inversion from its own 8u/2u
diode, fed by a copy of the limit diode, because a vbp unit needs about 40 mV more Vds and VIN 0.5 V at 1.14 V
leaves the tail little room. A standing current of about 40 nA through the transconductor keeps the OTA output
clear of its load's saturation at VIN 0.1 V when fast and hot. A 100 kOhm rppd in the transconductor's source
halves the loop gain for stability, and four NMOS fed from one vbp unit cap the current near 1 uA, so FOUT stays
under a quarter of CLK for any VIN up to the supply. The loop's dominant pole is a 5 pF cap_cmim at the OTA
output, drawn as four 29 um squares because the kit's Magic generator stops at 30 um a side.

The mirror's stage 1 is a cascoded 24:5 NMOS mirror of 1u/12u units. Stage 2 is 176 PMOS diode units against 26
fixed units plus binary bits of 1 to 16 units, all 1u/5u. With EN low a minimum NMOS empties the units' common
drain node, because the charge that the off units leave there would otherwise jump into the ring's bias diode
when the output switches close, and give a FOUT pulse at wake-up. Units that share all four nets are drawn in the
netlist as one device with one finger for each unit. The kit's mismatch scales with the total gate area and each
finger keeps the unit's width, so the spread and the ratio are those of the units, and the channel simulates
several times faster than with one instance a unit.

icomp differs from the first plan. The ring at fixed current falls about 1.0% for each 1% of VDDA but moves only
about -0.075%/K at tt, so a PTAT part was not needed. icomp is a replica of the ring's switch pair alone (the
mirror's stage-2 diode, an NMOS diode of 1u/7u and a 1.3 MOhm rppd across the supply), about 0.40 uA at tt,
and its current rises about 1.6% for each 1% of VDDA. The NMOS diode's length balances the temperature slope of
the slow corner against that of the fast corner.

The ring's stages are parked with EN low or run low. With EN low every stage is held low so that no switch gate
sits across the supply, which keeps the gate leakage at tt near 1 nA. When run rises the stage that feeds the
output stage is released first.

Layout
------

All five channel blocks (the four analog blocks and the enable gate) are drawn in Magic, one script each under ``layout/``, from the kit's device generators wired with
straight metal, and ``layout/lobira_channel.tcl`` places them side by side as subcells. Each block has a sign-off
configuration of its own with zero DRC errors, an LVS match and one row on the block alone, and the assembled
channel has one with DRC, LVS, an abstract LEF and three rows on its whole extraction. Every transistor row of
``signoff/lobira.toml`` simulates the channel views of the five blocks: Magic's extraction of each block,
flattened first, with every capacitance, the parallel units of each group folded into one multi-finger device,
series resistor segments merged into the resistor they stand for, and pre_layout=0 on every device. The areas and
own rows below are from the clean-clone ``.ci/run`` of commit e0169ba (2026-12-24). The self-calibration bandgap
is a schematic and is drawn later.

.. list-table::
   :header-rows: 1

   * - Block
     - Area
     - Matching
     - Own row
   * - Reference
     - 14,444 um2
     - The 1:4 core as D m2 m2 m1 m2 m2 D. xm3 and xm4 are two vbp units in series each, their upper and lower
       units in the order A B B A. The core rppd is 32 segments of 51.875 um with a dummy
       strip at each end, and the comparator and replica resistors are 24 and 50 equal segments. Since the power work
       the core runs at half a vbp unit a branch, with half-width xm1 and xm2 and the core resistor doubled.
     - vbp unit current within 1% of final after an EN step from cold, 5.31 to 14.08 us (at most 20 us)
   * - Converter
     - 25,407 um2
     - The VIN pair and the reference pair as eight 1u/2u units, A B C D D C B A with a dummy at each end (VIN
       device, its x device, reference device, its x device), the tail switches beside them, and the thick-oxide
       drain switches and holds grouped in the bottom row 1 um from the thin devices. Diode, pass and twin units in one row as T P T P D P T P T. The 300 kOhm
       rppd is 12 straight segments of 96.5 um and the 100 kOhm one 4 of 96.25 um, each with a shorted dummy strip
       at both ends. The four capacitor squares form a 2 x 2 array.
     - Twin current INL over VIN 0.1 to 0.5 V with SEL 00, 0.27 to 0.32% of span (at most 0.5%)
   * - Mirror
     - 17,973 um2
     - Stage 1 in three rows of 10, 9 and 10 units about one centroid, the five output units at the centre and
       in two point-symmetric pairs. Stage 2 is a 9 x 27 array, point-symmetric about bit 0 at its centre, the
       groups spread over one half by weighted round robin and mirrored into the other, spares as shorted dummies.
     - Output against input current at code 16, 0.0499 to 0.0532 (0.045 to 0.055), and the area (at most 25,000 um2)
   * - Oscillator
     - 8,482 um2
     - Five identical stage columns at an 18 um pitch in the order 3 2 4 1 5, so that every ring link spans at
       most two pitches, each with its own 14.85 um capacitor square. The ring tracks are drawn to equal length.
       The bias diodes stand beside the stage-3 source and sink that they copy.
     - FOUT at a fixed 140 nA, 44.98 to 51.49 kHz (41.5 to 52.5 kHz)
   * - Enable gate
     - 1,229 um2
     - An inverter on EN into a NOR with sleep, with 0.3 um PMOS for low leakage when hot, and the reference decode
       (two NAND3 into a NAND for ref_en, an inverter for ref_hi), 28 devices with a track for every net.
     - Slowest of its four edges into the channel's enable load, 5.53 to 6.89 ns (at most 20 ns), and ref_en and
       ref_hi within 0.011 mV of their rails for every SEL (at most 100 mV)
   * - Channel
     - 120,990 um2
     - The blocks stand in one row, the enable gate first, the reference, the oscillator and the gate upside down,
       and each port rises on its own layer out of its block to a Metal5 track of its net above the row. The
       eighteen pins, the bandgap's VREF_LO, VREF_HI and ref_en among them, are labelled on those tracks at the
       left edge.
     - FOUT at VIN 0.3 V and code 16, 51.43 kHz at tt (47.5 to 52.5 kHz), 39.27 and 63.13 kHz at slow and fast (within 3% of 39.245 and 63.044 kHz)

.. image:: plots/lobira_channel_layout.png
   :width: 100%

.. image:: plots/lobira_reference_layout.png
   :width: 60%

.. image:: plots/lobira_converter_layout.png
   :width: 100%

.. image:: plots/lobira_mirror_layout.png
   :width: 100%

.. image:: plots/lobira_oscillator_layout.png
   :width: 60%

The pictures are made by ``make pictures`` (``doc/plots/layout_picture.py``, KLayout) from the GDS that Magic
writes of each layout. The drawn wiring moved the ring the most: each ring node carries about 18 fF against the
3 fF estimate, which lowered FOUT at code 16 by 2.8%, so the ring capacitors went from 15.1 to 14.85 um square to
bring code 16 back near 51.5 kHz at typical. The channel's own wiring moves FOUT by less than 0.2% at every
corner (drawn channel against the leaf-extracted one).

Crossings
---------

After the power work of 2026-12-24 (lower converter bias, reference core at half a unit a branch, before the
enable gate joined the channel), the power, loop and start-up benches ran again at the three corners and the five
crossings (``signoff sim benches/crossings.toml power``, ``loop`` and ``startup`` with ``--samples 0``, design of
commit 7b4952b). Active power at VIN 0.5 V is now 5.76 to 9.33 uW, worst at the fast corner, and at most
8.78 uW at the crossings (ss, 105 C, 1.26 V). The worst loop phase margin is 67.1 deg (ff, -40 C, 1.14 V, cap
bcs), the worst converter headroom 83.9 mV (ff, 105 C, 1.14 V, VIN 0.1 V), and the reference settles within
14.3 us (slow). The other benches were not run again at the crossings with this design, and the paragraphs below
are the earlier records.

``make crossings`` ran again on the fully drawn channel on 2026-12-23 (runners of commit 37b42fb, design of
9a94687, KLU), at the three locked corners and the five crossings. That run was not clean. The mirror bench stopped with
"timestep too small" in its code-31 run at ff, -40 C, 1.14 V with wcs resistors and bcs capacitors, so the trim
spans were not measured there, and the untrimmed bench was not measured at slow, where its 190 us run ends
before the eighth FOUT edge. Both stand in ``signoff/pending``. The
worst figures were: reference settling 8.86 us (slow), loop phase margin 62.6 deg (ff, -40 C, 1.14 V, cap bcs,
VIN 0.1 V), converter headroom 83.8 mV (ff, 105 C, 1.14 V), trim spans 38.08% and 35.70%, COUNT error 0.82 LSB
(slow), power-down current 62.2 nA (fast), INL 0.81% of span (ff, 105 C, 1.14 V), no FOUT reversal, highest FOUT
115.7 kHz (fast), and FOUT at code 16 from 39.24 kHz (slow) to 63.07 kHz (fast). Active power at VIN 0.5 V was
10.80 uW at the fast corner and 10.02 uW at ss, 105 C, 1.26 V, above 10 uW, a limit that the specification sets
at typical alone. The table below is the earlier record, with only the converter and the mirror drawn. Each block's short bench was run once outside CI at the crossings
of the specification's ranges, on the extracted converter and mirror, by ``make crossings`` (``benches/crossings.toml``), all on 2026-12-23. The loop and
start-up rows are from the run that started at 05:13 UTC, the channel, mirror and power-down rows from the rerun
at 06:15 UTC after the channel benches went back to an ideal supply, and the linearity, untrimmed and power rows
from the reruns after those benches went to 20 ns steps (from 09:50 UTC). The locked corners are in the
Characteristics table. The loop crossing is ff at -40 C with cap bcs, which gave the least phase margin of the
three processes.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff, -40 C, 1.14 V, wcs
     - ss, 105 C, 1.26 V, bcs
     - ff, 105 C, 1.14 V, wcs
     - ss, -40 C, 1.14 V, bcs
     - ff, -40 C, 1.14 V, cap bcs
   * - Reference settling (us)
     - 6.90
     - 4.39
     - 4.89
     - 5.39
     - 5.99
   * - Loop phase margin, worst of VIN 0.1, 0.3, 0.5 V (deg)
     - 67.0
     - 66.7
     - 67.9
     - 68.1
     - 62.8
   * - Converter headroom, worst (mV)
     - 141.6
     - 109.6
     - 83.8
     - 87.1
     - 141.6
   * - Trim span low and high (%)
     - 38.09, 35.71
     - 38.08, 35.70
     - 38.12, 36.03
     - 38.09, 35.70
     - 38.09, 35.71
   * - FOUT at code 16 (kHz)
     - 44.89
     - 59.73
     - 45.44
     - 54.79
     - 52.61
   * - COUNT error (LSB)
     - 0.05
     - 0.86
     - 0.42
     - 0.89
     - 0.13
   * - Supply current with EN low (nA)
     - 1.98
     - 10.59
     - 58.35
     - 0.34
     - 1.98
   * - INL (% of span)
     - 0.29
     - 0.39
     - 0.80
     - 0.45
     - 0.29
   * - FOUT reversals up to VIN at the supply
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Highest FOUT (kHz)
     - 75.2
     - 109.6
     - 79.1
     - 92.8
     - 88.3
   * - Active power at VIN 0.5 V (uW)
     - 6.75
     - 10.01
     - 7.77
     - 7.64
     - 6.76

In this earlier record every bench measured every row at every crossing. The active power of 10.01 uW at ss, 105 C and 1.26 V (and 10.77 uW at
the fast corner) is above 10 uW, a limit that the specification sets at the typical corner alone.

Records
-------

These transistor records are too long for CI and are kept as make targets. Those below ran on 2026-12-23 with all
four blocks extracted, on the runners of commit 37b42fb (the design of commit 9a94687), with KLU. The model's
records are in the Channel model section and ran before the reference and the oscillator were drawn.

Trimmed drift over the mismatch samples (``make drift-samples``, the same 12 fixed-seed samples at each corner as
the trimmed_error row): each sample is trimmed at 27 C and 1.2 V and then run at -40, 27 and 105 C by 1.14, 1.2
and 1.26 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - Codes
     - Worst drift of the 12 samples
     - Best
     - Limit
   * - tt
     - 12 to 16
     - 4.29%
     - 1.87%
     - at most 12% (8% stretch)
   * - slow
     - 22 to 26
     - 6.10%
     - 3.74%
     - at most 12% (8% stretch)
   * - fast
     - 4 to 7
     - 3.32%
     - 1.72%
     - at most 12% (8% stretch)

The worst point is at -40 C and 1.14 V for every tt and slow sample. The spread about the nominal drift is about
0.65% sigma.

Wake-up at VIN 0.1 V (``make wake-low``), where the ring runs slowest:

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - First edge after EN
     - Second period against settled
     - End of the second period
     - Settled FOUT
   * - tt
     - 15
     - 13.9 us
     - -0.006%
     - 60.4 us
     - 39.55 kHz
   * - slow
     - 25
     - 18.0 us
     - -0.011%
     - 70.4 us
     - 34.60 kHz
   * - fast
     - 6
     - 15.8 us
     - -0.004%
     - 61.7 us
     - 40.25 kHz

The wake-up rows' 1% and 100 us hold at VIN 0.1 V too, at every corner. The noise record (``make noise``) runs
on Sparse 1.3, because KLU has no noise analysis, and gave 146.6 nA of ring current at tt and a count sigma of
0.018, 0.065, 0.24 and 0.87 counts for WINDOW 0 to 3 (run of 2026-12-23 at tt only).

Known limitations
-----------------

- The trim span above code 16 is 35.7% at tt and slow, close to the 35% row, because 15 of 42 units is 35.7%
  by construction. Only the unit counts can add room, and 25 fixed units instead of 26 would give 36.6% but make
  the step at code 0 one unit in 25 (4.0%), the largest step the trim plan allows, so the counts stay.
- Above the input range the OTA's tail runs out of room (from VIN 0.86 V), and its output creeps for the whole
  run of a linearity point, so the FOUT ceiling is read below its settled value (about 6% when the runs lasted 240 us). That still leaves
  more than half of the 250 kHz limit unused.
- The channel model carries one mismatch factor for FOUT. It has no spread of the single trim steps, and its
  three-point bows give about half the transistors' INL.
- The logic bench runs the channel model at its default parameters, about 50 kHz at VIN 0.3 V, and a bench ring
  in Icarus for the frequencies that the model does not reach.
- Flops that power up at random with EN high can start asleep, and only EN low then releases the controller.
  EN must therefore be held low until both supplies are up. A power-on reset on VDDD would remove the need.
- The converter's smallest Vds margin is 82.9 mV at ff, 105 C, 1.14 V and VIN 0.1 V, under the 100 mV aimed for.
- The self-calibration bandgap is a schematic. Its layout, and with it the common-centroid junction array and the
  extracted view, come later, so every row of the whole channel is judged with it unextracted.
- The bandgap's ready rises when its junction conducts, which at the fast corner and 105 C is at 42% of the
  working VREF_HI. The reference settles 4 us later, well inside the 128-cycle blank that follows ready.
- A bandgap that never starts leaves VALID low for good, so the host needs a timeout of its own for reference
  conversions.
- The CI run takes 261.6 CPU-minutes, over the project's 200 (see the README).
- The controller's supply is not simulated, so the energy figures are those of the analog blocks.
- EN must be held low until both supplies are within range (see Operating conditions).
