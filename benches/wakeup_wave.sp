Lobira wake-up waveform from EN, VIN 0.3 V, trim code 16
.include cells/lobira_analog.spice
.include benches/pins.spice
.include benches/free_run.spice

.param vin_emf=0.3
.param code=16
.param sel=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(en) v(ready) v(fout) i(vdda)
tran 20n 120u 0 20n
wrdata wakeup_wave.dat v(en) v(ready) v(fout) i(vdda)
meas tran first_edge when v(fout)=0.6 rise=1
let first_edge_us = first_edge*1e6 - 1.005
echo "first_edge_us = $&first_edge_us"
.endc
.end
