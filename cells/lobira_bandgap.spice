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
* Each is one device here, though it will be drawn as equal segments in series, which LVS
* merges, because 95 segment instances made every channel run 13% slower.
xr1 b e2 vss rhigh w=0.5u l=354u   $ 1.05 MOhm, the PTAT current
xr2a a vss vss rhigh w=0.5u l=4030u   $ 11.9 MOhm, the CTAT current; length set for the flattest vref_hi
* The B side's shunt is 10% lower so that, with the junctions off, b sits below a and the
* amplifier raises the current. Equal shunts leave a stable state near 20 nA with the junctions off.
xr2b b vss vss rhigh w=0.5u l=3627u   $ 0.9 of r2a

* output string
xr3h vref_hi vref_lo vss rhigh w=0.5u l=870u   $ two thirds of 3.86 MOhm, 0.45 V at tt
xr3l vref_lo vss vss rhigh w=0.5u l=435u   $ one third, 0.15 V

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
xpr z g vdda vdda sg13_lv_pmos w=0.15u l=16u   $ about a twelfth of a branch
xmd z a md vss sg13_lv_nmos w=0.15u l=0.13u
xmd2 md a vss vss sg13_lv_nmos w=0.15u l=0.13u
xms sm ref_ready g vdda sg13_lv_pmos w=0.5u l=0.5u   $ kick, PMOS so that it leaks nothing into g
xms2 vss enb sm vdda sg13_lv_pmos w=0.15u l=1u   $ narrow and long, it leaks from g with ref_en low
xrp ref_ready z vdda vdda sg13_lv_pmos w=0.3u l=0.5u
xrn ref_ready z vss vss sg13_lv_nmos w=0.15u l=0.13u

* power-down clamps
xpoff g ref_en vdda vdda sg13_lv_pmos w=0.15u l=1u   $ mirror off, narrow for its leakage into g
xpzoff z ref_en vdda vdda sg13_lv_pmos w=0.3u l=0.5u   $ arms the start-up for the next ref_en
xnboff nb enb vss vss sg13_lv_nmos w=0.15u l=0.13u   $ tail off

.ends lobira_bandgap
