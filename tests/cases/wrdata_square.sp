Square wave for the period reader test
* Generator of wrdata_square.dat, the ngspice square wave of the period reader test
* (run: ngspice -b wrdata_square.sp in this folder)
vs a 0 pulse(0 1.2 1u 2u 2u 5u 20u)
r1 a 0 1k
.control
set num_threads=1
set numdgt=12
unset wr_vecnames
save v(a)
tran 0.5u 90u 0 0.5u
wrdata wrdata_square.dat v(a)
.endc
.end
