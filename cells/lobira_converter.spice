* Lobira V-to-I converter, I = VIN / 300 kOhm

.subckt lobira_converter_amp vdda vss en enb vin x vbp gate
* input stage, x on the output side so the loop inverts through the transconductor
xtail tail vbp vdda vdda sg13_lv_pmos w=1u l=4u   $ one vbp unit, 0.25 uA
xinp load vin tail vdda sg13_lv_pmos w=4u l=2u   $ weak inversion, small gate for leakage and kick
xinx gate x tail vdda sg13_lv_pmos w=4u l=2u   $ matches xinp
xld load load vss vss sg13_lv_nmos w=2u l=8u   $ long for output resistance
xlo gate load vss vss sg13_lv_nmos w=2u l=8u   $ matches xld

* dominant pole
xcc gate vss cap_cmim w=58u l=58u   $ about 5 pF, crossover near 250 kHz

* power-down clamps
xofft tail enb vss vss sg13_lv_nmos w=0.15u l=0.13u   $ pair off, minimum gate area
xoffg gate enb vss vss sg13_lv_nmos w=0.15u l=0.13u   $ transconductor off, little leakage into the pole
* wire-load estimates
cw_gate gate vss 3f
cw_load load vss 3f
.ends lobira_converter_amp

.subckt lobira_converter_stage vdda vss en enb gate vbp x iout
* transconductor, degeneration and limit
xgm diode gate deg vss sg13_lv_nmos w=1u l=16u   $ high Vgs keeps the OTA load saturated at ff
xrdeg deg lim vss rppd w=1u l=385u   $ 100 kOhm, halves the stage gain
* The limit devices sit in triode up to VIN 0.5 V and saturate near 1 uA.
xlim1 lim vlim vss vss sg13_lv_nmos w=1u l=2u   $ four copies of xldio
xlim2 lim vlim vss vss sg13_lv_nmos w=1u l=2u
xlim3 lim vlim vss vss sg13_lv_nmos w=1u l=2u
xlim4 lim vlim vss vss sg13_lv_nmos w=1u l=2u
xlbias vlim vbp vdda vdda sg13_lv_pmos w=1u l=4u   $ one vbp unit
xldio vlim vlim vss vss sg13_lv_nmos w=1u l=2u   $ limit reference diode

* diode, pass and twin, 1:4:4
xdio diode diode vdda vdda sg13_lv_pmos w=2u l=4u   $ long channel unit
xpass1 x diode vdda vdda sg13_lv_pmos w=2u l=4u
xpass2 x diode vdda vdda sg13_lv_pmos w=2u l=4u
xpass3 x diode vdda vdda sg13_lv_pmos w=2u l=4u
xpass4 x diode vdda vdda sg13_lv_pmos w=2u l=4u
xtwin1 iout diode vdda vdda sg13_lv_pmos w=2u l=4u
xtwin2 iout diode vdda vdda sg13_lv_pmos w=2u l=4u
xtwin3 iout diode vdda vdda sg13_lv_pmos w=2u l=4u
xtwin4 iout diode vdda vdda sg13_lv_pmos w=2u l=4u
xrset x vss vss rppd w=1u l=1158u   $ 300 kOhm with the pass and twin offsets

* power-down clamps
xoffd diode en vdda vdda sg13_lv_pmos w=0.3u l=0.5u   $ pass and twin off
xoffl vlim enb vss vss sg13_lv_nmos w=0.15u l=0.13u   $ limit off
* wire-load estimates
cw_x x vss 5f
cw_diode diode vss 5f
.ends lobira_converter_stage

.subckt lobira_converter vdda vss en vin vbp iout
xenp enb en vdda vdda sg13_lv_pmos w=0.3u l=0.5u   $ logic only
xenn enb en vss vss sg13_lv_nmos w=0.15u l=0.13u   $ short NMOS leaks least when hot
xamp vdda vss en enb vin x vbp gate lobira_converter_amp
xstage vdda vss en enb gate vbp x iout lobira_converter_stage
.ends lobira_converter
