* Lobira channel, analog blocks wired
.include lobira_enable.spice
.include lobira_reference.spice
.include lobira_converter.spice
.include lobira_mirror.spice
.include lobira_oscillator.spice

.subckt lobira_channel vdda vss en sleep sel0 sel1 run vin vref_lo vref_hi trim0 trim1 trim2 trim3 trim4
+ fout ready ref_en

* The blocks take their enable from the gate, so EN low turns every bias off whatever sleep does.
xenable vdda vss en sleep sel0 sel1 enable ref_en ref_hi lobira_enable
xref vdda vss enable vbp icomp ready lobira_reference
xconv vdda vss enable ref_en ref_hi vin vref_lo vref_hi vbp ifine lobira_converter
xmirror vdda vss enable trim0 trim1 trim2 trim3 trim4 ifine icomp iring lobira_mirror
xosc vdda vss enable run vbp iring fout lobira_oscillator

.ends lobira_channel
