* Lobira oscillator alone at a fixed ring current
.include cells/lobira_oscillator.spice

.param iring=140n

* supplies
* The bench current sources hang off their own supply so that idd_ua is the oscillator's alone.
vdd vdda 0 {vdd}
vbench bench 0 {vdd}

* vbp stand-in for the reference
* One PMOS unit as a diode at 0.25 uA gives the vbp that the reference would give.
xref vbp vbp bench bench sg13_lv_pmos w=1u l=4u
iref vbp 0 0.25u

* ring current
iring bench iin {iring}

* en and run with real edges
ven en_src 0 pwl(0 0 1u 0 1.02u {vdd})
ren en_src en 1k
vrun run_src 0 pwl(0 0 10u 0 10.02u {vdd})
rrun run_src run 1k

xosc vdda 0 en run vbp iin fout lobira_oscillator
cload fout 0 5f
.csparam vhalf={vdd/2}

.control
set num_threads=1
save v(fout) v(run) v(xosc.ring3) i(vdd)
tran 20n 200u
meas tran first_edge_s trig v(run) val=$&vhalf rise=1 targ v(fout) val=$&vhalf rise=1
meas tran t_start when v(fout)=$&vhalf rise=2
meas tran t_stop when v(fout)=$&vhalf rise=5
let fout_khz = 3/(t_stop - t_start)/1e3
let first_edge_us = first_edge_s*1e6
meas tran ring_max max v(xosc.ring3) from=$&t_start to=$&t_stop
meas tran ring_min min v(xosc.ring3) from=$&t_start to=$&t_stop
let swing_v = ring_max - ring_min
meas tran idd_avg avg i(vdd) from=$&t_start to=$&t_stop
let idd_ua = -idd_avg*1e6
echo "fout_khz = $&fout_khz"
echo "first_edge_us = $&first_edge_us"
echo "swing_v = $&swing_v"
echo "idd_ua = $&idd_ua"
.endc
.end
