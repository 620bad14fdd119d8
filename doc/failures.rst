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
