* Lobira enable gate alone through the four input states, with the channel's en load
.include cells/lobira_enable.spice

* supplies
* The load devices hang off their own supply so that idd is the gate's alone.
vdd vdda 0 {vdd}
vbench bench 0 {vdd}

* en and sleep through pad resistance with real edges
ven en_src 0 pwl(0 0 2u 0 2.01u {vdd} 4u {vdd} 4.01u 0 8u 0 8.01u {vdd} 14u {vdd} 14.01u 0)
ren en_src en 1k
vsleep sleep_src 0 pwl(0 0 6u 0 6.01u {vdd} 10u {vdd} 10.01u 0 12u 0 12.01u {vdd} 16u {vdd} 16.01u {vdd/2})
rsleep sleep_src sleep 1k

xgate vdda 0 en sleep enable lobira_enable

* en inputs of the four blocks, gate area summed by length, and the wire of the channel's en net
xload_n1 0 enable 0 0 sg13_lv_nmos w=2.5u l=0.13u
xload_n2 0 enable 0 0 sg13_lv_nmos w=2u l=0.5u
xload_p bench enable bench bench sg13_lv_pmos w=4.7u l=0.5u
cwire enable 0 210f

.csparam vhalf={vdd/2}
.csparam vfull={vdd}

.control
set num_threads=1
save v(en) v(sleep) v(enable) i(vdd)
tran 1n 18u 0 1n

* levels at the end of each state, against the rail the state asks for
let worst = 0
foreach at 1.9u 5.9u 7.9u 9.9u 13.9u 15.9u 17.9u
  meas tran level find v(enable) at=$at
  let worst = max(worst, abs(level))
end
foreach at 3.9u 11.9u
  meas tran level find v(enable) at=$at
  let worst = max(worst, abs($&vfull - level))
end
let enable_level_mv = worst*1e3

* edges, each from the input's crossing to the output's
meas tran wake_s trig v(en) val=$&vhalf rise=1 targ v(enable) val=$&vhalf rise=1
meas tran off_s trig v(en) val=$&vhalf fall=1 targ v(enable) val=$&vhalf fall=1
meas tran sleep_s trig v(sleep) val=$&vhalf rise=2 targ v(enable) val=$&vhalf fall=2
meas tran resume_s trig v(sleep) val=$&vhalf fall=1 targ v(enable) val=$&vhalf rise=2
meas tran rise_s trig v(enable) val=0.12 rise=1 targ v(enable) val=1.0 rise=1
let wake_ns = wake_s*1e9
let off_ns = off_s*1e9
let sleep_ns = sleep_s*1e9
let resume_ns = resume_s*1e9
let rise_ns = rise_s*1e9
let edge_ns = max(max(wake_ns, off_ns), max(sleep_ns, resume_ns))

* supply current with en low, sleep low, high and at mid-rail, and asleep
meas tran idd_low avg i(vdd) from=5.5u to=5.9u
meas tran idd_low_sleep avg i(vdd) from=7.5u to=7.9u
meas tran idd_low_mid avg i(vdd) from=17.5u to=17.9u
meas tran idd_asleep avg i(vdd) from=13.5u to=13.9u
let low_na = abs(idd_low)*1e9
let low_sleep_na = abs(idd_low_sleep)*1e9
let low_mid_na = abs(idd_low_mid)*1e9
let asleep_na = abs(idd_asleep)*1e9

echo "enable_level_mv = $&enable_level_mv"
echo "wake_ns = $&wake_ns"
echo "off_ns = $&off_ns"
echo "sleep_ns = $&sleep_ns"
echo "resume_ns = $&resume_ns"
echo "rise_ns = $&rise_ns"
echo "edge_ns = $&edge_ns"
echo "low_na = $&low_na"
echo "low_sleep_na = $&low_sleep_na"
echo "low_mid_na = $&low_mid_na"
echo "asleep_na = $&asleep_na"
.endc
.end
