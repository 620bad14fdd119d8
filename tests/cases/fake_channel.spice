* Stand-in channel for the run tests, FOUT rate set by the trim code
.subckt lobira_analog vdda vss en sleep sel0 sel1 run vin trim0 trim1 trim2 trim3 trim4 fout ready ref_ready
bcode code vss v=(v(trim0)>0.6)+2*(v(trim1)>0.6)+4*(v(trim2)>0.6)+8*(v(trim3)>0.6)+16*(v(trim4)>0.6)
aring code fout_d ring
.model ring d_osc(cntl_array=[0 31] freq_array=[26e3 57e3] duty_cycle=0.3 init_phase=0)
adriver [fout_d] [fout] driver
.model driver dac_bridge(out_low=0 out_high=1.2 t_rise=20n t_fall=20n)
rready ready vss 1meg
rref_ready ref_ready vss 1meg
.ends lobira_analog
