* Lobira conversion controller, Icarus co-simulation
.subckt lobira_controller_cosim vddd vss clk en ready ref_ready fout window0 window1
+ mode0 mode1 sel0 sel1 count0 count1 count2 count3 count4 count5 count6 count7
+ count8 count9 count10 count11 count12 count13 count14 count15 valid run sleep sel_sampled0 sel_sampled1

* input thresholds
* One threshold at half the supply, so a slow edge never reaches Icarus as x. The XSPICE hysteresis stage
* that stood here made the transient stop with "timestep too small" at random times.
abridge_in [clk en ready ref_ready fout window1 window0 mode1 mode0 sel1 sel0]
+ [clk_d en_d ready_d ref_ready_d fout_d window1_d window0_d mode1_d mode0_d sel1_d sel0_d] slicer
.model slicer adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1n fall_delay=1n)

* controller
* Port bits go in module order, most significant bit first.
acontroller [clk_d en_d ready_d ref_ready_d fout_d window1_d window0_d mode1_d mode0_d sel1_d sel0_d]
+ [count15_d count14_d count13_d count12_d count11_d count10_d count9_d count8_d
+ count7_d count6_d count5_d count4_d count3_d count2_d count1_d count0_d valid_d run_d sleep_d
+ sel_sampled1_d sel_sampled0_d] controller
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/lobira_controller.vvp"]

* output drivers
abridge_out [count0_d count1_d count2_d count3_d count4_d count5_d count6_d count7_d
+ count8_d count9_d count10_d count11_d count12_d count13_d count14_d count15_d valid_d run_d sleep_d
+ sel_sampled0_d sel_sampled1_d]
+ [count0 count1 count2 count3 count4 count5 count6 count7
+ count8 count9 count10 count11 count12 count13 count14 count15 valid run sleep sel_sampled0 sel_sampled1] driver
.model driver dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1e-15
+ t_rise=5n t_fall=5n)

.ends lobira_controller_cosim
