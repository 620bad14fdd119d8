Lobira channel with its controller, VIN 0.3 V, code 16, shortest window
.include cells/lobira_analog.spice
.include benches/controller.spice
.include benches/pins.spice
.include benches/clock.spice

.param vin_emf=0.3
.param code=16
.param sel=0
.param mode=0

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
* 20 ns maximum step
* FOUT falls in about 17 ns at the end of a 160 ns swing of the oscillator's output stage. With 100 ns
* steps a step could take the whole fall at once and fail to converge, and the run stopped with
* "timestep too small" at 1.25e-19 s. 20 ns steps follow the swing.
tran 20n 1.25m 0 20n

* COUNT read 5 us after VALID
meas tran tvalid when v(valid)=0.6 rise=1
let tread = tvalid + 5u
let count = 0
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran bit_level find v(count$bit) at=$&tread
  if bit_level gt 0.6
    let count = count + 2^$bit
  end
end

* settled period, well inside the gate window
meas tran span trig v(fout) val=0.6 rise=20 targ v(fout) val=0.6 rise=40
let settled = span/20
let fout_khz = 1e-3/settled
let window_s = 1024e-6
let count_error_lsb = count - window_s/settled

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
  if rise gt 30
    let found = 2
  end
end
meas tran settled_at when v(fout)=0.6 rise=$&next
let valid_margin_us = (tvalid - settled_at)*1e6
let valid_us = tvalid*1e6

echo "fout_khz = $&fout_khz"
echo "count = $&count"
echo "count_error_lsb = $&count_error_lsb"
echo "valid_margin_us = $&valid_margin_us"
echo "valid_us = $&valid_us"
.endc
.end
