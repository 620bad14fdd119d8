Lobira analog active power, VIN 0.5 V
.include cells/lobira_channel.spice
.include benches/pins.spice
.include benches/free_run.spice

.param vin_emf=0.5
.param code=16

.control
set num_threads=1
* 20 ns steps follow FOUT's 17 ns fall, which a 50 ns step could take at once and fail to converge
tran 20n 160u 0 20n
meas tran tstart when v(fout)=0.6 rise=4
meas tran tstop when v(fout)=0.6 rise=8
meas tran idd avg i(vdda) from=$&tstart to=$&tstop
meas tran vsupply avg v(vdda) from=$&tstart to=$&tstop
let analog_uw = -idd*vsupply*1e6
echo "analog_uw = $&analog_uw"
.endc
.end
