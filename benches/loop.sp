* Lobira converter loop gain, from the closed-loop follower response
.include cells/lobira_reference.spice
.include cells/lobira_converter.spice
.param vin=0.3

vdd vdda 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k
vemf emf 0 dc {vin} ac 1
rsrc emf vin 10meg
csrc vin 0 5p

* bias from the real reference
xref vdda 0 en vbp icomp ready lobira_reference
xicomp icomp icomp vdda vdda sg13_lv_pmos w=4u l=4u

xconv vdda 0 en vin vbp iout lobira_converter
xload iout iout 0 0 sg13_lv_nmos w=4u l=4u   $ stage 1 input of the mirror

.control
set num_threads=1
op

* Headroom is Vds minus the model's Vdsat for every device that must stay saturated. Diodes,
* the off clamps and the limit devices (triode until the ceiling) are left out. The device
* names exist on the schematic only.
let margin = 10
foreach device xtail xinp xinx xpass1 xpass2 xpass3 xpass4 xtwin1 xtwin2 xtwin3 xtwin4 xlbias
  let margin = min(margin, abs(@n.xconv.{$device}.nsg13_lv_pmos[vds]) - @n.xconv.{$device}.nsg13_lv_pmos[vdss])
end
foreach device xlo xgm xtsink
  let margin = min(margin, abs(@n.xconv.{$device}.nsg13_lv_nmos[vds]) - @n.xconv.{$device}.nsg13_lv_nmos[vdss])
end
let min_margin_mv = margin*1000
echo "min_margin_mv = $&min_margin_mv"

* The converter is a unity-gain follower, so x/vin = T/(1 + T) gives the return ratio T
* with no break inside the cell.
ac dec 40 10 100meg
let follow = v(xconv.x)/v(vin)
let loop = follow/(1 - follow)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac gain_db find loop_db at=10
meas ac crossover_hz when loop_db=0 cross=1
meas ac phase_at_crossover find loop_phase when loop_db=0 cross=1
let crossover_khz = crossover_hz/1000
let phase_margin_deg = 180 + phase_at_crossover
echo "gain_db = $&gain_db"
echo "crossover_khz = $&crossover_khz"
echo "phase_margin_deg = $&phase_margin_deg"
.endc
.end
