Lobira assembled channel free-running, VIN 0.3 V, code 16
.include cells/lobira_channel.spice
.include benches/pins.spice

.param vin_emf=0.3
.param code=16
.param sel=0
.csparam vhalf={vdd/2}

* EN and run rise together, sleep low
* The bandgap is not part of the drawn channel, so its two reference inputs are held at VSS, where the
* bandgap leaves them while it is off with SEL at 00.
ven en_src 0 pwl(0 0 1u 0 1.01u {vdd})
ren en_src en 1k
rrun en_src run 1k
vsleep sleep_src 0 0
rsleep sleep_src sleep 1k

xchannel vdda 0 en sleep sel0 sel1 run vin 0 0 trim0 trim1 trim2 trim3 trim4 fout ready ref_en lobira_channel
cload fout 0 10f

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
