Design review
=============

The plan was reviewed before design work by reading and arithmetic against the requirements, and every finding
below was worked into the architecture before the first circuit. The table keeps each finding with the bench, row
or test that now covers it. Where that bench does not exist yet, the row says so plainly and the item stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A five-transistor OTA cannot drive the pass gate, because its output stays below the pair's common source
       (about 0.55 V at VIN 0.1 V) while the pass gate needs 0.75 to 0.9 V. FOUT at 0.3 V comes out several times
       too high at the fast corner.
     - high
     - The OTA drives an NMOS transconductor into a PMOS diode, mirrored 1:4 onto the pass device and the twin.
     - Loop bench prints ``min_margin_mv``, the smallest converter headroom at VIN 0.1 and 0.5 V. Rows
       trimmed_error, inl and main_corners at the fast corner.
   * - 2
     - Drift compensation four times too small. With icomp at half the signal, trimmed FOUT moves -13% at 105 C,
       1.26 V and +18% at -40 C, 1.14 V.
     - high
     - icomp is about 65% of the ring current, sunk at the stage-2 input so that the trim scales it, with a PTAT
       part and a swing-replica part. Ring current about 140 nA, stage load about 360 fF.
     - The oscillator design deck ``benches/oscillator.sp`` at the four extremes at fixed current, run by hand
       while sizing icomp (its slopes are in ``doc/datasheet.rst``). Rows drift and drift_tight, met at every
       corner in the first full run (5.4% worst, at slow).
   * - 3
     - The ring gets a dead band at the slow corner once Vsg + Vgs and the starving drops exceed VDDA, so INL bends
       to 2.5 to 3%.
     - medium
     - Wide switches deep in weak inversion, keeping that sum under 0.85 V at slow.
     - Oscillator bench at slow. Rows inl and drift at the slow corner.
   * - 4
     - A window started on a synchronised FOUT edge still depends on FOUT's phase to CLK, so COUNT can fall for a
       higher VIN (52 at 50.740 kHz against 51 at 50.770 kHz).
     - medium
     - The controller restarts the ring (run) on the CLK edge that opens the window.
     - Controller tests in ``tests/test_controller.py``. The logic bench steps VIN by 0.5 mV across the COUNT
       step from 51 to 52 and checks that COUNT never falls (row logic_bench). Rows monotonic and main_corners.
   * - 5
     - VIN near VDDA turns the pass device and the twin fully on, FOUT reaches the MHz range and the 1 MHz
       synchroniser aliases it to a low count.
     - high
     - A limit device in the transconductor's source caps the converter current.
     - Linearity bench points up to VDDA. Rows monotonic and fout_ceiling.
   * - 6
     - Stage-2 units in strong inversion need L over 100 um and 44 pF of gate, which takes 85 us to settle after
       EN.
     - high
     - Stage-2 units in weak or moderate inversion, W of 1 um and L of 4 to 5 um.
     - Mirror bench prints ``settle_us``. Rows wake_settle and wake_time.
   * - 7
     - No power-on reset. With EN tied high during a supply ramp the controller starts anywhere and VALID can
       come up with a random COUNT.
     - high
     - The reference gives ready, and the controller resets on EN low or ready low. Case R2-1 below limits
       what ready can do on a supply ramp.
     - Startup bench, supply ramp with EN high, prints ``ready_vdd`` and ``ready_current_pct``. The reset test
       (row logic_reset) holds reset with EN low or with ready low and every other input at 0, 1 or x, and
       finds no unknown output. Controller tests start from reset with ready low.
   * - 8
     - Holding EN low from the start never exercises clearing COUNT or stopping a high FOUT, and a 15 nA bias
       left on hides under the fast corner's leakage.
     - medium
     - A conversion runs to VALID, then EN falls while FOUT is high. A 5 nA row at tt and slow.
     - Powerdown bench. Rows enable_low_fout, enable_low_count, enable_low_bias and powerdown_current.
   * - 9
     - The trim residual holds only near code 16, since the step reaches 3.6% at low codes, and one carry can
       exceed 4%.
     - medium
     - Unit mismatch of 3% or less. The search clamps at 0 and 31 and keeps the closer of two neighbours.
     - Known-answer tests in ``tests/test_trim.py`` (negative step, clamp at each end). Row trimmed_error, whose
       bench prints the chosen code.
   * - 10
     - Codes up to 31 recover only a 27.8% deficit, while the slow corner at 3 sigma of 6% needs 36%.
     - high
     - Sigma at most 4%, and code 16 centred at about 51.5 kHz at typical.
     - Untrimmed bench (row untrimmed_sigma) and row trimmed_error at slow.
   * - 11
     - Trimmed mismatch still drifts, about 3.3% at 3 sigma between -40 and 105 C, which the drift row does not
       see.
     - medium
     - Nominal drift at most 8.5%, and a drift run over the trim samples.
     - Row drift, and ``make drift-samples``, which trims each of the 12 samples of each corner and runs its drift
       (recorded in ``doc/datasheet.rst``).
   * - 12
     - The loop's worst phase margin is cold with the bcs capacitor, a case that no judged corner holds.
     - medium
     - Size the OTA output capacitor for that case.
     - Loop bench at ff, -40 C, 1.14 V with cap bcs, the crossing with the least margin, in ``make crossings``
       (62.8 degrees at VIN 0.1 V on the extracted converter, run of 2026-12-23). Row loop_phase_margin.
   * - 13
     - The wake-up budget left out the first FOUT edge and put the blocks in series (102 us).
     - medium
     - The ring releases the stage that feeds the output stage first. The wake-up bench prints the first-edge time.
     - Rows wake_settle and wake_time.

Second review
-------------

A second reading of the plan found the following case.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2-1
     - EN tied high, CLK running, WINDOW 0 and a 5 ms supply ramp. The core is established near 0.7 V, ready rises
       near 2.9 ms, and VALID rises near 4.1 ms with the supply at about 0.98 V, holding a wrong COUNT until EN
       falls.
     - high
     - The case holds. The pin table and the datasheet now require EN to stay low until both supplies are within
       range (the host's power-on reset holds it), and no document claims that a ramp with EN tied high starts
       cleanly. Every conversion then starts from reset on EN rising.
     - Startup bench, supply ramp with EN high, prints ``ready_vdd`` (0.47 V at tt and 0.84 V at slow in the
       clean-clone sign-off run of commit 6725c14, 2026-12-23), which shows why ready alone cannot stand in for a supply monitor. The channel and power-down
       benches raise EN with the supply already up.

Review of the first cut
-----------------------

The first cut's benches were run again at four crossings outside the locked corners (ff at -40 C and 1.14 V with
wcs passives, ss at 105 C and 1.26 V with bcs passives, ff at 105 C and 1.14 V with wcs passives, and ss at -40 C
and 1.14 V with bcs passives), with its netlists and benches unchanged. INL, the monotonic row, the loop's phase
margin and the trim spans held there. These cases did not.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R3-1
     - The channel bench stops with "timestep too small" at 415 us (ff, -40 C, 1.14 V) and 328 us (ss, -40 C,
       1.14 V, bcs), so VALID never rises, and the power-down bench stops at 32 us (ss, 105 C, 1.26 V).
     - high
     - The stops came where one long step took FOUT's 17 ns fall at once and Newton failed, and every bench that
       runs the ring now steps at most 20 ns. The power-down stop was a mirror node left floating with EN low,
       which a minimum NMOS now empties.
     - ``make crossings`` runs the channel, power-down and linearity benches at all eight corners, and all ran
       clean in the runs of 2026-12-23. Rows main_corners, valid_after_settle, inl and the power-down rows in
       CI.
   * - R3-2
     - startup.settle_us reads 41, 138 and 1000 us at three crossings against 20 us, while the reference alone
       settles by about 10 us.
     - medium
     - The figure timed the trapezoidal ringing of the probe's source current, which the ramp's 1 ms breakpoint
       reset. The bench now reads the probe's channel current.
     - Row reference_startup (7.23 us worst, at slow, in the clean-clone run), and the startup bench in
       ``make crossings`` (6.90 us worst over the crossings).
   * - R3-3
     - The converter's smallest Vds margin is 27 mV at ff, 105 C, 1.14 V and VIN 0.1 V, and 65 mV at ss, -40 C,
       1.14 V with bcs passives and VIN 0.5 V.
     - medium
     - A weak-inversion tail from its own diode, a 2u/2u pair and a standing current through the transconductor.
       The worst margin is now 83.8 mV (ff, 105 C, 1.14 V, VIN 0.1 V), short of the 100 mV aim and listed in
       ``signoff/pending``.
     - ``min_margin_mv`` of the loop bench at every corner and crossing in ``make crossings``.
   * - R3-4
     - FOUT falls by 0.008% from VIN 0.9 V to VIN at the supply at the slow corner, on the converter's current
       ceiling.
     - low
     - The new converter's ceiling no longer sags (the largest fall of the twin current in a 5 mV DC sweep is
       0.2 ppm, from the input pair's leakage as VIN passes the supply).
     - Row monotonic in CI, met at tt, slow and fast. The 0.01% fall that ``make crossings`` showed at ss, -40 C,
       1.14 V with bcs passives was the timing error of 50 ns steps, and with 20 ns steps FOUT rises there.

Review of the drawn channel
---------------------------

The landing that met the specification was read again against the plan for a placeable macro, with the reference
and the oscillator still schematics. These findings came out of that reading, and each is now covered as the table
says.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - An electrode user works in mV at the input, but the datasheet gave the drift only in percent of FOUT
       (51 mV over -40 to 105 C at tt, referred to VIN), and neither the current that the VIN pin draws nor the
       electrode resistance for which the input settles before the window opens.
     - medium
     - Two records convert the figures: the VIN pin current with EN high and low and the largest electrode that
       settles to a tenth of a count of WINDOW 3 by the window's opening, and the drift grid at VIN 0.1, 0.3 and
       0.5 V over temperature and supply referred to VIN through the end-point gain.
     - ``make electrode`` (benches ``electrode_input`` and ``electrode_drift`` of ``benches/records.toml``), with
       tests in ``tests/test_electrode.py``. Figures in the datasheet section "In the electrode's terms".
   * - E2
     - The trim mirror took 45,790 um2, set by its unfolded stage-1 row of 31 units of 1u/12u. Folding stage 1
       alone would still leave the 5 x 47 stage-2 rows at about 32,000 um2.
     - medium
     - Stage 1 in three rows of 10, 9 and 10 units about one centroid, stage 2 as a 9 x 27 array point-symmetric
       about bit 0, both logic rows in one.
     - Row mirror_area (at most 25,000 um2) with DRC, LVS and mirror_ratio in ``signoff/lobira_mirror.toml``.
   * - E3
     - The model bench carried the untrimmed sigma (3.32%) of a run in which only two blocks were drawn.
     - low
     - The spread is the untrimmed_sigma of the run with all four blocks extracted, named beside the constant.
     - ``SPREAD`` in ``lobira/model_bench.py``, and the untrimmed_sigma row of each sign-off run.
   * - E4
     - TRIM high from a lower VDDD keeps the mirror's inverters conducting with EN low, and run edges leave VIN
       unsettled at the window.
     - medium
     - TRIM at VDDA required, settled-electrode figures withdrawn.
     - No bench. Datasheet text only.
   * - B2
     - The assembled channel's row would fail at slow and fast with the 47.5 to 52.5 kHz window, because code 16
       runs at about 39 and 63 kHz there, and a 200 us run is too short at slow.
     - high
     - 47.5 to 52.5 kHz at tt only, and at slow and fast within 3% of the free-running leaf-extracted channel, in a
       260 us run.
     - Rows channel_fout_typical, channel_fout_slow and channel_fout_fast of ``signoff/lobira_channel.toml``.
   * - B3
     - CI could pass its 200 CPU-minutes once all four blocks are extracted, because about 400 channel
       transients take most of the run and extraction made each longer.
     - high
     - A channel transient with four extracted blocks was timed before the layout keys went in (the power bench
       at tt: 70 s against 40 s with every block a schematic), and the cause was found in the matrix solution
       (see the failure log). The channel configurations use KLU, and the trim, drift and untrimmed runs were
       cut to the periods that they measure.
     - The clean-clone ``.ci/run`` recorded in the README, against 200 CPU-minutes.

Review of the modes
-------------------

The plan for the reciprocal count and the sleep mode was read against the landed controller and channel before
either was built. These findings changed the plan, and each is covered as the table says. The figures are from
the runs named in the README's results table.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - A reciprocal count that times P edges from the restart spans only P - 1 periods plus the first-edge delay.
       At WINDOW 0 and 50.00 kHz cycles comes to about 624 and COUNT to 25,641, 2.6% high.
     - high
     - cycles runs from the restart edge to the (P+1)-th synchronised FOUT rise, less the synchroniser's two
       cycles, and is taken in half cycles (2 cycles - 1) so the wait for the sampling edge is centred. K holds
       the first-edge delay of 0.106 of a period that the extracted ring gives at tt.
     - The logic bench at FOUT of 40, 50 and 100 kHz and every WINDOW, COUNT within one step of FOUT/2 Hz, and
       VIN in 0.25 mV steps across a step of COUNT with COUNT never falling. Row recip_count on the transistor
       channel at the three corners. Planted fault ``controller_span_short.patch`` (timed to the P-th rise)
       caught by logic_bench.
   * - B4
     - An enable made inside the controller as "EN and not asleep" reads x in the reset test whenever EN is x
       with ready low (36 of 216 cases), and the EN-low power-down would then depend on standard cells.
     - high
     - sleep is a registered controller output, 0 from reset and cleared by EN low alone. The channel makes
       its bias enable from EN and not sleep in a static gate on VDDA (``lobira_enable``), so EN low turns every
       bias off whatever the controller drives.
     - The reset test with MODE at 0, 1 and x and sleep among the checked outputs (0 unknown). Rows sleep_bias,
       sleep_current, sleep_held, sleep_fout and sleep_enable_low_count on the transistor channel in MODE 11,
       and the power-down rows of the specification in MODE 00. ``signoff/lobira_enable.toml`` holds the gate
       alone (DRC, LVS and its edge row).
   * - B5
     - A stopped FOUT hangs a reciprocal conversion. floor(K/limit) reaches 0 only after 16 s to 17 minutes, and a
       17-bit limit would report a dead ring as 122 to 7,812.
     - medium
     - A timeout of 2^(12+2*WINDOW) cycles (a 19-bit timer) loads COUNT 0 and raises VALID. It acts only below
       about 7.8 kHz, far under code 0 at the slow corner and VIN 0.1 V.
     - The logic bench with FOUT held low and held high at every WINDOW (VALID at the timeout, COUNT 0), and FOUT
       stepped from 7.0 to 8.6 kHz through the timeout with COUNT never falling.

The reset test also shows a case that the controller cannot close on its own. Once sleep can hold the
controller out of a ready-low reset, flops that power up at random with EN high can start asleep, and only EN
low clears them. The test therefore applies EN low after the supply ramp, as the datasheet asks of the host,
and prints the 216 power-up cases without it (``power_up_unknown``) as a listed miss in ``signoff/pending``.
The power-on reset of the hard macro is the fix for that case.

Review of the self-calibration
------------------------------

The plan for the bandgap, the reference pair and SEL was read against the landed converter and controller before
they were built, and a later reading of the hard-macro plan changed one fix (D1). Each finding is covered as the
table says, with the figures of the runs named in the README's results table and in the datasheet's section
Self-calibration.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The 25 uV/K aim does not close at VIN 0.5 V on rules of thumb. The references' coefficient scales every
       reading, the two pairs' offset difference drifts with their gm ratio, and INL moves between -40 and 105 C.
     - high
     - The aim is budgeted at VIN 0.5 V term by term. The bandgap is held to 20 ppm/K, the pair term is taken
       from a fixed-seed mismatch run, and the self-calibrated drift is measured whole.
     - Rows bandgap_tc_lo and bandgap_tc_hi at every corner. Records ``make pair-mismatch`` (30 samples at -40,
       27 and 105 C) and ``make selfcal-drift`` (VREF_LO, VIN at 0.1, 0.3 and 0.5 V and VREF_HI at nine points
       of each corner).
   * - C2
     - The unselected pair leaks into the load. With its gate below the load node when hot, the VIN pair would
       move a VREF_LO reading by 0.4 to 1.3 mV with the electrode's potential.
     - high
     - Drain switches on both pairs, the unselected pair's drains and source held at VSS, the reference gate
       tied to VDDA while no reference is selected.
     - Row pair_leak at the fast corner (SEL 01 and 10, electrode at 0.1 and 0.5 V, under 20 uV referred to VIN).
       converter_inl in the converter's own configuration and inl in the locked rows with SEL 00, and both at
       the fast corner and at ff, 105 C, 1.14 V in ``make crossings``.
   * - C3
     - SEL acting at once mixes two inputs in one count, and a bandgap that never starts lets VALID rise over the
       converter's offset.
     - medium
     - SEL is sampled with WINDOW and MODE at reset release, SEL 11 acts as 00, and the steering, the switch and
       the bandgap are enabled through the static enable gate.
     - The logic bench (SEL changed in the blank, in the reference wait and in the middle of the timed span, SEL
       11 as 00, COUNT equal to a clean conversion of the sampled input), the reset test with SEL and ref_ready at
       0, 1 and x, and row valid_after_settle_reference (SEL 10 at slow from a cold start).
   * - C4
     - A VREF_HI conversion at the fast corner could take the analog supply over 10 uW.
     - medium
     - The power margin is judged on the larger of SEL 00 and SEL 10.
     - Row active_power_all on the larger of the two runs of the power bench, at every corner.
   * - D1
     - A reset held until the bandgap's ready would clear the sampled SEL that enables the bandgap, so a
       reference conversion would never end.
     - high
     - ref_ready is an input of its own that holds the blank timer at zero and never resets the controller.
       SEL, WINDOW and MODE sit in registers that only a new reset clears.
     - The logic bench with a model bandgap whose ready rises 20 us after its enable (the window opens after it)
       and one whose ready never rises (the bandgap's enable stays high and VALID never rises).

Two faults of the bandgap itself were found by running it, not by reading. At -40 C on the typical process the
first start-up kick drove the core to several times its working current, ready rose at once and the loop then
fell back into a near-zero state, so a VREF_HI conversion read lower than VIN at 0.1 V. The start-up bench now runs at -40,
27 and 105 C and at 1.14 and 1.26 V at each corner, and judges ready by whether VREF_HI has settled by the end of
the 128-cycle blank that follows it. The bandgap's pnp also broke ngspice's fallback operating point in about one
channel run in a hundred, which the configurations now meet with a supply ramp (``doc/failures.rst``).
