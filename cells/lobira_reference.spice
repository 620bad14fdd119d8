* Lobira bias reference
.subckt lobira_reference vdda vss en vbp icomp ready

* enable complement
xenp enb en vdda vdda sg13_lv_pmos w=1u l=0.5u   $ logic only
xenn enb en vss vss sg13_lv_nmos w=0.15u l=0.13u   $ short NMOS leaks least when hot

* beta multiplier, K = 4
* The core runs at half a vbp unit a branch. xm1 and xm2 are half as wide and xm3 and xm4 two
* units high, so vbn and vbp sit where a full unit would put them and every copy keeps its
* current, while the core draws half of it. Every part of it is whole units, because in this kit
* a single longer or narrower device does not scale its current the same way at every corner.
xm1 vbn vbn vss vss sg13_lv_nmos w=2u l=4u   $ weak inversion at 0.125 uA
xm2a vbp vbn ns vss sg13_lv_nmos w=2u l=4u   $ four copies of xm1 give K
xm2b vbp vbn ns vss sg13_lv_nmos w=2u l=4u
xm2c vbp vbn ns vss sg13_lv_nmos w=2u l=4u
xm2d vbp vbn ns vss sg13_lv_nmos w=2u l=4u
xm3a vbp vbp m3mid vdda sg13_lv_pmos w=1u l=4u   $ half a vbp unit
xm3b m3mid vbp vdda vdda sg13_lv_pmos w=1u l=4u
xm4a vbn vbp m4mid vdda sg13_lv_pmos w=1u l=4u   $ matches xm3
xm4b m4mid vbp vdda vdda sg13_lv_pmos w=1u l=4u
xrcore ns nr vss rppd w=1u l=1660u   $ sets 0.125 uA a branch at tt
* The core resistor returns through a switch, because the off xm2 stack
* otherwise leaks tens of nA from the vbp clamp at the fast corner.
xsrc nr en vss vss sg13_lv_nmos w=0.5u l=0.13u   $ short NMOS leaks least when hot, 0.5% of the resistor

* start-up
* xskick pulls vbn up while s is low. The core current then lifts s through
* xsup against the 1:16 copy in xsdn, which is all the leg draws afterwards.
xsup s vbp vdda vdda sg13_lv_pmos w=1u l=4u   $ one unit
xsdn s vbn vss vss sg13_lv_nmos w=0.5u l=24u   $ about 1/16 of the core, under 20 nA
xsen skick enb vdda vdda sg13_lv_pmos w=1u l=0.5u   $ leg off with en low
xskick vbn s skick vdda sg13_lv_pmos w=1u l=1u   $ strong kick, off once s is high

* ready comparator
* The degenerated pull-down wins at low core current and loses near the final
* value, about 50% at tt. xhyc adds hysteresis once ready is high.
xcup c vbp vdda vdda sg13_lv_pmos w=1u l=16u   $ about a quarter unit
xcdn c vbn nc vss sg13_lv_nmos w=2u l=4u   $ twice the pull-up before degeneration
xrready nc vss vss rppd w=0.5u l=1200u   $ sets the trip point
xhys hys c1 vdda vdda sg13_lv_pmos w=1u l=0.5u   $ switch
xhyc c vbp hys vdda sg13_lv_pmos w=1u l=16u   $ doubles the pull-up
* Hold c down against the well junctions, which otherwise drag it up with a
* slow supply ramp before the core conducts.
xcslow c vss cap_cmim w=8u l=8u   $ about 100 fF
xr1p c1 c vdda vdda sg13_lv_pmos w=0.5u l=2u   $ weak, slow input
xr1n c1 c r1_mid vss sg13_lv_nmos w=0.15u l=0.13u   $ weak, stacked for leakage
xr1n2 r1_mid c vss vss sg13_lv_nmos w=0.15u l=0.13u
xr2p ready c1 vdda vdda sg13_lv_pmos w=0.3u l=0.5u   $ output drive
xr2n ready c1 vss vss sg13_lv_nmos w=0.15u l=0.13u   $ output drive

* icomp, supply replica
* The stage-2 diode and xdcomp stand in for the ring's switch pair, so icomp rises with vdda
* and with temperature as the ring's swing does. The diode's length trades the temperature
* slope against the supply slope, balanced between the slow and fast corners.
xdcomp icomp icomp nrep vss sg13_lv_nmos w=1u l=7u   $ moderate inversion, Vgs near the ring switch
xrcomp nrep nrepsw vss rppd w=0.5u l=2605u   $ about 0.40 uA at tt
xsrep nrepsw en vss vss sg13_lv_nmos w=0.5u l=0.13u   $ breaks the branch with en low, short for leakage

* power-down clamps
xoffp vbp en vdda vdda sg13_lv_pmos w=0.3u l=0.5u   $ vbp to vdda
xoffn vbn enb vss vss sg13_lv_nmos w=0.15u l=0.13u   $ vbn to vss, minimum gate area
xoffs s enb vss vss sg13_lv_nmos w=0.15u l=0.13u   $ start-up armed for the next en
xoffc c enb vss vss sg13_lv_nmos w=0.15u l=0.13u   $ ready low

.ends lobira_reference
