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

.ends lobira_channel
