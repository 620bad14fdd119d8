Lobira reference alone, EN step from cold with its channel loads
.include cells/lobira_reference.spice

vdd vdda 0 {vdd}
ven en_src 0 pwl(0 0 10n 0 20n {vdd})
ren en_src en 1k
xref vdda 0 en vbp icomp ready lobira_reference

* vbp units of the converter (four high) and the oscillator, each into an NMOS diode, and a probe unit
xconv_unit1 vlim vbp conv_mid1 vdda sg13_lv_pmos w=1u l=4u
xconv_unit2 conv_mid1 vbp conv_mid2 vdda sg13_lv_pmos w=1u l=4u
xconv_unit3 conv_mid2 vbp conv_mid3 vdda sg13_lv_pmos w=1u l=4u
xconv_unit4 conv_mid3 vbp vdda vdda sg13_lv_pmos w=1u l=4u
xconv_sink1 vlim vlim sink_mid1 0 sg13_lv_nmos w=1u l=2u
xconv_sink2 sink_mid1 vlim sink_mid2 0 sg13_lv_nmos w=1u l=2u
xconv_sink3 sink_mid2 vlim sink_mid3 0 sg13_lv_nmos w=1u l=2u
xconv_sink4 sink_mid3 vlim 0 0 sg13_lv_nmos w=1u l=2u
xosc_unit out_top vbp vdda vdda sg13_lv_pmos w=1u l=4u
xosc_sink out_top out_top 0 0 sg13_lv_nmos w=1u l=2u
xprobe probe vbp vdda vdda sg13_lv_pmos w=1u l=4u
vprobe probe 0 0

* stage-2 diode stand-in on icomp
xdio1 icomp icomp vdda vdda sg13_lv_pmos w=1u l=4u
xdio2 icomp icomp vdda vdda sg13_lv_pmos w=1u l=4u
xdio3 icomp icomp vdda vdda sg13_lv_pmos w=1u l=4u
xdio4 icomp icomp vdda vdda sg13_lv_pmos w=1u l=4u

* channel wiring and the controller's ready input
cw_vbp vbp 0 20f
cw_icomp icomp 0 15f
cready ready 0 5f

.control
set num_threads=1
save v(ready) v(vdda) @n.xprobe.nsg13_lv_pmos[ids] @n.xdio1.nsg13_lv_pmos[ids] @n.xdio2.nsg13_lv_pmos[ids]
+ @n.xdio3.nsg13_lv_pmos[ids] @n.xdio4.nsg13_lv_pmos[ids]
tran 20n 200u uic

* The probe's channel current is read, because the branch current of vprobe also
* carries the drain's charging current.
let unit = @n.xprobe.nsg13_lv_pmos[ids]
let diodes = @n.xdio1.nsg13_lv_pmos[ids] + @n.xdio2.nsg13_lv_pmos[ids] + @n.xdio3.nsg13_lv_pmos[ids] + @n.xdio4.nsg13_lv_pmos[ids]
meas tran unit_final find unit at=199u
meas tran diodes_final find diodes at=199u
let unit_error = abs(unit/unit_final - 1)
let ready_level = v(ready) - v(vdda)/2

* timed from the start of the EN edge
* With every node at zero, the supply step lifts ready for a few ns before EN rises, so its
* last rising edge is timed.
meas tran unit_enter when unit_error=0.01 cross=last
meas tran ready_rise when ready_level=0 rise=last
let settle_us = (unit_enter - 10n)*1e6
let ready_us = (ready_rise - 10n)*1e6
let unit_na = abs(unit_final)*1e9
let icomp_na = abs(diodes_final)*1e9
echo "settle_us = $&settle_us"
echo "ready_us = $&ready_us"
echo "unit_na = $&unit_na"
echo "icomp_na = $&icomp_na"
.endc
.end
