Lobira reciprocal count against VIN, record
.include cells/lobira_analog.spice
.include benches/controller.spice
.include benches/pins.spice
.include benches/clock.spice

.param vin_emf=0.3
.param code=16
.param sel=0
.param mode=1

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
* 20 ns steps follow FOUT's 17 ns fall. VALID comes by about 1.23 ms at VIN 0.1 V and the slow corner.
tran 20n 1.3m 0 20n

meas tran tvalid when v(valid)=0.6 rise=1
let tread = tvalid + 5u
let count = 0
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran bit_level find v(count$bit) at=$&tread
  if bit_level gt 0.6
    let count = count + 2^$bit
  end
end

meas tran span trig v(fout) val=0.6 rise=15 targ v(fout) val=0.6 rise=30
let fout_hz = 15/span
let fout_khz = fout_hz*1e-3
let count_error_pct = (2*count/fout_hz - 1)*100
let valid_us = tvalid*1e6

echo "fout_khz = $&fout_khz"
echo "count = $&count"
echo "count_error_pct = $&count_error_pct"
echo "valid_us = $&valid_us"
.endc
.end
