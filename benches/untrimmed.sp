Lobira untrimmed frequency, VIN 0.3 V, code 16
.include cells/lobira_analog.spice
.include benches/pins.spice
.include benches/free_run.spice
.include benches/edge_stop.spice

.param vin_emf=0.3
.param code=16
.param sel=0

.control
set num_threads=1
* 20 ns steps follow FOUT's 17 ns fall, which a 50 ns step could take at once and fail to converge
stop when v(edges5) > 0.5
tran 20n 190u 0 20n
meas tran span trig v(fout) val=0.6 rise=2 targ v(fout) val=0.6 rise=5
let fout_khz = 3/span/1e3
echo "fout_khz = $&fout_khz"
.endc
.end
