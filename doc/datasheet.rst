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
     - high converts. Low stops the ring, clears COUNT and VALID and turns every bias off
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
runs from well below 1 V (on a slow ramp ready rose at 0.44 V at tt and 0.84 V at the slow corner, in
``benches/startup.sp``). With EN tied high during a slow supply ramp the controller would start its blank and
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

RESULTS_TABLE

Known limitations
-----------------

LIMITATIONS
