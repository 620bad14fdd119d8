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
xload iout iout 0 0 sg13_lv_nmos w=4u l=4u   $ stands in for the mirror input

* saturation replicas
vrep_tail_g rep_tail_g 0 0
vrep_tail_d rep_tail_d 0 0
xrep_tail rep_tail_d rep_tail_g vdda vdda sg13_lv_pmos w=8u l=2u
vrep_inp_g rep_inp_g 0 0
vrep_inp_d rep_inp_d 0 0
vrep_inp_s rep_inp_s 0 0
xrep_inp rep_inp_d rep_inp_g rep_inp_s vdda sg13_lv_pmos w=2u l=2u
vrep_inx_g rep_inx_g 0 0
vrep_inx_d rep_inx_d 0 0
vrep_inx_s rep_inx_s 0 0
xrep_inx rep_inx_d rep_inx_g rep_inx_s vdda sg13_lv_pmos w=2u l=2u
vrep_lo_g rep_lo_g 0 0
vrep_lo_d rep_lo_d 0 0
xrep_lo rep_lo_d rep_lo_g 0 0 sg13_lv_nmos w=2u l=8u
vrep_gm_g rep_gm_g 0 0
vrep_gm_d rep_gm_d 0 0
vrep_gm_s rep_gm_s 0 0
xrep_gm rep_gm_d rep_gm_g rep_gm_s 0 sg13_lv_nmos w=1u l=16u
vrep_pass_g rep_pass_g 0 0
vrep_pass_d rep_pass_d 0 0
xrep_pass rep_pass_d rep_pass_g vdda vdda sg13_lv_pmos w=2u l=4u
vrep_twin_g rep_twin_g 0 0
vrep_twin_d rep_twin_d 0 0
xrep_twin rep_twin_d rep_twin_g vdda vdda sg13_lv_pmos w=2u l=4u
vrep_lbias_g rep_lbias_g 0 0
vrep_lbias_d rep_lbias_d 0 0
vrep_lbias_s rep_lbias_s 0 0
xrep_lbias rep_lbias_d rep_lbias_g rep_lbias_s vdda sg13_lv_pmos w=1u l=4u
vrep_ib_g rep_ib_g 0 0
vrep_ib_d rep_ib_d 0 0
xrep_ib rep_ib_d rep_ib_g vdda vdda sg13_lv_pmos w=2.2u l=3u
vrep_tsink_g rep_tsink_g 0 0
vrep_tsink_d rep_tsink_d 0 0
vrep_tsink_s rep_tsink_s 0 0
xrep_tsink rep_tsink_d rep_tsink_g rep_tsink_s 0 sg13_lv_nmos w=1u l=2u

.control
set num_threads=1
op

* Headroom is Vds minus the model's Vdsat for every device that must stay saturated. Diodes,
* the off clamps and the limit devices (triode until the ceiling) are left out, and of a stack
* only the top unit is checked, since the ones below it sit in triode by design. Replicas outside
* the cell are set to the cell's node voltages and solved again, so this works on the extracted
* cell too, where the devices have other names.
let level = v(xconv.tbias)
alter vrep_tail_g dc = $&level
let level = v(xconv.tail)
alter vrep_tail_d dc = $&level
let level = v(vin)
alter vrep_inp_g dc = $&level
let level = v(xconv.din_p)
alter vrep_inp_d dc = $&level
let level = v(xconv.src_in)
alter vrep_inp_s dc = $&level
let level = v(xconv.x)
alter vrep_inx_g dc = $&level
let level = v(xconv.din_x)
alter vrep_inx_d dc = $&level
let level = v(xconv.src_in)
alter vrep_inx_s dc = $&level
let level = v(xconv.load)
alter vrep_lo_g dc = $&level
let level = v(xconv.gate)
alter vrep_lo_d dc = $&level
let level = v(xconv.gate)
alter vrep_gm_g dc = $&level
let level = v(xconv.diode)
alter vrep_gm_d dc = $&level
let level = v(xconv.deg)
alter vrep_gm_s dc = $&level
let level = v(xconv.diode)
alter vrep_pass_g dc = $&level
let level = v(xconv.x)
alter vrep_pass_d dc = $&level
let level = v(xconv.diode)
alter vrep_twin_g dc = $&level
let level = v(iout)
alter vrep_twin_d dc = $&level
let level = v(vbp)
alter vrep_lbias_g dc = $&level
let level = v(xconv.vlim)
alter vrep_lbias_d dc = $&level
let level = v(xconv.lbias1)
alter vrep_lbias_s dc = $&level
let level = v(xconv.tbias)
alter vrep_ib_g dc = $&level
let level = v(xconv.diode)
alter vrep_ib_d dc = $&level
let level = v(xconv.vlim)
alter vrep_tsink_g dc = $&level
let level = v(xconv.tbias)
alter vrep_tsink_d dc = $&level
let level = v(xconv.sink1)
alter vrep_tsink_s dc = $&level
op
let margin = 10
foreach device tail inp inx pass twin lbias ib
  let margin = min(margin, abs(@n.xrep_{$device}.nsg13_lv_pmos[vds]) - @n.xrep_{$device}.nsg13_lv_pmos[vdss])
end
foreach device lo gm tsink
  let margin = min(margin, abs(@n.xrep_{$device}.nsg13_lv_nmos[vds]) - @n.xrep_{$device}.nsg13_lv_nmos[vdss])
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
