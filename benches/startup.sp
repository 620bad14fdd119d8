* Lobira reference start-up, EN step from cold and supply ramp with EN high
.include cells/lobira_reference.spice
.include cells/lobira_converter.spice

* EN step, supply already up
vdd_a vdda_a 0 {vdd}
ven_a en_src_a 0 pwl(0 0 10n 0 20n {vdd})
ren_a en_src_a en_a 1k
xref_a vdda_a 0 en_a vbp_a icomp_a ready_a lobira_reference
xprobe_a probe_a vbp_a vdda_a vdda_a sg13_lv_pmos w=1u l=4u
vprobe_a probe_a 0 0
vemf_a emf_a 0 0.3
rsrc_a emf_a vin_a 10meg
csrc_a vin_a 0 5p
xconv_a vdda_a 0 en_a 0 0 vin_a 0 0 vbp_a iout_a lobira_converter
xfine_a iout_a iout_a 0 0 sg13_lv_nmos w=4u l=4u
xdio1_a icomp_a icomp_a vdda_a vdda_a sg13_lv_pmos w=1u l=4u
xdio2_a icomp_a icomp_a vdda_a vdda_a sg13_lv_pmos w=1u l=4u
xdio3_a icomp_a icomp_a vdda_a vdda_a sg13_lv_pmos w=1u l=4u
xdio4_a icomp_a icomp_a vdda_a vdda_a sg13_lv_pmos w=1u l=4u

* supply ramp, EN tied high
vdd_b vdda_b 0 pwl(0 0 1m {vdd})
ren_b vdda_b en_b 10k
xref_b vdda_b 0 en_b vbp_b icomp_b ready_b lobira_reference
xprobe_b probe_b vbp_b vdda_b vdda_b sg13_lv_pmos w=1u l=4u
vprobe_b probe_b 0 0
vemf_b emf_b 0 0.3
rsrc_b emf_b vin_b 10meg
csrc_b vin_b 0 5p
xconv_b vdda_b 0 en_b 0 0 vin_b 0 0 vbp_b iout_b lobira_converter
xfine_b iout_b iout_b 0 0 sg13_lv_nmos w=4u l=4u
xdio1_b icomp_b icomp_b vdda_b vdda_b sg13_lv_pmos w=1u l=4u
xdio2_b icomp_b icomp_b vdda_b vdda_b sg13_lv_pmos w=1u l=4u
xdio3_b icomp_b icomp_b vdda_b vdda_b sg13_lv_pmos w=1u l=4u
xdio4_b icomp_b icomp_b vdda_b vdda_b sg13_lv_pmos w=1u l=4u

* wire-load estimates
cw_vbp_a vbp_a 0 20f
cw_vbp_b vbp_b 0 20f
cw_icomp_a icomp_a 0 15f
cw_icomp_b icomp_b 0 15f

.control
set num_threads=1
save v(vdda_a) v(vdda_b) v(ready_a) v(ready_b) @n.xprobe_a.nsg13_lv_pmos[ids] @n.xprobe_b.nsg13_lv_pmos[ids]
tran 100n 1.2m uic

* The probe is one vbp unit source. Its final value is taken at the end of the run,
* 200 us after the ramp ends.
* We read the probe's channel current, not the current in vprobe. The branch current also carries the
* drain charge current, which trapezoidal integration leaves ringing from point to point (1.7% at ss,
* -40 C) until the next source breakpoint, and the settling time then caught the ramp's 1 ms corner.
let iprobe_a = @n.xprobe_a.nsg13_lv_pmos[ids]
let iprobe_b = @n.xprobe_b.nsg13_lv_pmos[ids]
meas tran final_a find iprobe_a at=1.19m
meas tran final_b find iprobe_b at=1.19m
let error_a = abs(iprobe_a/final_a - 1)
let error_b = abs(iprobe_b/final_b - 1)
let ready_level_a = v(ready_a) - v(vdda_a)/2
let ready_level_b = v(ready_b) - v(vdda_b)/2

* EN case timed from the start of the EN edge (10 ns)
* With every node at zero the supply step lifts ready past half the supply for a few ns on the extracted
* reference, so its rise is looked for after the EN edge.
meas tran enter_a when error_a=0.01 cross=last
meas tran ready_rise_a when ready_level_a=0 rise=1 from=20n
let settle_en_us = (enter_a - 10n)*1e6
let ready_us = (ready_rise_a - 10n)*1e6

* Ready on the ramp is its last rising edge, since the inverters follow the supply
* while it is too low to bias anything.
* Ramp case timed from the supply reaching 99% of its final value (0.99 ms), zero if the
* current was already in band by then
meas tran enter_b when error_b=0.01 cross=last
let settle_ramp_us = (enter_b - 0.99m)*1e6
if settle_ramp_us < 0
  let settle_ramp_us = 0
end
meas tran ready_rise_b when ready_level_b=0 rise=last
meas tran ready_vdd find v(vdda_b) at=ready_rise_b
meas tran ready_current find iprobe_b at=ready_rise_b
let ready_current_pct = 100*ready_current/final_b

let settle_us = settle_en_us
if settle_ramp_us > settle_us
  let settle_us = settle_ramp_us
end
echo "settle_en_us = $&settle_en_us"
echo "settle_ramp_us = $&settle_ramp_us"
echo "settle_us = $&settle_us"
echo "ready_us = $&ready_us"
echo "ready_vdd = $&ready_vdd"
echo "ready_current_pct = $&ready_current_pct"
.endc
.end
