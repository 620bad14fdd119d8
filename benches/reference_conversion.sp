Lobira VREF_HI conversion from a cold start, reciprocal count, code 16, shortest window
.include cells/lobira_analog.spice
.include benches/controller.spice
.include benches/pins.spice
.include benches/clock.spice

.param vin_emf=0.3
.param code=16
.param mode=1
.param sel=2

* enable
ven en_src 0 pwl(0 0 1u 0 1.01u {vdd})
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
tran 20n 880u 0 20n

* COUNT read 5 us after VALID
meas tran tvalid when v(valid)=0.6 rise=1
meas tran tref when v(ref_ready)=0.6 rise=1
let tread = tvalid + 5u
let count = 0
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran bit_level find v(count$bit) at=$&tread
  if bit_level gt 0.6
    let count = count + 2^$bit
  end
end

* settled period, inside the timed span
meas tran span trig v(fout) val=0.6 rise=20 targ v(fout) val=0.6 rise=30
let settled = span/10
let fout_khz = 1e-3/settled
let count_error_pct = 100*(count*2/fout_khz/1e3 - 1)

* first period from EN within 1% of the settled one
let rise = 1
let found = 0
while found = 0
  let next = rise + 1
  meas tran period trig v(fout) val=0.6 rise=$&rise targ v(fout) val=0.6 rise=$&next
  if abs(period/settled - 1) lt 0.01
    let found = 1
  else
    let rise = next
  end
  if rise gt 19
    let found = 2
  end
end
meas tran settled_at when v(fout)=0.6 rise=$&next
let valid_margin_us = (tvalid - settled_at)*1e6
* no period within 1% before the timed span fails the row
if found = 2
  let valid_margin_us = -1e3
end
let valid_us = tvalid*1e6
let ref_ready_us = tref*1e6

echo "fout_khz = $&fout_khz"
echo "count = $&count"
echo "count_error_pct = $&count_error_pct"
echo "ref_ready_us = $&ref_ready_us"
echo "valid_margin_us = $&valid_margin_us"
echo "valid_us = $&valid_us"
.endc
.end
