Lobira supply current by block, VIN 0.5 V
.include cells/lobira_reference.spice
.include cells/lobira_converter.spice
.include cells/lobira_mirror.spice
.include cells/lobira_oscillator.spice
.include benches/pins.spice

.param vin_emf=0.5
.param code=16
.param sel=0

* The channel's wiring, with a supply for each block and a probe in each current between blocks.
* vdda from the pins stays for the trim sources.
vref vdda_ref 0 {vdd}
vconv vdda_conv 0 {vdd}
vmirror vdda_mirror 0 {vdd}
vosc vdda_osc 0 {vdd}

ven en_src 0 pwl(0 0 1u 0 1.01u {vdd})
ren en_src en 1k
rrun en_src run 1k

xref vdda_ref 0 en vbp icomp_ref ready lobira_reference
xconv vdda_conv 0 en 0 0 vin 0 0 vbp ifine_conv lobira_converter
vtwin ifine_conv ifine 0
vicomp icomp icomp_ref 0
xmirror vdda_mirror 0 en trim0 trim1 trim2 trim3 trim4 ifine icomp iring_mirror lobira_mirror
viring iring_mirror iring 0
xosc vdda_osc 0 en run vbp iring fout lobira_oscillator
cload fout 0 10f

.control
set num_threads=1
* 20 ns steps, as in the power bench
tran 20n 160u 0 20n
meas tran tstart when v(fout)=0.6 rise=4
meas tran tstop when v(fout)=0.6 rise=8
meas tran i_ref avg i(vref) from=$&tstart to=$&tstop
meas tran i_conv avg i(vconv) from=$&tstart to=$&tstop
meas tran i_mirror avg i(vmirror) from=$&tstart to=$&tstop
meas tran i_osc avg i(vosc) from=$&tstart to=$&tstop
meas tran i_twin avg i(vtwin) from=$&tstart to=$&tstop
meas tran i_icomp avg i(vicomp) from=$&tstart to=$&tstop
meas tran i_iring avg i(viring) from=$&tstart to=$&tstop
meas tran supply avg v(vdda) from=$&tstart to=$&tstop

* block supplies
let reference_ua = -i_ref*1e6
let converter_ua = -i_conv*1e6
let mirror_ua = -i_mirror*1e6
let oscillator_ua = -i_osc*1e6
let total_uw = (reference_ua + converter_ua + mirror_ua + oscillator_ua)*supply
echo "reference_ua = $&reference_ua"
echo "converter_ua = $&converter_ua"
echo "mirror_ua = $&mirror_ua"
echo "oscillator_ua = $&oscillator_ua"
echo "total_uw = $&total_uw"

* currents between blocks, and what they leave of each block
* The pass device carries the twin's current within its mismatch, so the converter's bias is
* what the two leave.
let twin_ua = i_twin*1e6
let icomp_ua = i_icomp*1e6
let ring_ua = i_iring*1e6
let converter_bias_ua = converter_ua - 2*twin_ua
let stage1_ua = mirror_ua - ring_ua - icomp_ua
let oscillator_less_ring_ua = oscillator_ua - ring_ua
echo "twin_ua = $&twin_ua"
echo "icomp_ua = $&icomp_ua"
echo "ring_ua = $&ring_ua"
echo "converter_bias_ua = $&converter_bias_ua"
echo "stage1_ua = $&stage1_ua"
echo "oscillator_less_ring_ua = $&oscillator_less_ring_ua"

* Every device's current at the last time point, for reading against the netlist.
show n : ids
.endc
.end
