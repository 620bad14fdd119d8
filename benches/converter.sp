* Lobira converter transfer, twin current against VIN
.include cells/lobira_reference.spice
.include cells/lobira_converter.spice

vdd vdda 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k
vemf emf 0 0.3
rsrc emf vin 10meg
csrc vin 0 5p

* SEL 00, with the bandgap's outputs off
vrefen ref_en_src 0 0
rrefen ref_en_src ref_en 1k
vrefhi ref_hi_src 0 0
rrefhi ref_hi_src ref_hi 1k
rvreflo vref_lo 0 100k
rvrefhi vref_hi 0 100k

* bias from the real reference
xref vdda 0 en vbp icomp ready lobira_reference
xicomp icomp icomp vdda vdda sg13_lv_pmos w=4u l=4u

xconv vdda 0 en ref_en ref_hi vin vref_lo vref_hi vbp iout lobira_converter
vsense iout iin 0
xload iin iin 0 0 sg13_lv_nmos w=4u l=4u   $ stands in for the mirror input

.control
set num_threads=1
dc vemf 0.1 0.5 0.05
let current = i(vsense)
let volts = v(vin)
let last = length(current) - 1
let slope = (current[last] - current[0])/(volts[last] - volts[0])
let deviation = abs(current - current[0] - slope*(volts - volts[0]))
let inl_pct = 100*vecmax(deviation)/(current[last] - current[0])
let twin_low_ua = current[0]*1e6
let twin_high_ua = current[last]*1e6
echo "inl_pct = $&inl_pct"
echo "twin_low_ua = $&twin_low_ua"
echo "twin_high_ua = $&twin_high_ua"
.endc
.end
