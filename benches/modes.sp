Lobira reciprocal count with sleep after VALID, then EN low
.include cells/lobira_analog.spice
.include benches/controller.spice
.include benches/pins.spice
.include benches/clock.spice

.param vin_emf=0.3
.param code=16
.param sel=0
.param mode=3

* enable
* EN rises at 1 us and falls at 1.06 ms. VALID comes by about 0.98 ms at the slow corner's 39 kHz, so the
* channel sleeps with EN high for at least 80 us at every corner.
ven en_src 0 pwl(0 0 1u 0 1.01u {vdd} 1.06m {vdd} 1.06001m 0)
ren en_src en 1k

xanalog vdda 0 en sleep selected0 selected1 run vin trim0 trim1 trim2 trim3 trim4 fout ready ref_ready
+ lobira_analog
xctl vddd 0 clk en ready ref_ready fout window0 window1 mode0 mode1 sel0 sel1
+ count0 count1 count2 count3 count4 count5 count6 count7
+ count8 count9 count10 count11 count12 count13 count14 count15
+ valid run sleep selected0 selected1 lobira_controller_cosim

.control
set num_threads=1
* 20 ns steps follow FOUT's 17 ns fall, which a 50 ns step could take at once and fail to converge
tran 20n 1.09m 0 20n

meas tran tvalid when v(valid)=0.6 rise=1
meas tran tsleep when v(sleep)=0.6 rise=1
meas tran tready when v(ready)=0.6 fall=1
let tread = tvalid + 5u
let tquiet = tvalid + 40u
let tlast = 1.055m

* COUNT at VALID, and bits that move while asleep
let count = 0
let changed = 0
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran bit_level find v(count$bit) at=$&tread
  meas tran bit_low min v(count$bit) from=$&tread to=$&tlast
  meas tran bit_high max v(count$bit) from=$&tread to=$&tlast
  if bit_level gt 0.6
    let count = count + 2^$bit
    if bit_low lt 0.6
      let changed = changed + 1
    end
  else
    if bit_high gt 0.6
      let changed = changed + 1
    end
  end
end
meas tran valid_low min v(valid) from=$&tread to=$&tlast
if valid_low lt 0.6
  let changed = changed + 1
end

* FOUT over fifteen periods inside the timed span
* The blank holds at most nine rising edges at the fast corner, and the span times 33 after the restart.
meas tran span trig v(fout) val=0.6 rise=15 targ v(fout) val=0.6 rise=30
let fout_hz = 15/span
let fout_khz = fout_hz*1e-3

* COUNT is FOUT in units of 2 Hz
let count_error_pct = (2*count/fout_hz - 1)*100

* analog energy from EN to VALID
meas tran charge integ i(vdda) from=1u to=$&tvalid
meas tran vsupply avg v(vdda) from=1u to=$&tvalid
let energy_nj = -charge*vsupply*1e9

* supply current and FOUT asleep, once the biases have gone
meas tran idd avg i(vdda) from=$&tquiet to=$&tlast
let idd_na = abs(idd)*1e9
meas tran fout_peak max v(fout) from=$&tquiet to=$&tlast
let fout_mv = fout_peak*1e3

* COUNT and sleep after EN falls
let count_after = 0
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran bit_peak max v(count$bit) from=1.062m to=1.09m
  if bit_peak gt 0.6
    let count_after = count_after + 2^$bit
  end
end
meas tran sleep_peak max v(sleep) from=1.062m to=1.09m
let sleep_after_mv = sleep_peak*1e3

let valid_us = tvalid*1e6
let sleep_delay_us = (tsleep - tvalid)*1e6
let ready_fall_us = (tready - tvalid)*1e6
echo "fout_khz = $&fout_khz"
echo "count = $&count"
echo "count_error_pct = $&count_error_pct"
echo "valid_us = $&valid_us"
echo "energy_nj = $&energy_nj"
echo "held_changes = $&changed"
echo "idd_na = $&idd_na"
echo "fout_mv = $&fout_mv"
echo "count_after_en = $&count_after"
echo "sleep_after_en_mv = $&sleep_after_mv"
echo "sleep_delay_us = $&sleep_delay_us"
echo "ready_fall_us = $&ready_fall_us"
.endc
.end
