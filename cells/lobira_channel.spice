* Lobira channel, analog blocks wired
.include lobira_enable.spice
.include lobira_reference.spice
.include lobira_converter.spice
.include lobira_mirror.spice
.include lobira_oscillator.spice

.subckt lobira_channel vdda vss en sleep run vin trim0 trim1 trim2 trim3 trim4 fout ready

* The blocks take their enable from the gate, so EN low turns every bias off whatever sleep does.
xenable vdda vss en sleep enable lobira_enable
xref vdda vss enable vbp icomp ready lobira_reference
xconv vdda vss enable vin vbp ifine lobira_converter
xmirror vdda vss enable trim0 trim1 trim2 trim3 trim4 ifine icomp iring lobira_mirror
xosc vdda vss enable run vbp iring fout lobira_oscillator

.ends lobira_channel
