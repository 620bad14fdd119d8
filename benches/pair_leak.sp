* Lobira converter, twin current of a reference reading against the electrode's potential
.include cells/lobira_reference.spice
.include cells/lobira_converter.spice

vdd vdda 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k
vemf emf 0 0.1
rsrc emf vin 10meg
csrc vin 0 5p

* select lines as the enable gate drives them, SEL 01 to start
vselen ref_en_src 0 {vdd}
rselen ref_en_src ref_en 1k
vselhi ref_hi_src 0 0
rselhi ref_hi_src ref_hi 1k

* The references stand in for the bandgap's taps on an rppd string fed with about 0.2 uA,
* with the string below each tap as its source resistance.
vreflo reflo_src 0 0.15
rreflo reflo_src vref_lo 750k
vrefhi refhi_src 0 0.45
rrefhi refhi_src vref_hi 2.25meg

* bias from the real reference
xref vdda 0 en vbp icomp ready lobira_reference
xicomp icomp icomp vdda vdda sg13_lv_pmos w=4u l=4u

xconv vdda 0 en ref_en ref_hi vin vref_lo vref_hi vbp iout lobira_converter
vsense iout iin 0
xload iin iin 0 0 sg13_lv_nmos w=4u l=4u   $ stands in for the mirror input

.control
set num_threads=1
set numdgt=10
* Each change of twin current is referred to VIN through the converter's 1/300 kOhm.
* SEL 01
dc vemf 0.1 0.5 0.4
let current = i(vsense)
let leak_lo_uv = abs(current[1] - current[0])*300e3*1e6
let sel01_twin_ua = current[0]*1e6
echo "leak_lo_uv = $&leak_lo_uv"
echo "sel01_twin_ua = $&sel01_twin_ua"
set leak_lo = $&leak_lo_uv

* SEL 10
let supply = v(vdda)[0]
alter vselhi dc = $&supply
dc vemf 0.1 0.5 0.4
let current = i(vsense)
let leak_hi_uv = abs(current[1] - current[0])*300e3*1e6
let sel10_twin_ua = current[0]*1e6
echo "leak_hi_uv = $&leak_hi_uv"
echo "sel10_twin_ua = $&sel10_twin_ua"
let leak_uv = max($leak_lo, leak_hi_uv)
echo "leak_uv = $&leak_uv"

* SEL 00
alter vselen dc = 0
alter vselhi dc = 0
dc vemf 0.1 0.5 0.2
let current = i(vsense)
let sel00_twin_100mv_ua = current[0]*1e6
let sel00_twin_300mv_ua = current[1]*1e6
let sel00_twin_500mv_ua = current[2]*1e6
echo "sel00_twin_100mv_ua = $&sel00_twin_100mv_ua"
echo "sel00_twin_300mv_ua = $&sel00_twin_300mv_ua"
echo "sel00_twin_500mv_ua = $&sel00_twin_500mv_ua"
.endc
.end
