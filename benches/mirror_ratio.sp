Lobira mirror ratio at trim code 16, oscillator as load
.include cells/lobira_mirror.spice
.include cells/lobira_oscillator.spice

* supplies
vdd vdda 0 {vdd}
vbench bench 0 {vdd}

* vbp stand-in for the reference
xref vbp vbp bench bench sg13_lv_pmos w=1u l=4u
iref vbp 0 0.25u

* en with a real edge, code 16 through pad resistance
ven en_src 0 pwl(0 0 2u 0 2.02u {vdd})
ren en_src en 1k
rrun 0 run 1k
rtrim0 0 trim0 1k
rtrim1 0 trim1 1k
rtrim2 0 trim2 1k
rtrim3 0 trim3 1k
vtrim4 trim4_src 0 {vdd}
rtrim4 trim4_src trim4 1k

* 1 uA with 100 MOhm across it, no compensation current
iin bench feed 1u
rin bench feed 100meg
vin_sense feed iin 0

xmirror vdda 0 en trim0 trim1 trim2 trim3 trim4 iin icomp iout lobira_mirror
vout_sense iout ring 0
xosc vdda 0 en run vbp ring fout lobira_oscillator
cload fout 0 5f

.control
set num_threads=1
save i(vout_sense) i(vin_sense)
tran 0.1u 30u 0 0.2u
meas tran current_out avg i(vout_sense) from=25u to=30u
meas tran current_in avg i(vin_sense) from=25u to=30u
let ratio = current_out/current_in
echo "ratio = $&ratio"
.endc
.end
