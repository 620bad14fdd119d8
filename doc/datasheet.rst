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

Every figure on this page is from the schematic with estimated wire loads. No block has been drawn yet.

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
     - frequency trim, a higher code gives a higher FOUT, 16 is the untrimmed code
   * - WINDOW[1:0]
     - in
     - gate window of 2^(10+2*WINDOW) CLK cycles (1.024, 4.096, 16.384 or 65.536 ms at 1 MHz)
   * - CLK
     - in
     - 1 MHz clock
   * - FOUT
     - out
     - oscillator output, 50 kHz at VIN 0.3 V after trim
   * - COUNT[15:0]
     - out
     - FOUT rising edges in the window, held while VALID is high, zero otherwise. Saturates at 65535
   * - VALID
     - out
     - COUNT holds a finished conversion

Operating conditions
--------------------

VDDA and VDDD are 1.14 to 1.26 V and the junction temperature is -40 to 105 C. EN must stay low until both
supplies are within range. The reference's ready only says that its core current is established, and the core
runs from well below 1 V. On a 1 ms ramp ready rose at 0.47 V at tt and 0.86 V at the slow corner
(``benches/startup.sp`` in the clean-clone sign-off run of 2026-12-23). With EN tied high during a slow supply ramp the controller would start its blank and
window while the supply is still low, and VALID would then hold a COUNT taken at the wrong supply. The host's
power-on reset must therefore hold EN low until the supplies have settled. EN may then rise at any time, and
every conversion starts from reset.

Trim
----

The production trim measures FOUT at VIN 0.3 V, 27 C and 1.2 V, and picks the code by binary search
(``lobira/trim.py``). It finds the lowest code whose frequency is at or above 50 kHz, compares it with the code
below and keeps the closer, with a tie going to the upper code. It clamps at codes 0 and 31. A search takes five
or six measurements, because the code below the answer has always been measured on the way. On a table that is
not monotonic the search still returns the closer of one neighbouring pair around 50 kHz, which need not be the
best code of the whole range.

Characteristics
---------------

The figures below are from the schematic with estimated wire loads, from the ``signoff run`` that ``.ci/run``
made in a clean clone on 2026-12-23. The worst value over the tt, slow and fast corners is given, and the trim and
sigma rows come from the kit's mismatch models with fixed seeds.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - Value
     - Limit
   * - FOUT, untrimmed
     - VIN 0.3 V, code 16, tt
     - 51.24 kHz
     - 47.5 to 52.5 kHz
   * - FOUT spread before trim
     - VIN 0.3 V, code 16, tt, 30 samples
     - 2.57% sigma/mean
     - at most 6%
   * - FOUT error after trim
     - VIN 0.3 V, 27 C, 1.2 V, 12 samples at each corner
     - -1.31 to +1.35%
     - within 2%
   * - Trim codes chosen
     - same runs
     - 13 to 17 (tt), 23 to 27 (slow), 5 to 8 (fast)
     -
   * - Trimmed drift
     - -40 to 105 C, 1.14 to 1.26 V
     - 5.41% (slow)
     - at most 12%
   * - INL
     - VIN 0.1 to 0.5 V, code 16
     - 0.85% of span (fast)
     - at most 1.5%
   * - FOUT ceiling
     - VIN up to the supply
     - 124.2 kHz (fast)
     - at most 250 kHz
   * - Wake-up
     - end of the second FOUT period after EN, VIN 0.3 V
     - 54.5 us (fast)
     - at most 100 us
   * - Active power
     - VIN 0.5 V, tt
     - 7.57 uW
     - at most 10 uW
   * - Power-down current
     - EN low, fast, 1.26 V, 105 C
     - 39.2 nA
     - at most 100 nA
   * - Power-down current
     - EN low, tt and slow
     - 1.30 nA
     - at most 5 nA
   * - Converter loop phase margin
     - VIN 0.1, 0.3 and 0.5 V
     - 70.1 deg (fast)
     - at least 60 deg
   * - Reference settling
     - EN step and supply ramp
     - 7.24 us (slow)
     - at most 20 us
   * - Trim span
     - code 16 to 0, and 16 to 31
     - -38.0%, +35.7%
     - at least 35% each way

How the blocks were sized
-------------------------

The converter forces VIN across 300 kOhm with a PMOS-input OTA that drives an NMOS transconductor into a PMOS
diode, mirrored 1:4 onto the pass device and 1:4 onto the twin. The OTA cannot drive the pass gate itself,
because its output stays below the pair's common source. A 100 kOhm rppd in the transconductor's source halves
the loop gain for stability, and four NMOS fed from one vbp unit cap the current near 1 uA, so FOUT stays under
a quarter of CLK for any VIN up to the supply. A 5 pF cap_cmim at the OTA output sets the dominant pole.

The mirror's stage 1 is a cascoded 24:5 NMOS mirror of 1u/12u units. Stage 2 is 176 PMOS diode units against 26
fixed units plus binary bits of 1 to 16 units, all 1u/5u. Units that share all four nets are drawn in the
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

Known limitations
-----------------

- FOUT can fall by a few parts in 10^5 when VIN rises above about 0.9 V at the slow corner, because the
  converter then sits on its current ceiling and the ceiling sags slightly (row monotonic, pending). Inside the
  input range FOUT rises with VIN at every corner.
- The trim span above code 16 is 35.7% at tt and slow, close to the 35% row, because 15 of 42 units is 35.7%
  by construction.
- A few mismatch draws stall ngspice's trapezoidal solver at the electrode pin. The trim, drift and wake-up
  benches rerun such a deck once with Gear integration and say so in their output.
- Nothing is drawn yet. Every figure is from the schematic, and the Verilog-A model, the controller's flow and
  the planted faults are not built.
- EN must be held low until both supplies are within range (see Operating conditions).
