* Lobira channel, analog blocks wired
.include lobira_reference.spice
.include lobira_converter.spice
.include lobira_mirror.spice
.include lobira_oscillator.spice

.subckt lobira_channel vdda vss en run vin trim0 trim1 trim2 trim3 trim4 fout ready

xref vdda vss en vbp icomp ready lobira_reference
xconv vdda vss en vin vbp ifine lobira_converter
xmirror vdda vss en trim0 trim1 trim2 trim3 trim4 ifine icomp iring lobira_mirror
xosc vdda vss en run vbp iring fout lobira_oscillator

* wire-load estimates
* vbp and icomp run across the macro, the current nets stay within their neighbours
cw_vbp vbp vss 20f
cw_icomp icomp vss 15f
cw_ifine ifine vss 8f
cw_iring iring vss 8f
cw_vin vin vss 5f
cw_fout fout vss 5f

.ends lobira_channel
