* Lobira enable gate alone through the four input states and the four SEL codes, with its loads
.include cells/lobira_enable.spice

* supplies
* The load devices hang off their own supply so that idd is the gate's alone.
vdd vdda 0 {vdd}
vbench bench 0 {vdd}

* en and sleep through pad resistance with real edges
ven en_src 0 pwl(0 0 2u 0 2.01u {vdd} 4u {vdd} 4.01u 0 8u 0 8.01u {vdd} 14u {vdd} 14.01u 0 18u 0 18.01u {vdd}
+ 30u {vdd} 30.01u 0)
ren en_src en 1k
vsleep sleep_src 0 pwl(0 0 6u 0 6.01u {vdd} 10u {vdd} 10.01u 0 12u 0 12.01u {vdd} 16u {vdd} 16.01u {vdd/2}
+ 18u {vdd/2} 18.01u 0 26u 0 26.01u {vdd} 30u {vdd} 30.01u 0)
rsleep sleep_src sleep 1k

* SEL from the controller's registers, 00 until 20 us, then 01, 10, 11, and 10, 01, 01, 10 with
* sleep high or EN low
vsel0 sel0_src 0 pwl(0 0 20u 0 20.01u {vdd} 22u {vdd} 22.01u 0 24u 0 24.01u {vdd} 26u {vdd} 26.01u 0
+ 28u 0 28.01u {vdd} 32u {vdd} 32.01u 0)
rsel0 sel0_src sel0 1k
vsel1 sel1_src 0 pwl(0 0 22u 0 22.01u {vdd} 26u {vdd} 26.01u {vdd} 28u {vdd} 28.01u 0 32u 0 32.01u {vdd})
rsel1 sel1_src sel1 1k

xgate vdda 0 en sleep sel0 sel1 enable ref_en ref_hi lobira_enable

* en inputs of the four blocks, gate area summed by length, and the wire of the channel's en net
xload_n1 0 enable 0 0 sg13_lv_nmos w=2.5u l=0.13u
xload_n2 0 enable 0 0 sg13_lv_nmos w=2u l=0.5u
xload_p bench enable bench bench sg13_lv_pmos w=4.7u l=0.5u
cwire enable 0 210f

* ref_en into the bandgap's enable inputs and the converter's steering, ref_hi into the reference switches
xref_n 0 ref_en 0 0 sg13_lv_nmos w=1.5u l=0.13u
xref_p bench ref_en bench bench sg13_lv_pmos w=1u l=0.5u
cref_wire ref_en 0 30f
xhi_n 0 ref_hi 0 0 sg13_lv_nmos w=1u l=0.13u
xhi_p bench ref_hi bench bench sg13_lv_pmos w=1u l=0.13u
chi_wire ref_hi 0 30f

.csparam vhalf={vdd/2}
.csparam vfull={vdd}

.control
set num_threads=1
save v(en) v(sleep) v(enable) v(ref_en) v(ref_hi) i(vdd)
tran 1n 34u 0 1n

* levels at the end of each state, against the rail the state asks for
let worst = 0
foreach at 1.9u 5.9u 7.9u 9.9u 13.9u 15.9u 17.9u 27.9u 29.9u 31.9u 33.9u
  meas tran level find v(enable) at=$at
  let worst = max(worst, abs(level))
end
foreach at 3.9u 11.9u 19.9u 21.9u 23.9u 25.9u
  meas tran level find v(enable) at=$at
  let worst = max(worst, abs($&vfull - level))
end
let enable_level_mv = worst*1e3

* reference select: ref_en high for SEL 01 and 10 only while enabled, ref_hi for 10 only
let worst = 0
foreach at 1.9u 3.9u 5.9u 7.9u 9.9u 11.9u 13.9u 15.9u 17.9u 19.9u 25.9u 27.9u 29.9u 31.9u 33.9u
  meas tran level find v(ref_en) at=$at
  let worst = max(worst, abs(level))
end
foreach at 21.9u 23.9u
  meas tran level find v(ref_en) at=$at
  let worst = max(worst, abs($&vfull - level))
end
foreach at 1.9u 3.9u 5.9u 7.9u 9.9u 11.9u 13.9u 15.9u 17.9u 19.9u 21.9u 25.9u 27.9u 29.9u 31.9u 33.9u
  meas tran level find v(ref_hi) at=$at
  let worst = max(worst, abs(level))
end
meas tran level find v(ref_hi) at=23.9u
let worst = max(worst, abs($&vfull - level))
let select_level_mv = worst*1e3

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
echo "select_level_mv = $&select_level_mv"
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
