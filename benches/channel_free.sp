Lobira assembled channel free-running, VIN 0.3 V, code 16
.include cells/lobira_channel.spice
.include benches/pins.spice
.include benches/free_run.spice

.param vin_emf=0.3
.param code=16
.csparam vhalf={vdd/2}

.control
set num_threads=1
save v(fout)
* 20 ns steps follow FOUT's 17 ns fall
tran 20n 260u 0 20n

* six periods after the first two, which at slow end near 230 us
meas tran tstart when v(fout)=$&vhalf rise=3
meas tran tstop when v(fout)=$&vhalf rise=9
let fout_khz = 6/(tstop - tstart)/1e3
echo "fout_khz = $&fout_khz"
.endc
.end
