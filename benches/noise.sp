Lobira ring-current noise at VIN 0.3 V, trim code 16, ring parked
.include cells/lobira_reference.spice
.include cells/lobira_converter.spice
.include cells/lobira_mirror.spice
.include cells/lobira_oscillator.spice
.include benches/pins.spice

.param vin_emf=0.3

* KLU has no noise analysis, so this deck goes back to Sparse 1.3
.option sparse
.param code=16
.param sel=0

* blocks as in the channel, with the ring current net at the top level
* The ring is parked with run low, so the operating point is static and .noise can run. The ring's
* bias diode still takes the mirror's output current, as it does while the ring runs.
ven en 0 {vdd}
rrun 0 run 1k
xref vdda 0 en vbp icomp ready lobira_reference
xconv vdda 0 en 0 0 vin 0 0 vbp ifine lobira_converter
xmirror vdda 0 en trim0 trim1 trim2 trim3 trim4 ifine icomp mirror_out lobira_mirror
vring mirror_out iring 0
xosc vdda 0 en run vbp iring fout lobira_oscillator

* noise input, so that inoise is the noise of the ring current
iprobe 0 iring dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let ring_na = i(vring)*1e9
echo "ring_na = $&ring_na"
noise v(iring) iprobe dec 10 0.01 1meg
setplot noise1
wrdata ring_noise.dat inoise_spectrum
.endc
.end
