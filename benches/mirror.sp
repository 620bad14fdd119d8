* Lobira mirror with the oscillator as load, at trim codes 16, 0 and 31
.include cells/lobira_mirror.spice
.include cells/lobira_oscillator.spice

.param code=16

* supplies
vdd vdda 0 {vdd}
vbench bench 0 {vdd}

* vbp stand-in for the reference
xref vbp vbp bench bench sg13_lv_pmos w=1u l=4u
iref vbp 0 0.25u

* en with a real edge, run and trim static through pad resistance
ven en_src 0 pwl(0 0 5u 0 5.02u {vdd})
ren en_src en 1k
rrun 0 run 1k
vtrim0 trim0_src 0 {vdd*(floor(code/1) - 2*floor(code/2))}
rtrim0 trim0_src trim0 1k
vtrim1 trim1_src 0 {vdd*(floor(code/2) - 2*floor(code/4))}
rtrim1 trim1_src trim1 1k
vtrim2 trim2_src 0 {vdd*(floor(code/4) - 2*floor(code/8))}
rtrim2 trim2_src trim2 1k
vtrim3 trim3_src 0 {vdd*(floor(code/8) - 2*floor(code/16))}
rtrim3 trim3_src trim3 1k
vtrim4 trim4_src 0 {vdd*(floor(code/16) - 2*floor(code/32))}
rtrim4 trim4_src trim4 1k

* stand-ins for the converter twin and the reference
* 1 uA with 100 MOhm across it feeds iin, and icomp sinks 0.38 uA from the moment en rises.
iin bench iin 1u
rin bench iin 100meg
icomp icomp 0 pwl(0 0 5u 0 5.5u 0.38u)

xmirror vdda 0 en trim0 trim1 trim2 trim3 trim4 iin icomp iout lobira_mirror
vsense iout ring 0
xosc vdda 0 en run vbp ring fout lobira_oscillator
cload fout 0 5f

.control
set num_threads=1
save i(vsense)

* code 16, with settling after en
tran 0.1u 40u 0 0.2u
meas tran i16 avg i(vsense) from=30u to=40u
let miss = abs(i(vsense) - i16) - 0.01*i16
meas tran t_settle when miss=0 cross=last
let settle_us = t_settle*1e6 - 5.01
let iout_na = i16*1e9
echo "settle_us = $&settle_us"
echo "iout_na = $&iout_na"
set current16 = $&i16

* codes 0 and 31
alterparam code=0
reset
tran 0.1u 40u 0 0.2u
meas tran i0 avg i(vsense) from=30u to=40u
set current0 = $&i0
alterparam code=31
reset
tran 0.1u 40u 0 0.2u
meas tran i31 avg i(vsense) from=30u to=40u
set current31 = $&i31

let span_low_pct = 100*(1 - $current0/$current16)
let span_high_pct = 100*($current31/$current16 - 1)
echo "span_low_pct = $&span_low_pct"
echo "span_high_pct = $&span_high_pct"
.endc
.end
