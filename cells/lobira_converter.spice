* Lobira V-to-I converter, I = VIN / 300 kOhm

.subckt lobira_converter vdda vss en vin vbp iout
* enable complement
xenp enb en vdda vdda sg13_lv_pmos w=0.5u l=0.5u   $ logic only, narrowest that the generator draws clean
xenn enb en enb_mid vss sg13_lv_nmos w=0.5u l=0.5u   $ stacked, so it leaks little when off, hot and fast
xenn2 enb_mid en vss vss sg13_lv_nmos w=0.5u l=0.5u

* tail bias
* The tail runs in weak inversion from its own diode rather than as a vbp unit, because a vbp
* unit needs 40 mV more Vds and VIN 0.5 V at 1.14 V leaves the tail little room.
* The diode runs at a fifth of the tail. Its sink is a copy of the xldio stack, since in this
* kit a single long device doesn't scale its current with L across the corners.
xtsink1 tbias vlim sink1 vss sg13_lv_nmos w=1u l=2u   $ copy of the xldio stack, about 65 nA
xtsink2 sink1 vlim sink2 vss sg13_lv_nmos w=1u l=2u
xtsink3 sink2 vlim sink3 vss sg13_lv_nmos w=1u l=2u
xtsink4 sink3 vlim tsrc vss sg13_lv_nmos w=1u l=2u
xtsw tsrc en vss vss sg13_lv_nmos w=1u l=0.5u   $ stacked under xtsink, which alone leaks 15 nA when off, fast and hot
xtdio tbias tbias vdda vdda sg13_lv_pmos w=1.6u l=2u   $ a fifth of xtail at the same density
xtail tail tbias vdda vdda sg13_lv_pmos w=8u l=2u   $ wide for a low saturation voltage, 0.3 uA

* input stage, x on the output side so the loop inverts through the transconductor
xinp load vin tail vdda sg13_lv_pmos w=2u l=2u   $ Vsg high enough to saturate xinx and xlo at VIN 0.1 V, small gate for the VIN kick
xinx gate x tail vdda sg13_lv_pmos w=2u l=2u   $ matches xinp
xld load load vss vss sg13_lv_nmos w=2u l=8u   $ long for output resistance
xlo gate load vss vss sg13_lv_nmos w=2u l=8u   $ matches xld

* dominant pole, four squares because the MIM generator stops at 30 um a side
xcc1 gate vss cap_cmim w=29u l=29u   $ a quarter of 5 pF, crossover near 250 kHz
xcc2 gate vss cap_cmim w=29u l=29u
xcc3 gate vss cap_cmim w=29u l=29u
xcc4 gate vss cap_cmim w=29u l=29u

* transconductor, degeneration and limit
* A standing current through xgm keeps the OTA output clear of xlo's saturation at VIN 0.1 V
* when fast and hot, and the stage's gain up at low currents. It doesn't reach the pass device.
xgm diode gate deg vss sg13_lv_nmos w=1u l=16u   $ long, Vgs keeps the OTA load saturated
xib diode tbias vdda vdda sg13_lv_pmos w=2.2u l=3u   $ about 60 nA, weak inversion like xtdio for headroom
xrdeg deg lim vss rppd w=1u l=385u   $ 100 kOhm, halves the stage gain
* The limit devices sit in triode up to VIN 0.5 V and saturate near 1 uA.
xlim1 lim vlim vss vss sg13_lv_nmos w=1u l=2u   $ four xldio units
xlim2 lim vlim vss vss sg13_lv_nmos w=1u l=2u
xlim3 lim vlim vss vss sg13_lv_nmos w=1u l=2u
xlim4 lim vlim vss vss sg13_lv_nmos w=1u l=2u
* Four vbp units in series give a quarter unit, and the four-high xldio stack puts vlim where one
* unit in one xldio would, so the limit devices still saturate near 1 uA.
xlbias1 vlim vbp lbias1 vdda sg13_lv_pmos w=1u l=4u   $ quarter unit in all
xlbias2 lbias1 vbp lbias2 vdda sg13_lv_pmos w=1u l=4u
xlbias3 lbias2 vbp lbias3 vdda sg13_lv_pmos w=1u l=4u
xlbias4 lbias3 vbp vdda vdda sg13_lv_pmos w=1u l=4u
xldio1 vlim vlim ldio1 vss sg13_lv_nmos w=1u l=2u   $ limit reference diode, four units high
xldio2 ldio1 vlim ldio2 vss sg13_lv_nmos w=1u l=2u
xldio3 ldio2 vlim ldio3 vss sg13_lv_nmos w=1u l=2u
xldio4 ldio3 vlim vss vss sg13_lv_nmos w=1u l=2u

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
xofftb tbias en vdda vdda sg13_lv_pmos w=0.5u l=0.5u   $ tail off
xofft tail enb vss vss sg13_lv_nmos w=0.5u l=0.5u   $ pair off, its source starts from ground at wake-up
xoffg gate enb vss vss sg13_lv_nmos w=0.5u l=0.5u   $ transconductor off, little leakage into the pole
xoffd diode en vdda vdda sg13_lv_pmos w=0.5u l=0.5u   $ pass and twin off
xoffl vlim enb vss vss sg13_lv_nmos w=0.5u l=0.5u   $ limit off
.ends lobira_converter
