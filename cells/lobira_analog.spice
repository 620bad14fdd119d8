* Lobira analog part, the channel and its bandgap
.include lobira_channel.spice
.include lobira_bandgap.spice

.subckt lobira_analog vdda vss en sleep sel0 sel1 run vin trim0 trim1 trim2 trim3 trim4 fout ready ref_ready

* The enable gate turns the bandgap on only while a reference is selected.
xchannel vdda vss en sleep sel0 sel1 run vin vref_lo vref_hi trim0 trim1 trim2 trim3 trim4 fout ready ref_en
+ lobira_channel
xbandgap vdda vss ref_en vref_lo vref_hi ref_ready lobira_bandgap

.ends lobira_analog
