Design failures
===============

Each failure met while building Lobira, with its cause and the fix that was made. The newest are at the end.

Controller outputs unknown at time zero
   The Icarus testbench declared EN and ready as 0 from the start, so the asynchronous reset (on EN low or
   ready low) saw no edge and every flop stayed X. The testbench now starts both at X and drives them low at
   10 ns. The RTL was not changed, because on silicon the reset level is applied, not an edge.

ngspice start-up file loaded the wrong kit
   The shell here sets PDK to another kit, so the IHP start-up file tried to load that kit's OSDI files and
   printed errors while the run went on. Decks run by hand need ``PDK=ihp-sg13g2``, and the channel runner of
   the trim, drift and wake-up benches fails a run on any error line instead of reading its waveform.

Comparison in ngspice control lines
   ``let x = (a > b)`` in a ``.control`` block is read as output redirection and fails. Every bench compares with
   ``gt`` and ``lt`` instead.

ready high with the reference core off
   On a slow supply ramp at the slow corner, ready rose at 0.73 V with the core current at 0.05% of its final
   value. The n-well junctions of the comparator's PMOS pulled its input node up with the supply while both
   comparator currents were still near zero. A 100 fF cap_cmim from that node to VSS holds it down, which
   moved the settling after EN from 2.0 to 5.0 us at tt, still well inside the 20 us row.

Reference power-down current of 157 nA at the fast corner
   Off NMOS at ff and 105 C leak 15 to 25 nA for each um of width, and in this kit a longer channel leaks more,
   not less. Narrow NMOS switches in the return of the core resistor and of icomp brought the reference to
   41 nA. The rest comes from static logic, and is still open (row powerdown_current).

Low OTA gain
   NMOS output conductance stays near 0.7/V of the drain current even at L of 4 to 16 um, so the OTA's gain is
   about 30 and the loop gain 31 to 45 dB. A 100 kOhm rppd in the transconductor's source trades gain for
   stability, and the converter current is within 0.5% of VIN/300k at tt.

OTA load out of saturation at fast, VIN 0.1 V
   The transconductor's gate sat too low for the OTA load (-36 mV of margin). A narrower, longer
   transconductor (1u/16u) raises its gate voltage, and the margin is now +37 mV.

Stage-1 mirror ratio 44% high
   The NMOS units gain about 35 to 40% of current from 0.17 to 0.9 V of drain voltage in weak inversion,
   even at L of 12 um, and the stage-1 output sits far from the diode's voltage. Both sides are cascoded at
   the 24:5 ratio.

Stage-1 diode not saturated at fast
   With 1u/6u units the diode's Vgs at the fast corner was only about 2.2 Ut. 1u/12u units keep it above 4 Ut.

Trim span high of 34% at fast
   Off stage-2 units leaked about 2.5% of a unit each, and their drain junctions added an offset. Every bit
   now also switches its drains, through an NMOS switch with the drains parked at VDDA.

Ring frequency 43% low at fast
   Wide NMOS switches (8u/0.5u) leaked about 300 nA at ff and 105 C, which robbed the starved stages. The NMOS
   switches are now 1u/2u.

Mirror bench too slow, and results lost between runs
   Three mirror and oscillator pairs in one deck took 3 to 8 minutes at about 25 Newton iterations a time
   point. The bench now runs one pair and changes the code with alterparam and reset. A meas result is not
   visible after the next tran, so each is kept in a shell variable (set current16 = $&i16).

Mirror bench stopped at a PWL breakpoint
   The code-0 run stopped with "timestep too small" at the 0.52 us edge of the trim sources at tt and slow.
   A 0.2 us maximum step in that bench cleared it.

Channel transient of 44 s for 200 us
   The mirror had 289 transistors, one per unit, and the whole channel 391. Each run of the trim search took
   about 44 s of CPU and the channel bench with its controller 18 minutes. Units that share all four nets are
   now one device with a finger for each unit. The kit's mismatch scales as 1/sqrt(W L), so the spread is
   unchanged, and the finger width keeps the unit's narrow-width behaviour (the trim spans came out identical,
   38.12% and 35.90% at tt). The channel run dropped to 21 s.

Timestep too small at the electrode pin
   The linearity bench stopped at VIN 0.2 V, 207 us into the run, with "trouble with node vin" (10 MOhm and
   5 pF). It ran with reltol at 1e-4. With ngspice's default reltol and Gear integration it runs, the FOUT
   period agrees within 0.002%, and a run takes 19 s instead of 29 s, so every bench now uses that setting.

Timestep too small at the electrode pin in the trim search
   Four of the 36 trim searches of the first full run (two at tt, one at slow, one at fast) stopped with
   "trouble with node vin". The pin carries only picoamperes through 10 MOhm, and the four failing runs all
   completed with abstol at 1e-14 A instead of the default 1e-12 A (trapezoidal integration and a 1e12 Ohm
   shunt on every node also cleared them). Every bench now runs with abstol=1e-14 and Gear integration.

Power-down current of 343 nA at the fast corner
   The first full run gave 343 nA with EN low at ff, 1.26 V and 105 C (row limit 100 nA), and 9 nA at tt
   (row limit 5 nA). Two mechanisms were found with a deck that gives each block its own supply. Off NMOS with
   the full supply across them leak about 14 nA each at fast as 0.5u/0.5u inverters, and 24 nA as 1u/0.5u
   trim switches, while in this kit a 0.15u/0.13u device leaks about 1 nA and two in series 0.34 nA. At tt
   the gate leakage of devices that are on with the full supply across their gate dominates (about 0.58 nA
   for each um2 of NMOS gate), mostly in the ring's switches. The enable logic, clamps and trim switches are
   now short, narrow and stacked where they see the supply, every stage-2 output returns through two stacked
   NMOS gated by EN, and with EN low every ring stage is held low so that no switch gate sits across the
   supply. The block deck then gave 1.04 nA at tt and 38 nA at fast.

Clamps that stole bias current when hot
   The old 1u/0.5u clamp on vbn and the clamp on the oscillator's bias diode leaked enough at 105 C to take
   a few percent of the bias current, which lowered FOUT when hot. The new short clamps leak less, and FOUT at
   105 C rose by about 2.5% at tt, which the drift compensation has to absorb.

Untrimmed bench window too short at slow
   Rise 8 of FOUT fell at 200.5 us at the slow corner, just after the 200 us transient, once the ring started
   from all stages low. The bench now runs for 260 us.

Timestep too small in the channel with its controller
   With the default reltol the channel and power-down benches stopped at random times with "timestep too small,
   cause unrecorded", far from any clock edge. Each controller input passed an XSPICE hysteresis stage before a
   single-threshold bridge. The input stage is now the bridge alone, with its one threshold at half the supply,
   which cannot give an unknown level either. Trapezoidal integration with abstol=1e-14 then ran every case that
   had failed (the channel at tt, four trim searches, the linearity point at VIN 0.2 V), and the channel bench
   ran in 214 s instead of 446 s. A 1e12 Ohm shunt on every node also worked, but changes the circuit.

Trimmed drift of 16% with a PTAT icomp
   The first full run gave a worst drift of 16.3% at tt (-40 C, 1.26 V) and 14.5% at fast, against the
   specification's 12%. icomp was a PTAT copy of the reference core, which rises about 0.41%/K but only about
   0.4% for each 1% of VDDA. The ring at fixed current turned out to need the opposite: it falls about 1.0%
   for each 1% of VDDA but only about 0.075%/K at tt, far less than the 0.2%/K first assumed. icomp is now a
   swing replica alone (the stage-2 diode, an NMOS diode and a 1.3 MOhm rppd across the supply), whose current
   rises about 1.6% for each 1% of VDDA. The NMOS diode's length sets the balance between the temperature and
   supply slopes. The worst drift then came out at 3.7% at tt, 5.4% at slow and 4.4% at fast, on the cells
   before the power-down changes.

A measure that hid a node
   In a design deck, a meas result named icomp took over v(icomp) in later expressions, and the voltage read
   back as zero. Measures and nodes now never share a name.

Timestep too small at the electrode pin, again
   With trapezoidal integration and abstol=1e-14, one trim search in 36 still stopped with "trouble with node
   vin" (tt, sample 3, code 18, at 175 us). A shunt of 1e13 Ohm from every node to ground (ngspice's rshunt)
   let it complete, and so did 1e12 Ohm. The shunt carries at most 0.12 pA a node at 1.26 V, which is
   negligible against the 5 nA power-down row and shifts VIN by under 1 uV through the 10 MOhm electrode.

A trim search stalled at the electrode pin with every setting
   Even with the node shunt, one trim search of 36 (fast, sample 9, code 16, at 166 us) stopped with
   "trouble with node vin", while the node voltages just before were ordinary (VIN 65 uV above the EMF from
   6.5 pA of gate leakage). No circuit cause was found. The channel runner of the trim, drift and wake-up
   benches now reruns such a deck once with Gear integration and prints a note saying so. A second stall
   fails the bench. ``tests/test_mismatch_draw.py`` runs that draw.

Solver stalls in the mirror and power-down benches at the slow corner
   At the slow corner the mirror bench stopped with "timestep too small" at the 0.5 us edge of its trim
   sources, and the power-down bench stopped on the supply branch at 1.28 ms, about 95 us after EN fell. Gear
   integration stalled the power-down bench at tt instead, and so did the default abstol. The trim sources of
   the mirror bench are now static (the code never changes during a run), and the power-down bench measures
   its idle current from 30 to 60 us after EN falls and ends at 1.26 ms.

Converter headroom of 27 mV when fast and hot
   At ff, 105 C and 1.14 V with VIN 0.1 V the OTA output sat at 0.18 V and left the OTA load 27 mV of Vds above
   its saturation voltage, and at ss and -40 C the tail (a vbp unit) needed 0.13 V at VIN 0.5 V. The tail now
   runs in weak inversion from its own 8u/2u diode, the pair is 2u/2u, and a standing current of about 40 nA
   through the transconductor lifts the OTA output at low VIN. The worst margin is now 83.8 mV (ff, 105 C,
   1.14 V, VIN 0.1 V), short of the 100 mV aim, because the stacked weak-inversion saturation voltages alone
   take about 0.15 V when hot.

Converter INL from a weaker transconductor
   Lifting the OTA output with a narrower, longer transconductor (0.5u/24u) raised the converter's own INL from
   0.30 to 0.37% at the fast corner. The standing current does the same job without that cost.

Phase margin from a longer OTA load
   Lengthening the OTA load to 16u and 24u put its mirror pole near the crossover (about 63 degrees), so the
   load went back to 2u/8u.

Generated devices with spacing errors
   Magic's MOS generator for the kit draws 0.15 um and 0.3 um wide devices with contact and Metal1 spacing
   errors, and 0.13 um long ones with Metal2 spacing errors. The converter's clamps became 0.5u/0.5u. In this
   kit a 0.5 um NMOS leaks about 25 nA/um when off at ff and 105 C against 3.6 nA/um at 0.13 um, so the
   enable NMOS is a stacked pair and the tail-bias sink has a stacked switch. In the mirror the narrow
   devices are kept, generated without their vias, and Metal1 runs from each contact to a via clear of the
   device.

rppd without its extraction marker
   Magic writes rppd without the EXTBlock layer, so LVS saw no resistors. The converter script writes each
   segment to GDS, adds EXTBlock over its pSD and SalBlock as the kit's own rppd cell has, and reads the
   segment back read-only.

Layout drawn over the previous run
   Magic's load read back the block's cells from the previous run in build/layout, so a rebuild drew over the
   old geometry. In one fault copy this shorted EN to VSS, and in the mirror LVS still matched over stale
   shapes. Each layout script now deletes its own old files first.

Solver stall on the extracted mirror's supply
   With the extracted mirror the mirror bench stopped with "timestep too small" on the supply branch while EN
   was still low. Gear integration or a larger abstol each still stalled one case. Feeding VDDA through 1 Ohm
   let the mirror benches run, but the same 1 Ohm in the channel benches made the free-running linearity and
   power benches stop on the rail node instead, because 1 Ohm against a few pF is a picosecond pole that
   trapezoidal integration leaves ringing at 20 to 50 ns steps. The supply is ideal again everywhere. The
   floating node behind this stall is described under "FOUT pulse at wake-up with the extracted mirror".

Extracted mirror three times slower
   Magic writes one device for every drawn unit, 325 in the mirror against 66 in the schematic, and one
   channel transient took 52.5 s instead of 19 s. Extraction for the channel (``make extracted``) folds the
   units that share all four nets, length and finger width into one multi-finger device with their widths
   and junction areas added, which is the schematic's own form. The channel transient with the extracted
   converter and mirror then takes 25 s. Magic's own merge was not used, because it writes a multiplier M
   on the first unit's junction areas, which the kit's device multiplies again.

Timestep too small at FOUT's falling edge
   The channel and power-down benches stopped with "timestep too small" (a step of 1.25e-19 s, cause
   unrecorded) at 415 us at ff, -40 C, 1.14 V and at 328 us at ss, -40 C, 1.14 V with bcs passives. Every such
   stop came at the start of a FOUT falling edge after a step of 60 to 100 ns. With FOUT taken off the inputs
   of the XSPICE bridges (the controller's and the power-down sequencer's) the same runs cleared with an
   identical trajectory up to that point, and either bridge alone was enough to stall. Other bridge
   thresholds and delays, Gear integration, xmu, itl4 and small wire loads on the output stage only moved
   the stop. ngspice evaluates its mixed-signal models after every Newton attempt, so a bridge can react to
   a trial step that spans the whole edge, which we took to be the mechanism without having proved it. The
   two benches now limit the step to 20 ns, which cleared every corner and crossing, at about 4 CPU-minutes
   a run. The linearity bench later stopped the same way with no bridge at all (see "Linearity bench stall at
   the electrode pin"), so the fast fall within a long step is the cause and the bridges are not needed.

Start-up figure that timed the ramp's corner
   startup.settle_us read 41, 138 and 1000 us at three crossings against 20 us. The probe current was read
   as the current of the 0 V source in its drain, which also carries the drain's charging current, and
   trapezoidal integration left that ringing by 1.7% from point to point until the ramp source's 1 ms
   breakpoint reset it. The operating point gives 208.64 nA at ss, -40 C, 1.14 V with bcs passives. The bench
   now reads the probe's channel current, which settles within 1% by 5.4 us.

Supply-branch stall in the power-down idle window
   The power-down bench stopped with "trouble with node vdda#branch" 10 ns after a CLK edge in the idle
   window at ss, -40 C, 1.14 V with bcs passives, where the supply current is 0.28 nA. With EN low the
   mirror's output node floated between off units and open switches, held only by leakage. Once that node
   was emptied (next entry) the bench ran clean at tt, slow, fast and that crossing with an ideal supply.

FOUT pulse at wake-up with the extracted mirror
   With the drawn mirror in the channel, FOUT gave a 0.43 us pulse 0.23 us after EN rose, before the ring
   current had built up, so the wake-up bench counted it as the first edge and the second period came out
   3.5% short at tt (6.6% at VIN 0.1 V). With EN low the off stage-2 units leave their common drain node
   floating near VDDA, and the extracted junctions on that node (about 13 um2 of area and 0.11 mm of
   perimeter) dumped their charge into the ring's bias diode when the output switches closed, lifting it to
   0.45 V. The schematic's small junction estimate had hidden it. A minimum NMOS now empties the node with
   EN low, and the first edge comes 15.8 us after EN at tt with no pulse. The power-down current at the fast
   corner rose from 53 to 63 nA, because the off units now leak into the emptied node.

Linearity bench stall at the electrode pin, hot with bcs passives
   In ``make crossings`` the linearity bench stopped with "timestep too small" and "trouble with node vin" at
   VIN 0.25 and 0.35 V at ss, 105 C, 1.26 V with bcs passives. The stop came at the start of a FOUT falling
   edge after 50 ns steps, in a bench with no XSPICE bridge. FOUT falls in 17 ns at the end of a 160 ns swing
   of the oscillator's output stage, so one step could take the whole fall, and at that crossing Newton failed
   at 4 of 45 falling edges. The run usually recovered at a 6.25 ns step, but at the stop the failed attempt
   had left NaN in every node (``set ngdebug`` and ``show``), and every retry down to 5e-19 s started from it,
   because the kit's OSDI devices start from the last iterate. vin was named only because it is the first
   unknown of the deck, and the netlist order decided which edge failed, so the stall came and went with
   Magic's order. The bench now steps at most 20 ns, and no edge failed in 275 falling edges over five netlist
   orders at that crossing.

FOUT reversal on the current ceiling at a crossing
   At ss, -40 C, 1.14 V with bcs passives FOUT read 0.01% lower at VIN at the supply than at VIN 0.9 V. The
   fall was measurement error. With 50 ns steps each FOUT crossing could be off by up to 25 ns, and single
   periods read up to 0.3% apart at two points whose ring currents differ by 0.006%. A DC run of the
   converter, mirror and ring bias there gives 231.51 nA at VIN 0.9 V and 231.65 nA at 1.14 V. With 20 ns
   steps FOUT reads 92.754 and 92.757 kHz in every netlist order, and no design change was needed.

Figures that moved between two identical runs
   Two clean-clone CI runs of the same circuits gave figures that differed in the third or fourth digit (for
   example reference_startup 7.257 and 7.233 us at slow, wake_settle 0.069 and -0.091% at tt). Magic wrote the
   extracted capacitors in a different order each time, and the changed matrix order moved the solver's time
   points. The channel view now sorts the folded devices, the other instances and the capacitors by their nets,
   and two builds give the same netlist byte for byte.

Asynchronous controller inputs reported as unconstrained
   In the first pass of the controller through the OpenROAD flow, FOUT, EN and ready had only a max-delay bound,
   and check_setup reported three inputs without an input delay and the synchroniser's first flop as an
   unconstrained endpoint. The SDC now gives them an input delay of 0 on CLK, keeps the 10 ns bound and drops
   their hold check.

Controller placement density below the block's own
   The placer warned that a density of 0.6 was below what the controller needs, because its cells fill about
   69% of the rows. The density is 0.75 now.

Flow metrics parser took an array
   The flow script's reader of the flow's metrics file accepted a JSON array in place of an object. A test with
   a garbled report caught it, and the reader now accepts only an object.

Second Icarus instance in one ngspice run
   The first logic bench ran the checker as a second d_cosim instance beside the controller. The second Icarus
   instance stopped with "This VVP simulation has already run and can not be reused" and ngspice crashed. The
   checker is now compiled into the same image as the controller, under a wrapper with the controller's ports.

EN-low check missed at time zero
   EN starts low without an edge in the co-simulation, so the checker's watch of EN falling never started for the
   first low phase. An initial block now starts that watch.

Logic bench time points
   d_cosim advances Icarus at every accepted time point through a thread switch, and ngspice restarted its step
   at every corner of the clock source, about 30 to 36 time points per microsecond. The clock now has 20 ns
   edges and the run a 1 us maximum step, which keeps the 99.7 ms run near 2 CPU-minutes.

Rounded stimulus times
   The logic bench wrote PWL corner times with six significant digits, which rounded 22744.25 us to 22744.2 us,
   moved EN's edges and stretched its 10 ns edges to 100 ns. Corner times are written to the nanosecond.

Model straight line through the converter's end points
   The first model took the twin current as a straight line through its values at VIN 0.1 and 0.5 V, which put
   it 0.35% high at 0.3 V, and the model read about 0.12% high at every corner. The model now has a bow through
   the converter's value at 0.3 V, which the block deck already ran.

Constant icomp in the model
   icomp falls from 407.7 to 398.7 nA over VIN 0.1 to 0.5 V at tt, because the stage-2 input voltage rises with
   the signal. With a constant icomp the model was 0.96% low at VIN 0.1 V (39.92 against 40.30 kHz on the
   transistors). The model takes icomp's slope from the block runs, and then agreed within 0.06% at 0.1 and
   0.5 V.

Ring frequency not proportional to its current
   The ring's frequency through two points was a straight line that crossed 1.7 kHz at zero current, and the
   model's trim table bent away from the transistors at the codes far from 16. The ring runs at three currents,
   30% either side of the expected one, and the model carries the bow.

Model ring runs stalled at EN
   Two of about a hundred ring runs of the model bench stopped with "timestep too small" at node en, which sits
   still at the supply behind its 1 kOhm, with step-to-step ringing of the trapezoidal solution there. Any small
   change of step, tolerance or source resistance let them finish, and no circuit cause was found. A stalled
   ring run is rerun once with Gear and counted in gear_reruns, as in the channel runner. None fired in the last
   runs.

One model trim sample outside 2% at slow
   In ``make model-trim`` (1,000 samples a corner), one slow sample drawn at -3.55 sigma needed more than code 31
   and ended at -2.08%. Code 31 lifts FOUT only 34.7% over code 16 at slow, less than the mirror's 35.7%,
   because the ring's frequency is not proportional to its current. This is a record of yield, not a row, and
   is kept in the datasheet.

Gear reruns retired
   The channel runner of the trim, drift, wake-up and model benches, and the model bench's ring runs, reran a
   deck that stopped with "timestep too small" once with Gear integration (8 of 576 transients of ``make
   drift-samples``, two of about a hundred ring runs). Those runs stepped at most 50 ns through the same FOUT
   falling edge as the linearity bench, and named the first unknown of their decks (vin, or en in the ring
   runs). Every bench that runs the ring now steps at most 20 ns, and a stall fails the bench instead of
   being rerun with another solver. The channel transient's CPU time doubled, to about 22 s.

CI over its CPU budget
   With every ring run at 20 ns steps, the clean-clone ``.ci/run`` took 201.8 CPU-minutes against the 200 allowed,
   most of it in the trim bench. The trim bench ran the chosen code a second time to show that a mismatch draw
   repeats across ngspice processes, which cost 36 channel transients. That property is shown once by
   ``tests/test_mismatch_draw.py``, so the bench no longer repeats the run.

Ring nodes loaded by their shields
   The first drawing of the oscillator ran every ring track across the whole block between VSS shields, which
   put about 48 fF on each ring node against the 3 fF estimate, because each track coupled to its shields over
   about 100 um at 0.3 um. The stages now stand in the order 3 2 4 1 5, so that every ring link spans at most
   two stage pitches, with no shields and the tracks 1 um apart. Each node carries about 18 fF.

Input-to-output coupling in a ring stage
   In the oscillator's first drawing, each PMOS switch's gate jumper ran 0.24 um from its drain jumper for
   about 14 um, which coupled about 3.5 fF from the stage input to its output. The drain jumper now steps
   1.52 um aside in Metal1, and the coupling is 1.0 to 2.3 fF.

Oscillator fault copy with a circular cell
   In the fault copy that shortens the stage-3 capacitor, the script made the new capacitor cell inside its
   placement loop and Magic went on editing that cell. Magic reported a circular structure and extracted two
   capacitors of five. The script now loads the top cell again after making a cell.

Channel views with the pre-layout estimate and misplaced junctions
   Drawing the oscillator showed that the channel views of ``make extracted`` ran the ring 2% slower than
   signoff's own extraction. The views kept the kit's default pre_layout=1, which adds an estimate of the
   contact fringe on top of the extracted wiring (1.8% of the 2%). Extracting a block by its subcells also put
   junction areas on the wrong devices, for example 7.56 um2 on ring3 against 3.33 um2 when flattened, 268
   against 61 um2 on the mirror's icomp and 17.3 against 1.9 um2 on the converter's diode. Every figure that
   simulated the extracted converter and mirror since they were drawn carried both errors. Each block is now
   flattened before extraction, and every folded device gets pre_layout=0.

Bias load split into narrow fingers
   To interdigitate xm3 and xm4 of the reference, each was first split into two 0.5u/4u fingers, which gave 7.8%
   less unit current at tt (about 4% at slow and 11% at fast) from the narrow-width shift of the threshold. Two
   1u/2u halves in series gave +3.4% at tt. Each is now four 1u/4u vbp units, two in parallel over two in
   series, which stays within 1.1% of the single device at every corner.

Extraction marker spacing between resistor strips
   The reference's first resistor bank had 640 EXTB.b errors, because the EXTBlock that the script adds reaches
   0.2 um beyond the poly on each side and the strips stood 0.6 um apart. The strips now stand 0.75 um apart.

Reference cells saved without the top cell loaded
   The reference script saved each generated device cell without loading the top cell again, so every
   placement was refused as a circular reference and no transistor was extracted. The script now loads
   lobira_reference after each save.

Comparator wiring that doubled the reference's start-up
   In the first reference layout every net ran to a column at the left, and the comparator sat at the far end of
   the rows, so c carried 83 fF and c1 127 fF. ready then tripped at 8 us instead of 3.3 us, and its hysteresis
   switch disturbed vbp, so vbp settled in 10.4 us at tt and 14.1 us at slow instead of 5.6 us. The comparator
   and its logic now sit beside the columns, nets with one track get no column and the MIM sits over the logic.
   c is 25 fF and vbp settles in 6.6, 8.8 and 4.4 us at tt, slow and fast.

False ready edge at time zero
   With every node at zero (uic), the supply step lifts the extracted reference's ready past half the supply for
   a few ns, and the first rising crossing was read as -0.009 us. The reference bench and the start-up bench now
   look for ready after the EN edge.

Channel three times slower with the segmented resistors
   With the drawn reference in the channel, the power bench took 65 CPU-s against 22 CPU-s with its schematic.
   Each of the 93 rppd segments brought its own nodes and short time constants. The channel view now merges
   series segments whose joints touch nothing else, as LVS does, and hands each joint's wiring capacitance to
   the nearer end of its chain.

Metal2 minimum area over the folded mirror
   Once the folded mirror's tracks ran over its unit rows, a track could fall right on its jumper's via and leave
   0.2 by 0.3 um of Metal2, which DRC refused 56 times (M2.d). Short jumpers are now at least 0.75 um long,
   stretched towards their own device.

Mirror ratio run stalled at slow on the unit-by-unit extraction
   With 0.5 um tracks over the folded mirror's array, the mirror's own ratio run stopped at slow with
   "timestep too small" on the supply branch while en was still low. The supply-branch current of Magic's
   netlist with one device a unit moves by about 10 pA from step to step, above the configuration's 1 pA abstol.
   It stalled with every wiring capacitor removed as well, and at six other array pitches, while the schematic
   and the folded channel view never did, and the unfolded layout of the earlier session passed only four of
   seven small option changes. The mirror's configuration now sets abstol to 10 pA, at which every pitch and
   every corner runs and the ratios agree within 0.1%.

Channel risers beside the mirror's columns and the ring's strap
   In the first assembled channel, the Metal4 risers from the mirror's columns at 0.42 um pitch left 0.17 um
   between a via pad and the next column, and the oscillator's risers passed its VSS strap pad 0.1 um away
   (M4.b). The mirror's columns are now 0.5 um apart, and the reference and the oscillator stand upside down, so
   their risers leave from the lower ends of their columns, where nothing else is drawn.

Code 16 below its centre with the drawn ring
   With all four blocks extracted, the free-running channel at VIN 0.3 V and code 16 gave 50.06 kHz at tt and
   38.19 kHz at slow, 2.8% below the 51.5 kHz the trim plan centres on. Each ring node carries about 18 fF of
   drawn wiring against the 3 fF that the schematic estimated, so the slow corner's low mismatch samples came
   within 1.7 sigma of the lowest raw frequency that code 31 can still trim (36.1 kHz). The ring capacitors are
   now 14.85 um square instead of 15.1 um, which raises the ring alone by 2.65% at 140 nA.

Channel transients twice as long with the drawn reference
   With the channel views of all four blocks, a channel transient still took about 2.5 times as long as with the
   reference's schematic, after its resistor chains were merged. Timepoints and Newton iterations were the
   same to within 0.1%, and dropping the reference's 514 coupling capacitors brought the time back, so the
   cost was in the matrix solution: the densely coupled reference nodes gave Sparse 1.3 a large fill-in. The
   channel configurations now use KLU, which took 23 s where Sparse 1.3 took 52 s for the same power run, with
   the same figure to five digits.

Noise record stopped by KLU
   Once the channel configurations used KLU, the noise record stopped with "Noise simulation is not (yet)
   supported with 'option KLU'". The noise deck now selects Sparse 1.3 with its own option line.

Enable gate leaking at the fast corner
   The first enable gate used 0.13 um PMOS devices in its NOR stack, which leaked 8 nA with EN low and 12 nA
   asleep at ff and 105 C, a large share of the 100 nA power-down budget. The PMOS devices are now 0.3 um long,
   a third of that leakage, and the gate still switches in under 7 ns at slow.

Floating sleep net in the controller benches
   With the channel given its sleep input but the controller not yet driving it, the channel and power-down
   decks left sleep floating. It settled near 0.56 V, the enable gate's output sat near 1.0 V, and VALID never
   rose, so every row of those benches was not measured. The controller's sleep output now drives the net in
   every deck with the controller, and decks without it hold sleep low through 1 kOhm.

Controller placement over full
   With the divider, the 19-bit timer and the sampled MODE, the first synthesis of the controller came to 1,010
   cells, and placement stopped at 161% utilisation in the 140 um die. The constants now come from a table
   and the divisor needs no adder (703 cells in synthesis), and the die is 170 um square.

Reset loop through sleep
   An early controller cleared sleep with its own synchronised reset while sleep also held ready out of that
   reset, so the flow reported a loop through the asynchronous resets. sleep is now cleared by EN low alone.

Reciprocal count one step low around the model
   The channel model put FOUT's first rise 0.05 of a period after run, while the constant of the reciprocal
   count holds the 0.106 that the extracted ring gives at tt. Around the model the count read about one step low
   at WINDOW 0. The model's first_edge parameter now defaults to 0.106.

Planted span fault read as not measured
   The logic checker stopped timing FOUT rises once VALID rose. Under the fault that times only P rises, VALID
   came early, the checker took the conversion as cut, and logic_bench came out not measured instead of missed.
   The checker now follows rises to the (P+1)-th whatever VALID does and judges every conversion with VALID as
   complete.

Fault patches that no longer applied
   The MODE 00 controller fault and the converter's limit-device fault were written against the old RTL and the
   old converter rows, so they failed to apply once those files changed. Both were made again against the new
   files, with the same bug.

Analog power over 10 uW at the fast corner
   At ff, 1.26 V and 105 C the analog supply took 10.80 uW at VIN 0.5 V. A bench of the supply current of each
   block (``benches/power_split.sp``) showed the converter's tail, tail diode and limit bias at 1.38 uA against a
   0.25 uA budget, and the reference core at 0.85 uA with start-up and ready against 0.57 uA. The tail diode now
   runs at a fifth of the tail, the limit bias at a quarter unit through four-high stacks, and the reference core
   at half a vbp unit a branch with its resistor doubled. The fast corner takes 9.33 uW and every crossing 8.8 uW
   or less. The reference's start-up at slow grew from 8.9 to 14.2 us, inside its 20 us row.

Fractional bias copy from one long device
   A quarter-current copy drawn as one long device (1u/8u or 1u/10u) gave 0.36, 0.57 and 0.26 of the unit
   current at tt, slow and fast, because the kit's pocket implant makes a long device's current scale
   differently at each corner. Fractional copies are now series stacks of whole units.

Converter headroom, fourth attempt
   With the bias current freed by the power work, more tail current was tried to lift the converter's smallest
   Vds margin. The lower tail diode current of the power fix had first taken the margin to 81.3 mV, and the larger
   tail brought it back to 83.9 mV at ff, 105 C, 1.14 V and VIN 0.1 V, still short of 100 mV. A 16 um tail and a
   4 or 8 um OTA load were tried in schematic decks and added at most 3.6 mV. The input device and the OTA load
   share a window of about 176 mV there and each needs about 150 mV when hot, so the aim needs a different
   input stage.

Controller that can power up asleep
   Once sleep holds the controller out of a ready-low reset, flops that power up at random with EN high can start
   with sleep set, and then only EN low releases them. The reset test cannot show such a start known, so it now
   applies EN low after the supply ramp, as the datasheet asks, and prints the 216 power-up cases without it as a
   listed miss. A power-on reset on VDDD is the fix.

Bandgap resting at a low current
   With equal shunt resistors on both sides of the self-calibration bandgap, the DC temperature sweeps settled
   with the junctions off, node a at 0.18 to 0.25 V, and ready wrongly high. The B side's shunt is now 10% lower,
   so b sits below a while the junctions are off and the amplifier raises the current. Every corner now reaches
   the working point with no nodeset.

Bandgap curving up when hot
   An NMOS start-up device leaked 2.7 to 3.5 nA into the mirror gate at 105 C (a narrow thin-oxide NMOS has a
   threshold near 0.06 V at ff and 105 C), which put -4 to -13 mV on the amplifier and 100 to 5800 ppm/K on the
   references. The kick is now a PMOS, which leaks almost nothing into that gate.

Bandgap amplifier offset
   The load mirror's drain did not sit at the mirror gate, which gave 4.2 mV of systematic offset. The load
   devices now carry the mirror's current density, and the offset is 0.74 mV at most over every corner and
   temperature.

Bandgap off current at the fast corner
   With ref_en low the bandgap drew 4.3 nA at ff and 105 C, 2.2 nA of it through the long tail NMOS with its gate
   at VSS. A ref_en switch now opens the tail, and the kick's enable PMOS is narrower, for 2.15 nA.

Unselected reference switches leaking into the converter
   Thin-oxide switches and holds at Vgs 0 on the OTA's gate node leaked 12 and 7.5 nA at ff, 105 C and 1.14 V and
   cost 1.75 dB of loop gain. All thick-oxide switches stopped conducting on the gate node, which sits at 0.36 to
   0.40 V when cold (converter_inl 59% at slow). The load side now has thick-oxide switches and the gate side two
   thin NMOS in series whose middle node a matched PMOS stack holds high when off. The first working version drew
   43 nA with EN low, through the select inverters and through thin gates held at VDDA; the select complements
   are now NOR gates with the enable complement and the pull-downs thick oxide, for 24.6 nA in the converter.

Thick-oxide switches too short for the converter's rows
   Thick-oxide devices of 0.45 um length gave M2.b and M3.b spacing errors in the converter's bottom row, and
   0.5/0.5 thin devices more M3.b errors. A length of 0.7 um clears both.

Channel runs 45% slower with the reference pair
   The reference pair, its switches and the enable gate's decode took the channel from 192 to 247 devices, and a
   160 us channel run at tt from 21.5 to 31.2 s of CPU with the same 8,000 time points. The CI would have gone
   over its budget by about a third. Every free-running channel run now ends at the FOUT edge that closes the
   last period it measures (an XSPICE edge counter and ngspice's ``stop when``), so a trim run at 50 kHz ends
   near 112 us instead of 160 us and a linearity point at 0.5 V near 91 us instead of 240 us (tt).

Bandgap resistors merged into single devices
   To shorten the channel runs the bandgap's 95 rhigh segments were tried as five long devices. The references
   and their coefficients did not move, but VREF_HI took 41.9 us to settle at slow instead of 6.3 us, because the
   segments' distributed capacitance no longer matched. The segments were restored, since they are also what
   the layout will draw.

No operating point with the bandgap beside the channel
   A mismatch draw of the whole channel at ff and 27 C (seed 9 of the draw test) found no operating point once
   the bandgap was added: gmin and source stepping failed and the transient start stopped with trouble at the
   pnp of node a. The channel alone already needed source stepping for that draw. The junctions' emitters are now
   held at VSS by thick-oxide NMOS while the bandgap is off, and 24 draws all find their operating point.

Power bench losing its first figure
   The power bench converts with SEL 00 and then with SEL 10 after ``reset``, and the first run's vector was gone
   by the time the larger of the two was taken. The first figure is now kept in a control variable, and the
   second run's measures have names of their own, because a failed measure would keep the value of the first run.

Bandgap stuck near zero current when cold
   At -40 C on the typical process, and at 1.26 V on the fast and slow ones, the start-up kick pulled the mirror
   gate almost to VSS and drove the core to several times its working current (VREF_HI at 1.13 V 0.5 us after
   ref_en). ready rose at once and ended the kick, and the loop, whose amplifier tail follows the core current,
   slewed back past the working point into a near-zero state with slow excursions. In the channel a VREF_HI
   conversion then read lower than VIN at 0.1 V. The start-up bench had run only at the three locked corners and
   took its final value at the end of an 80 us run, so it did not see it. The kick is now a 0.15u/30u PMOS, the
   core climbs to its working point without overshoot, and the start-up bench runs 200 us at -40, 27 and 105 C
   and at 1.14 and 1.26 V at each corner. A stronger ready detector was tried three ways (a wider mirror copy,
   which sent the slow DC sweep into another state, a 0.5u/8u copy, and the lower detector device gated from
   VREF_HI, with which ready fell again at ss and -40 C). ready still rises at 42% of the working VREF_HI at the
   fast corner and 105 C, 4 us before the reference settles, which the 128-cycle blank after ready covers.

Operating point lost to the bandgap's pnp
   About one channel run in a hundred fails both gmin and source stepping with EN low at time zero, and ngspice
   then finds the operating point by a transient. That transient stopped at its first point with trouble at the
   bandgap's pnp (a trim run at fast, sample 5, and a self-calibration run at tt, 27 C, 1.14 V). The same deck
   passed with the kit's pnp model stripped of its current-dependent base resistance (IRB), and with a plain
   diode in place of the pnp, so the model's behaviour near zero current is the cause. The configurations now
   ramp the supplies in that transient (``optran 1 1 1 100n 10u 10u``), which leaves every run whose DC stepping
   succeeds as it was, and both failing decks find their operating point.

Power bench short of edges at slow with VREF_HI
   The first sign-off run of the SEL 10 power run at slow found no eighth FOUT edge in 160 us, because the bandgap
   had not started (the cold fault above). The runs now may reach 200 us and still end at their eighth edge.

CI over its budget after the self-calibration
   The first whole run of the configurations with the bandgap and the reference pair took 276.6 CPU-minutes
   (55 min on 8 cores, with a self-calibration record running beside it), against the 200 allowed. The trim
   search alone took about 109 minutes of run time. Channel runs now measure three periods from the second FOUT
   edge and end at the fifth, the drift bench takes its 27 C and 1.2 V point from the trim search's run of the
   same code, and the untrimmed runs end at their fifth edge.
