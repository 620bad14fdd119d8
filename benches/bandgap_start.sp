* Lobira bandgap start-up from ref_en rising, loaded with the converter's reference switch and pair gate
.include cells/lobira_bandgap.spice

vdd vdda 0 {vdd}

* ref_en from the enable gate, through its output resistance with a real edge
ven en_src 0 pwl(0 0 2u 0 2.01u {vdd})
ren en_src ref_en 1k

xbg vdda 0 ref_en vref_lo vref_hi ready lobira_bandgap

* reference switches into the pair gate, VREF_HI selected
xswhi vref_hi vdda pair_gate 0 sg13_lv_nmos w=0.5u l=0.13u
xswlo vref_lo 0 pair_gate 0 sg13_lv_nmos w=0.5u l=0.13u
xpair pair_drain pair_gate pair_source vdda sg13_lv_pmos w=2u l=2u
vsource pair_source 0 0.8
vdrain pair_drain 0 0.2
cwire_hi vref_hi 0 5f
cwire_lo vref_lo 0 5f

* controller input and wire on ready
cready ready 0 10f

.csparam vhalf={vdd/2}

.control
set num_threads=1
save v(ref_en) v(ready) v(vref_hi) v(vref_lo)
tran 5n 80u 0 50n

* final values at the end of the run, 78 us after ref_en
meas tran hi_final find v(vref_hi) at=79.9u
meas tran lo_final find v(vref_lo) at=79.9u
let hi_error = abs(v(vref_hi)/hi_final - 1)

meas tran ready_s trig v(ref_en) val=$&vhalf rise=1 targ v(ready) val=$&vhalf rise=1
meas tran en_at when v(ref_en)=$&vhalf rise=1
meas tran hi_at when hi_error=1e-3 fall=last
let ready_us = ready_s*1e6
let settle_us = (hi_at - en_at)*1e6
let hi_final_v = hi_final
let lo_final_v = lo_final

echo "ready_us = $&ready_us"
echo "settle_us = $&settle_us"
echo "vref_hi_v = $&hi_final_v"
echo "vref_lo_v = $&lo_final_v"
.endc
.end
