* Lobira self-calibration bandgap, VREF_LO and VREF_HI from one current
.subckt lobira_bandgap vdda vss ref_en vref_lo vref_hi ref_ready

* enable complement
xenp enb ref_en vdda vdda sg13_lv_pmos w=0.3u l=0.5u   $ logic only
xenn enb ref_en enn vss sg13_lv_nmos w=0.15u l=0.13u   $ stacked, since a single short NMOS leaks near 1 nA at fast
xenn2 enn ref_en vss vss sg13_lv_nmos w=0.15u l=0.13u

* mirror
* Long units keep the output branch's current within the Early error that the resistor
* ratio absorbs, since vref_hi sits 0.1 to 0.3 V below the junction nodes.
xpa a g vdda vdda sg13_lv_pmos w=1u l=8u   $ weak inversion at 0.1 uA, 0.3 V of headroom at slow
xpb b g vdda vdda sg13_lv_pmos w=1u l=8u
xpo vref_hi g vdda vdda sg13_lv_pmos w=1u l=8u

* junctions, 1:8
xq1 vss vss a pnpMPA   $ 2 um2 emitter, the kit's default
xq2a vss vss e2 pnpMPA   $ eight units of xq1
xq2b vss vss e2 pnpMPA
xq2c vss vss e2 pnpMPA
xq2d vss vss e2 pnpMPA
xq2e vss vss e2 pnpMPA
xq2f vss vss e2 pnpMPA
xq2g vss vss e2 pnpMPA
xq2h vss vss e2 pnpMPA

* resistors
* All are rhigh. At the 0.1 uA a branch that 1 uW allows the string is 22 MOhm, which is
* 9,300 um of 0.5 um rhigh but 48,000 um of rppd, five times the block's area aim. Every value
* is a ratio, so rhigh's large temperature coefficient drops out of the references.
xr1_1 b r1__1 vss rhigh w=0.5u l=88.5u   $ 1.05 MOhm, the PTAT current
xr1_2 r1__1 r1__2 vss rhigh w=0.5u l=88.5u
xr1_3 r1__2 r1__3 vss rhigh w=0.5u l=88.5u
xr1_4 r1__3 e2 vss rhigh w=0.5u l=88.5u
xr2a_1 a r2a__1 vss rhigh w=0.5u l=100.75u   $ 11.9 MOhm, the CTAT current; length set for the flattest vref_hi
xr2a_2 r2a__1 r2a__2 vss rhigh w=0.5u l=100.75u
xr2a_3 r2a__2 r2a__3 vss rhigh w=0.5u l=100.75u
xr2a_4 r2a__3 r2a__4 vss rhigh w=0.5u l=100.75u
xr2a_5 r2a__4 r2a__5 vss rhigh w=0.5u l=100.75u
xr2a_6 r2a__5 r2a__6 vss rhigh w=0.5u l=100.75u
xr2a_7 r2a__6 r2a__7 vss rhigh w=0.5u l=100.75u
xr2a_8 r2a__7 r2a__8 vss rhigh w=0.5u l=100.75u
xr2a_9 r2a__8 r2a__9 vss rhigh w=0.5u l=100.75u
xr2a_10 r2a__9 r2a__10 vss rhigh w=0.5u l=100.75u
xr2a_11 r2a__10 r2a__11 vss rhigh w=0.5u l=100.75u
xr2a_12 r2a__11 r2a__12 vss rhigh w=0.5u l=100.75u
xr2a_13 r2a__12 r2a__13 vss rhigh w=0.5u l=100.75u
xr2a_14 r2a__13 r2a__14 vss rhigh w=0.5u l=100.75u
xr2a_15 r2a__14 r2a__15 vss rhigh w=0.5u l=100.75u
xr2a_16 r2a__15 r2a__16 vss rhigh w=0.5u l=100.75u
xr2a_17 r2a__16 r2a__17 vss rhigh w=0.5u l=100.75u
xr2a_18 r2a__17 r2a__18 vss rhigh w=0.5u l=100.75u
xr2a_19 r2a__18 r2a__19 vss rhigh w=0.5u l=100.75u
xr2a_20 r2a__19 r2a__20 vss rhigh w=0.5u l=100.75u
xr2a_21 r2a__20 r2a__21 vss rhigh w=0.5u l=100.75u
xr2a_22 r2a__21 r2a__22 vss rhigh w=0.5u l=100.75u
xr2a_23 r2a__22 r2a__23 vss rhigh w=0.5u l=100.75u
xr2a_24 r2a__23 r2a__24 vss rhigh w=0.5u l=100.75u
xr2a_25 r2a__24 r2a__25 vss rhigh w=0.5u l=100.75u
xr2a_26 r2a__25 r2a__26 vss rhigh w=0.5u l=100.75u
xr2a_27 r2a__26 r2a__27 vss rhigh w=0.5u l=100.75u
xr2a_28 r2a__27 r2a__28 vss rhigh w=0.5u l=100.75u
xr2a_29 r2a__28 r2a__29 vss rhigh w=0.5u l=100.75u
xr2a_30 r2a__29 r2a__30 vss rhigh w=0.5u l=100.75u
xr2a_31 r2a__30 r2a__31 vss rhigh w=0.5u l=100.75u
xr2a_32 r2a__31 r2a__32 vss rhigh w=0.5u l=100.75u
xr2a_33 r2a__32 r2a__33 vss rhigh w=0.5u l=100.75u
xr2a_34 r2a__33 r2a__34 vss rhigh w=0.5u l=100.75u
xr2a_35 r2a__34 r2a__35 vss rhigh w=0.5u l=100.75u
xr2a_36 r2a__35 r2a__36 vss rhigh w=0.5u l=100.75u
xr2a_37 r2a__36 r2a__37 vss rhigh w=0.5u l=100.75u
xr2a_38 r2a__37 r2a__38 vss rhigh w=0.5u l=100.75u
xr2a_39 r2a__38 r2a__39 vss rhigh w=0.5u l=100.75u
xr2a_40 r2a__39 vss vss rhigh w=0.5u l=100.75u
* The B side's shunt is 10% lower so that, with the junctions off, b sits below a and the
* amplifier raises the current. Equal shunts leave a stable state near 20 nA with the junctions off.
xr2b_1 b r2b__1 vss rhigh w=0.5u l=100.75u   $ 0.9 of r2a
xr2b_2 r2b__1 r2b__2 vss rhigh w=0.5u l=100.75u
xr2b_3 r2b__2 r2b__3 vss rhigh w=0.5u l=100.75u
xr2b_4 r2b__3 r2b__4 vss rhigh w=0.5u l=100.75u
xr2b_5 r2b__4 r2b__5 vss rhigh w=0.5u l=100.75u
xr2b_6 r2b__5 r2b__6 vss rhigh w=0.5u l=100.75u
xr2b_7 r2b__6 r2b__7 vss rhigh w=0.5u l=100.75u
xr2b_8 r2b__7 r2b__8 vss rhigh w=0.5u l=100.75u
xr2b_9 r2b__8 r2b__9 vss rhigh w=0.5u l=100.75u
xr2b_10 r2b__9 r2b__10 vss rhigh w=0.5u l=100.75u
xr2b_11 r2b__10 r2b__11 vss rhigh w=0.5u l=100.75u
xr2b_12 r2b__11 r2b__12 vss rhigh w=0.5u l=100.75u
xr2b_13 r2b__12 r2b__13 vss rhigh w=0.5u l=100.75u
xr2b_14 r2b__13 r2b__14 vss rhigh w=0.5u l=100.75u
xr2b_15 r2b__14 r2b__15 vss rhigh w=0.5u l=100.75u
xr2b_16 r2b__15 r2b__16 vss rhigh w=0.5u l=100.75u
xr2b_17 r2b__16 r2b__17 vss rhigh w=0.5u l=100.75u
xr2b_18 r2b__17 r2b__18 vss rhigh w=0.5u l=100.75u
xr2b_19 r2b__18 r2b__19 vss rhigh w=0.5u l=100.75u
xr2b_20 r2b__19 r2b__20 vss rhigh w=0.5u l=100.75u
xr2b_21 r2b__20 r2b__21 vss rhigh w=0.5u l=100.75u
xr2b_22 r2b__21 r2b__22 vss rhigh w=0.5u l=100.75u
xr2b_23 r2b__22 r2b__23 vss rhigh w=0.5u l=100.75u
xr2b_24 r2b__23 r2b__24 vss rhigh w=0.5u l=100.75u
xr2b_25 r2b__24 r2b__25 vss rhigh w=0.5u l=100.75u
xr2b_26 r2b__25 r2b__26 vss rhigh w=0.5u l=100.75u
xr2b_27 r2b__26 r2b__27 vss rhigh w=0.5u l=100.75u
xr2b_28 r2b__27 r2b__28 vss rhigh w=0.5u l=100.75u
xr2b_29 r2b__28 r2b__29 vss rhigh w=0.5u l=100.75u
xr2b_30 r2b__29 r2b__30 vss rhigh w=0.5u l=100.75u
xr2b_31 r2b__30 r2b__31 vss rhigh w=0.5u l=100.75u
xr2b_32 r2b__31 r2b__32 vss rhigh w=0.5u l=100.75u
xr2b_33 r2b__32 r2b__33 vss rhigh w=0.5u l=100.75u
xr2b_34 r2b__33 r2b__34 vss rhigh w=0.5u l=100.75u
xr2b_35 r2b__34 r2b__35 vss rhigh w=0.5u l=100.75u
xr2b_36 r2b__35 vss vss rhigh w=0.5u l=100.75u

* output string
xr3h_1 vref_hi r3h__1 vss rhigh w=0.5u l=108.75u   $ two thirds of 3.86 MOhm, 0.45 V at tt
xr3h_2 r3h__1 r3h__2 vss rhigh w=0.5u l=108.75u
xr3h_3 r3h__2 r3h__3 vss rhigh w=0.5u l=108.75u
xr3h_4 r3h__3 r3h__4 vss rhigh w=0.5u l=108.75u
xr3h_5 r3h__4 r3h__5 vss rhigh w=0.5u l=108.75u
xr3h_6 r3h__5 r3h__6 vss rhigh w=0.5u l=108.75u
xr3h_7 r3h__6 r3h__7 vss rhigh w=0.5u l=108.75u
xr3h_8 r3h__7 vref_lo vss rhigh w=0.5u l=108.75u
xr3l_1 vref_lo r3l__1 vss rhigh w=0.5u l=108.75u   $ one third, 0.15 V
xr3l_2 r3l__1 r3l__2 vss rhigh w=0.5u l=108.75u
xr3l_3 r3l__2 r3l__3 vss rhigh w=0.5u l=108.75u
xr3l_4 r3l__3 vss vss rhigh w=0.5u l=108.75u

* amplifier
* The inputs sit at a junction voltage, 0.5 V hot to 0.8 V cold, so the pair is NMOS.
xn1 d1 b tail vss sg13_lv_nmos w=2u l=4u   $ b drives g up through the load mirror
xn2 g a tail vss sg13_lv_nmos w=2u l=4u
* The load units carry the mirror's current density, so d1 sits at g and the pair has
* little systematic offset at every corner.
xp1 d1 d1 vdda vdda sg13_lv_pmos w=0.15u l=8u
xp2 g d1 vdda vdda sg13_lv_pmos w=0.15u l=8u
xpbias nb g vdda vdda sg13_lv_pmos w=0.25u l=8u   $ a quarter of a branch
xnb nb nb vss vss sg13_lv_nmos w=0.5u l=8u
xnt tail nb tsw vss sg13_lv_nmos w=0.5u l=8u   $ tail near 35 nA at tt
* A long NMOS leaks over 2 nA with its gate at vss at fast, so the tail also opens with ref_en.
xtsw tsw ref_en vss vss sg13_lv_nmos w=0.5u l=0.13u   $ a few mV on, short for leakage off

* start-up and ready
* z starts high. The kick pulls g down while ref_ready is low, and the junction voltage on
* xmd then pulls z down against the small copy in xpr. Short stacked NMOS keep z up against
* leakage at fast until the core conducts.
* The kick is long and narrow, so the core climbs to its working point instead of
* overshooting. A full-strength kick at 1.26 V drove it to several times its current, and at
* -40 C it then fell past the working point into a slow relaxation near zero current.
xpr z g vdda vdda sg13_lv_pmos w=0.15u l=16u   $ about a twelfth of a branch
xmd z a md vss sg13_lv_nmos w=0.15u l=0.13u
xmd2 md a vss vss sg13_lv_nmos w=0.15u l=0.13u
xms sm ref_ready g vdda sg13_lv_pmos w=0.15u l=30u   $ kick, PMOS so that it leaks nothing into g, long to limit its current
xms2 vss enb sm vdda sg13_lv_pmos w=0.15u l=1u   $ narrow and long, it leaks from g with ref_en low
xrp ref_ready z vdda vdda sg13_lv_pmos w=0.3u l=0.5u
xrn ref_ready z vss vss sg13_lv_nmos w=0.15u l=0.13u

* power-down clamps
xpoff g ref_en vdda vdda sg13_lv_pmos w=0.15u l=1u   $ mirror off, narrow for its leakage into g
xpzoff z ref_en vdda vdda sg13_lv_pmos w=0.3u l=0.5u   $ arms the start-up for the next ref_en
xnboff nb enb vss vss sg13_lv_nmos w=0.15u l=0.13u   $ tail off
* The junctions' emitters are held at vss while off. Left on their shunts alone, a mismatch draw of
* the whole channel at ff (seed 9) found no operating point, with the pnp at a as the trouble.
xaoff a enb vss vss sg13_hv_nmos w=0.5u l=0.7u   $ thick oxide, which leaks far less than the branch current when hot
xe2off e2 enb vss vss sg13_hv_nmos w=0.5u l=0.7u

.ends lobira_bandgap
