Lobira power-down after a conversion, EN falling while FOUT is high
.include cells/lobira_analog.spice
.include benches/controller.spice
.include benches/pins.spice
.include benches/clock.spice

.param vin_emf=0.3
.param code=16
.param sel=0
.param mode=0

* enable sequencing
* EN rises at 1 us and falls on the first FOUT rising edge after VALID, so it always falls while FOUT is high.
vstart start_src 0 pwl(0 0 1u 0 1.01u {vdd})
abridge_seq [start_src valid fout] [start_d valid_d fout_d] sequence_in
.model sequence_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd})
astop valid_d fout_d null null stop_d stopb_d stop_flop
.model stop_flop d_dff(clk_delay=10n set_delay=10n reset_delay=10n)
aenable [start_d stopb_d] en_d enable_and
.model enable_and d_and(rise_delay=10n fall_delay=10n)
abridge_en [en_d] [en_src] sequence_out
.model sequence_out dac_bridge(out_low=0 out_high={vdd} t_rise=10n t_fall=10n)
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
tran 20n 1.26m 0 20n
meas tran tvalid when v(valid)=0.6 rise=1
meas tran tfall when v(en)=0.6 fall=1

* FOUT as EN starts to fall
meas tran tleave when v(en)=1.0 fall=1
meas tran fout_at_fall find v(fout) at=$&tleave
let tquiet = tfall + 2u
let tend = tfall + 60u
let tidle = tfall + 30u

* FOUT and COUNT after EN falls
meas tran fout_peak max v(fout) from=$&tquiet to=$&tend
let fout_mv = fout_peak*1e3
let count = 0
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran bit_peak max v(count$bit) from=$&tquiet to=$&tend
  if bit_peak gt 0.6
    let count = count + 2^$bit
  end
end

* analog supply current once settled
* The run ends at 1.26 ms, because at the slow corner the solver stalls on the supply branch near 1.28 ms.
meas tran idd avg i(vdda) from=$&tidle to=$&tend
let idd_na = abs(idd)*1e9

let fall_after_valid_us = (tfall - tvalid)*1e6
let fout_at_fall_v = fout_at_fall
echo "fout_mv = $&fout_mv"
echo "count = $&count"
echo "idd_na = $&idd_na"
echo "fall_after_valid_us = $&fall_after_valid_us"
echo "fout_at_fall_v = $&fout_at_fall_v"
.endc
.end
