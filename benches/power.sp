Lobira analog active power, VIN 0.5 V, with VIN and then VREF_HI selected
.include cells/lobira_analog.spice
.include benches/pins.spice
.include benches/free_run.spice
.include benches/edge_stop.spice

.param vin_emf=0.5
.param code=16
.param sel=0

.control
set num_threads=1

* each run ends at its eighth FOUT edge
stop when v(edges8) > 0.5

* SEL 00
* 20 ns steps follow FOUT's 17 ns fall, which a 50 ns step could take at once and fail to converge
tran 20n 200u 0 20n
meas tran tstart when v(fout)=0.6 rise=4
meas tran tstop when v(fout)=0.6 rise=8
meas tran idd avg i(vdda) from=$&tstart to=$&tstop
meas tran vsupply avg v(vdda) from=$&tstart to=$&tstop
let analog_uw = -idd*vsupply*1e6
echo "analog_uw = $&analog_uw"
* kept as a variable, because the next run starts a new plot
set analog_power = "$&analog_uw"

* SEL 10, the bandgap on and the reference pair converting VREF_HI
alterparam sel=2
reset
stop when v(edges8) > 0.5
tran 20n 200u 0 20n
* new measure names, because a failed measure would keep the value of the first run
meas tran tstart_ref when v(fout)=0.6 rise=4
meas tran tstop_ref when v(fout)=0.6 rise=8
meas tran idd_ref avg i(vdda) from=$&tstart_ref to=$&tstop_ref
meas tran vsupply_ref avg v(vdda) from=$&tstart_ref to=$&tstop_ref
let reference_uw = -idd_ref*vsupply_ref*1e6
let worst_uw = $analog_power
if reference_uw gt worst_uw
  let worst_uw = reference_uw
end

echo "reference_uw = $&reference_uw"
echo "worst_uw = $&worst_uw"
.endc
.end
