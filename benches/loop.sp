* Lobira converter loop gain, broken at the OTA output
.include cells/lobira_reference.spice
.include cells/lobira_converter.spice
.param vin=0.3

vdd vdda 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k
vemf emf 0 {vin}
rsrc emf vin 10meg
csrc vin 0 5p

* bias from the real reference
xref vdda 0 en vbp icomp ready lobira_reference
xicomp icomp icomp vdda vdda sg13_lv_pmos w=4u l=4u

* open loop, enable complement as in the cell
xenp enb en vdda vdda sg13_lv_pmos w=1u l=0.5u
xenn enb en 0 0 sg13_lv_nmos w=0.5u l=0.5u
xamp vdda 0 en enb vin x vbp gate_amp lobira_converter_amp
vinj gate_stage gate_amp dc 0 ac 1
xstage vdda 0 en enb gate_stage vbp x iout lobira_converter_stage
xload iout iout 0 0 sg13_lv_nmos w=4u l=4u

* closed loop copy for the headroom check
xfull vdda 0 en vin vbp iout_full lobira_converter
xload_full iout_full iout_full 0 0 sg13_lv_nmos w=4u l=4u

* wire-load estimates
cw_gate gate_amp 0 5f
cw_x x 0 5f

.control
set num_threads=1
op
* Headroom is Vds minus the model's Vdsat for every device that must stay saturated. Diodes,
* the off clamps and the limit devices (triode until the ceiling) are left out.
let margin = 10
let margin = min(margin, abs(@n.xfull.xamp.xtail.nsg13_lv_pmos[vds]) - @n.xfull.xamp.xtail.nsg13_lv_pmos[vdss])
let margin = min(margin, abs(@n.xfull.xamp.xinp.nsg13_lv_pmos[vds]) - @n.xfull.xamp.xinp.nsg13_lv_pmos[vdss])
let margin = min(margin, abs(@n.xfull.xamp.xinx.nsg13_lv_pmos[vds]) - @n.xfull.xamp.xinx.nsg13_lv_pmos[vdss])
let margin = min(margin, abs(@n.xfull.xamp.xlo.nsg13_lv_nmos[vds]) - @n.xfull.xamp.xlo.nsg13_lv_nmos[vdss])
let margin = min(margin, abs(@n.xfull.xstage.xgm.nsg13_lv_nmos[vds]) - @n.xfull.xstage.xgm.nsg13_lv_nmos[vdss])
let margin = min(margin, abs(@n.xfull.xstage.xpass1.nsg13_lv_pmos[vds]) - @n.xfull.xstage.xpass1.nsg13_lv_pmos[vdss])
let margin = min(margin, abs(@n.xfull.xstage.xpass2.nsg13_lv_pmos[vds]) - @n.xfull.xstage.xpass2.nsg13_lv_pmos[vdss])
let margin = min(margin, abs(@n.xfull.xstage.xpass3.nsg13_lv_pmos[vds]) - @n.xfull.xstage.xpass3.nsg13_lv_pmos[vdss])
let margin = min(margin, abs(@n.xfull.xstage.xpass4.nsg13_lv_pmos[vds]) - @n.xfull.xstage.xpass4.nsg13_lv_pmos[vdss])
let margin = min(margin, abs(@n.xfull.xstage.xtwin1.nsg13_lv_pmos[vds]) - @n.xfull.xstage.xtwin1.nsg13_lv_pmos[vdss])
let margin = min(margin, abs(@n.xfull.xstage.xtwin2.nsg13_lv_pmos[vds]) - @n.xfull.xstage.xtwin2.nsg13_lv_pmos[vdss])
let margin = min(margin, abs(@n.xfull.xstage.xtwin3.nsg13_lv_pmos[vds]) - @n.xfull.xstage.xtwin3.nsg13_lv_pmos[vdss])
let margin = min(margin, abs(@n.xfull.xstage.xtwin4.nsg13_lv_pmos[vds]) - @n.xfull.xstage.xtwin4.nsg13_lv_pmos[vdss])
let margin = min(margin, abs(@n.xfull.xstage.xlbias.nsg13_lv_pmos[vds]) - @n.xfull.xstage.xlbias.nsg13_lv_pmos[vdss])
let margin_mv = margin*1000
echo "min_margin_mv = $&margin_mv"

* Middlebrook voltage injection. The transconductor gate is a far higher impedance than the
* OTA output, which the compensation cap holds, so the voltage ratio alone gives the loop gain.
ac dec 40 10 100meg
let loop = -v(gate_amp)/v(gate_stage)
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
