* Lobira V-to-I converter, I = VIN / 300 kOhm

.subckt lobira_converter vdda vss en ref_en ref_hi vin vref_lo vref_hi vbp iout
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

* input pairs, x on the output side so the loop inverts through the transconductor
* The reference pair matches the VIN pair and shares its load and tail. The tail goes to one pair
* at a time, and the other pair is cut from the load with its drains and source at vss, since a
* pair whose gates sit below the load node still leaks into it when only its tail is off.
xinp din_p vin src_in vdda sg13_lv_pmos w=2u l=2u   $ Vsg high enough to saturate xinx and xlo at VIN 0.1 V, small gate for the VIN kick
xinx din_x x src_in vdda sg13_lv_pmos w=2u l=2u   $ matches xinp
xrp drp rg src_ref vdda sg13_lv_pmos w=2u l=2u   $ matches xinp
xrx drx x src_ref vdda sg13_lv_pmos w=2u l=2u   $ matches xinp

* tail steering
xtsin tail ref_en src_in vdda sg13_lv_pmos w=2u l=0.5u   $ about 1 mV at 0.3 uA with VIN 0.5 V at 1.14 V, where the tail is short of room
xtsref tail ref_enb src_ref vdda sg13_lv_pmos w=2u l=0.5u   $ matches xtsin

* drain switches and holds
* A thin NMOS at Vgs 0 leaks about 12 nA a square across the 0.13 to 0.4 V of the load and gate
* nodes when fast and hot, and cost 2 dB of loop gain when we tried it. The load side switches are thick oxide,
* which leak about 20 pA, but the gate node reaches 0.4 V slow and cold, where a thick one no longer
* conducts. Its switches are therefore thin pairs whose middle node is held high when off, so the
* device on the gate node sits at a negative Vgs.
xdinp load ref_enb din_p vss sg13_hv_nmos w=2u l=0.7u   $ about 1 mV at half the tail, slow and cold
xdrp load ref_en drp vss sg13_hv_nmos w=2u l=0.7u
xdinx gate ref_enb mid_in vss sg13_lv_nmos w=2u l=0.7u   $ 0.9 mV for the two at half the tail, fast and hot
xdinx2 mid_in ref_enb din_x vss sg13_lv_nmos w=1u l=0.7u
xdrx gate ref_en mid_ref vss sg13_lv_nmos w=2u l=0.7u
xdrx2 mid_ref ref_en drx vss sg13_lv_nmos w=1u l=0.7u
xkin mid_in ref_enb kin vdda sg13_lv_pmos w=0.5u l=1u   $ stacked and matched with xkref, as their leakage reaches the gate node
xkin2 kin enb vdda vdda sg13_lv_pmos w=0.5u l=1u
xkref mid_ref ref_en kref vdda sg13_lv_pmos w=0.5u l=1u
xkref2 kref enb vdda vdda sg13_lv_pmos w=0.5u l=1u   $ off with en low, since xdrx2 leaks from it
xhinp din_p ref_en vss vss sg13_hv_nmos w=0.5u l=0.7u
xhinx din_x ref_en vss vss sg13_hv_nmos w=0.5u l=0.7u
xhins src_in ref_en vss vss sg13_hv_nmos w=0.5u l=0.7u
xhrp drp ref_enb vss vss sg13_hv_nmos w=0.5u l=0.7u
xhrx drx ref_enb vss vss sg13_hv_nmos w=0.5u l=0.7u
xhrs src_ref ref_enb vss vss sg13_hv_nmos w=0.5u l=0.7u

* reference gate, VREF_LO or VREF_HI, tied to vdda while no reference is selected
* NMOS alone pass 0.15 and 0.45 V with a gate at vdda, and the gate draws no current.
xrtie rg ref_en vdda vdda sg13_lv_pmos w=0.5u l=2u   $ long, its leakage flows into the selected reference
xrsw rg ref_en rsel vss sg13_lv_nmos w=0.5u l=1u
xrlo rsel ref_hib vref_lo vss sg13_lv_nmos w=0.5u l=1u   $ the off one sits at Vgs -0.15 V or less and leaks little
xrhi rsel ref_hi vref_hi vss sg13_lv_nmos w=0.5u l=1u

* select complements
* NOR with enb, so both are low with en low and no switch gate sits at vdda. A thin gate at vdda
* leaks a few nA through the oxide when fast and hot, which would add to the power-down current.
xrep1 ref_enb_top enb vdda vdda sg13_lv_pmos w=0.5u l=1u   $ long, leaks with en low
xrep2 ref_enb ref_en ref_enb_top vdda sg13_lv_pmos w=0.5u l=1u
xren ref_enb ref_en vss vss sg13_lv_nmos w=0.5u l=0.7u   $ long enough that the bottom row routes its gate beside the drain and source
xren2 ref_enb enb vss vss sg13_hv_nmos w=0.5u l=0.7u   $ thick, no oxide leakage with en low
xrhp1 ref_hib_top enb vdda vdda sg13_lv_pmos w=0.5u l=1u
xrhp2 ref_hib ref_hi ref_hib_top vdda sg13_lv_pmos w=0.5u l=1u
xrhn ref_hib ref_hi vss vss sg13_lv_nmos w=0.5u l=0.7u
xrhn2 ref_hib enb vss vss sg13_hv_nmos w=0.5u l=0.7u

* OTA load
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
xofft tail enb vss vss sg13_lv_nmos w=0.5u l=0.5u   $ pairs off, their source starts from ground at wake-up
xoffg gate enb vss vss sg13_lv_nmos w=0.5u l=0.5u   $ transconductor off, little leakage into the pole
xoffd diode en vdda vdda sg13_lv_pmos w=0.5u l=0.5u   $ pass and twin off
xoffl vlim enb vss vss sg13_lv_nmos w=0.5u l=0.5u   $ limit off
.ends lobira_converter
