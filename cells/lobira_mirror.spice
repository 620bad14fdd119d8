* Lobira two-stage scale-down mirror with trim
.subckt lobira_mirror vdda vss en trim0 trim1 trim2 trim3 trim4 iin icomp iout

* enable
xenb_p enb en vdda vdda sg13_lv_pmos w=0.3u l=0.5u   ; narrow, little gate leakage
* Short NMOS leak least when hot because of the halo implant. Two in series leak a third
* of one, which matters because every inverter here has vdda across its off pull-down.
xenb_n enb en enb_mid vss sg13_lv_nmos w=0.15u l=0.13u
xenb_n2 enb_mid en vss vss sg13_lv_nmos w=0.15u l=0.13u

* stage 1 diode, 24 units
* Units that share all four nets are merged into one device with a finger for each unit. The kit's
* mismatch scales as 1/sqrt(W L) and each finger keeps the unit width, so spread and ratio are those
* of the units, and the channel simulates several times faster.
* 1u/12u units give about 3% current mismatch each, so stage 1 stays near 1.5%. The low W/L
* keeps Vgs above 4 Ut at the fast corner, where a wider unit left the diode unsaturated.
x1d1 stage1_gate stage1_gate vss vss sg13_lv_nmos w=6u l=12u ng=6   ; six units each
x1d2 stage1_gate stage1_gate vss vss sg13_lv_nmos w=6u l=12u ng=6
x1d3 stage1_gate stage1_gate vss vss sg13_lv_nmos w=6u l=12u ng=6
x1d4 stage1_gate stage1_gate vss vss sg13_lv_nmos w=6u l=12u ng=6

* stage 1 output, 5 units
x1o stage1_drain stage1_gate vss vss sg13_lv_nmos w=5u l=12u ng=5   ; five units

* stage 1 cascodes
* Even at L = 12u these units gain about 35% from 0.17 V to 0.9 V of drain voltage in weak
* inversion, so both sides are cascoded at the 24:5 ratio to hold stage1_drain at stage1_gate.
x1cd iin iin stage1_gate vss sg13_lv_nmos w=24u l=2u ng=4    ; low Vgs for input headroom
x1co stage1_top iin stage1_drain vss sg13_lv_nmos w=5u l=2u     ; 24u/4.8 for equal Vgs
* The stage-1 output sees all of vdda with en low, so it returns through a switch.
x1sw stage1_top enb icomp vdda sg13_lv_pmos w=1u l=0.5u    ; on at the slow corner, stacks the off cascode

* stage 1 off
x1off_in iin enb vss vss sg13_lv_nmos w=0.15u l=0.13u      ; minimum gate area, low tunnelling
x1off_gate stage1_gate enb vss vss sg13_lv_nmos w=0.15u l=0.13u

* stage 2 diode, 176 units
* 176 units against the 42 that code 16 turns on give 1:4.2 for the stage-1 current plus icomp.
x2d01 icomp icomp vdda vdda sg13_lv_pmos w=16u l=5u ng=16   ; sixteen units each
x2d02 icomp icomp vdda vdda sg13_lv_pmos w=16u l=5u ng=16
x2d03 icomp icomp vdda vdda sg13_lv_pmos w=16u l=5u ng=16
x2d04 icomp icomp vdda vdda sg13_lv_pmos w=16u l=5u ng=16
x2d05 icomp icomp vdda vdda sg13_lv_pmos w=16u l=5u ng=16
x2d06 icomp icomp vdda vdda sg13_lv_pmos w=16u l=5u ng=16
x2d07 icomp icomp vdda vdda sg13_lv_pmos w=16u l=5u ng=16
x2d08 icomp icomp vdda vdda sg13_lv_pmos w=16u l=5u ng=16
x2d09 icomp icomp vdda vdda sg13_lv_pmos w=16u l=5u ng=16
x2d10 icomp icomp vdda vdda sg13_lv_pmos w=16u l=5u ng=16
x2d11 icomp icomp vdda vdda sg13_lv_pmos w=16u l=5u ng=16
x2d_off icomp en vdda vdda sg13_lv_pmos w=0.5u l=0.5u     ; also takes icomp while it is still on

* stage 2 fixed output, 26 units
* 1u/5u units run at about 3 nA in weak inversion with about 3% mismatch each.
x2f1 units icomp vdda vdda sg13_lv_pmos w=13u l=5u ng=13   ; thirteen units each
x2f2 units icomp vdda vdda sg13_lv_pmos w=13u l=5u ng=13

* output switch
* The off units leak about 0.13 nA each into the parked oscillator at the fast corner, so the
* whole output returns through two stacked switches that open with en.
xout_sw1 units en out_mid vss sg13_lv_nmos w=0.3u l=0.13u   ; short, least leakage when hot
xout_sw2 out_mid en iout vss sg13_lv_nmos w=0.3u l=0.13u
* With en low the off units leave their drains near vdda, and the charge jumped into the ring's bias
* diode when the switches closed, which gave a FOUT pulse at wake-up. The node is emptied instead.
xout_empty units enb vss vss sg13_lv_nmos w=0.15u l=0.13u   ; minimum, off with only the units' 0.2 V across it

* trim bit 0, 1 unit
* Units of an off bit have their gates at vdda and their drains parked at vdda behind an
* open NMOS switch. Gate switching alone let off units leak 2.5% of a unit each at the fast
* corner, which pulled span_high below 35%.
xb0inv_p trimb0 trim0 vdda vdda sg13_lv_pmos w=0.3u l=0.5u   ; small logic, low leakage
xb0inv_n trimb0 trim0 trimb0_mid vss sg13_lv_nmos w=0.15u l=0.13u
xb0inv_n2 trimb0_mid trim0 vss vss sg13_lv_nmos w=0.15u l=0.13u
xb0pass gate0 trimb0 icomp vdda sg13_lv_pmos w=0.5u l=0.5u    ; gate path only, no DC current
xb0off gate0 trim0 vdda vdda sg13_lv_pmos w=0.5u l=0.5u
xb0sw units trim0 drain0 vss sg13_lv_nmos w=0.15u l=0.13u      ; units sit near 0.2 V, so NMOS, short for leakage
xb0park drain0 trim0 vdda vdda sg13_lv_pmos w=0.15u l=1u   ; long PMOS, little leakage into units
xb0u drain0 gate0 vdda vdda sg13_lv_pmos w=1u l=5u   ; one unit

* trim bit 1, 2 units
xb1inv_p trimb1 trim1 vdda vdda sg13_lv_pmos w=0.3u l=0.5u
xb1inv_n trimb1 trim1 trimb1_mid vss sg13_lv_nmos w=0.15u l=0.13u
xb1inv_n2 trimb1_mid trim1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xb1pass gate1 trimb1 icomp vdda sg13_lv_pmos w=0.5u l=0.5u
xb1off gate1 trim1 vdda vdda sg13_lv_pmos w=0.5u l=0.5u
xb1sw units trim1 drain1 vss sg13_lv_nmos w=0.15u l=0.13u
xb1park drain1 trim1 vdda vdda sg13_lv_pmos w=0.15u l=1u
xb1u drain1 gate1 vdda vdda sg13_lv_pmos w=2u l=5u ng=2   ; 2 units

* trim bit 2, 4 units
xb2inv_p trimb2 trim2 vdda vdda sg13_lv_pmos w=0.3u l=0.5u
xb2inv_n trimb2 trim2 trimb2_mid vss sg13_lv_nmos w=0.15u l=0.13u
xb2inv_n2 trimb2_mid trim2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xb2pass gate2 trimb2 icomp vdda sg13_lv_pmos w=0.5u l=0.5u
xb2off gate2 trim2 vdda vdda sg13_lv_pmos w=0.5u l=0.5u
xb2sw units trim2 drain2 vss sg13_lv_nmos w=0.15u l=0.13u
xb2park drain2 trim2 vdda vdda sg13_lv_pmos w=0.15u l=1u
xb2u drain2 gate2 vdda vdda sg13_lv_pmos w=4u l=5u ng=4   ; 4 units

* trim bit 3, 8 units
xb3inv_p trimb3 trim3 vdda vdda sg13_lv_pmos w=0.3u l=0.5u
xb3inv_n trimb3 trim3 trimb3_mid vss sg13_lv_nmos w=0.15u l=0.13u
xb3inv_n2 trimb3_mid trim3 vss vss sg13_lv_nmos w=0.15u l=0.13u
xb3pass gate3 trimb3 icomp vdda sg13_lv_pmos w=0.5u l=0.5u
xb3off gate3 trim3 vdda vdda sg13_lv_pmos w=0.5u l=0.5u
xb3sw units trim3 drain3 vss sg13_lv_nmos w=0.15u l=0.13u
xb3park drain3 trim3 vdda vdda sg13_lv_pmos w=0.15u l=1u
xb3u drain3 gate3 vdda vdda sg13_lv_pmos w=8u l=5u ng=8   ; 8 units

* trim bit 4, 16 units
xb4inv_p trimb4 trim4 vdda vdda sg13_lv_pmos w=0.3u l=0.5u
xb4inv_n trimb4 trim4 trimb4_mid vss sg13_lv_nmos w=0.15u l=0.13u
xb4inv_n2 trimb4_mid trim4 vss vss sg13_lv_nmos w=0.15u l=0.13u
xb4pass gate4 trimb4 icomp vdda sg13_lv_pmos w=0.5u l=0.5u
xb4off gate4 trim4 vdda vdda sg13_lv_pmos w=0.5u l=0.5u
xb4sw units trim4 drain4 vss sg13_lv_nmos w=0.15u l=0.13u
xb4park drain4 trim4 vdda vdda sg13_lv_pmos w=0.15u l=1u
xb4u drain4 gate4 vdda vdda sg13_lv_pmos w=16u l=5u ng=16   ; 16 units

.ends lobira_mirror
