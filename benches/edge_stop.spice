* Lobira bench FOUT edge counter
* edgesN rises on the N-th rising edge of FOUT, so that a deck can end its run with
* "stop when v(edgesN) > 0.5" once it holds the edges that it measures.

abridge_edge [fout] [fout_edge] edge_slicer
.model edge_slicer adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1n fall_delay=1n)
apullup edge_one edge_pullup
.model edge_pullup d_pullup(load=0)

aedge1 edge_one fout_edge null null edge1_d null edge_flop
aedge2 edge1_d fout_edge null null edge2_d null edge_flop
aedge3 edge2_d fout_edge null null edge3_d null edge_flop
aedge4 edge3_d fout_edge null null edge4_d null edge_flop
aedge5 edge4_d fout_edge null null edge5_d null edge_flop
aedge6 edge5_d fout_edge null null edge6_d null edge_flop
aedge7 edge6_d fout_edge null null edge7_d null edge_flop
aedge8 edge7_d fout_edge null null edge8_d null edge_flop
aedge9 edge8_d fout_edge null null edge9_d null edge_flop
.model edge_flop d_dff(clk_delay=1n set_delay=1n reset_delay=1n ic=0)

abridge_count [edge1_d edge2_d edge3_d edge4_d edge5_d edge6_d edge7_d edge8_d edge9_d]
+ [edges1 edges2 edges3 edges4 edges5 edges6 edges7 edges8 edges9] edge_level
.model edge_level dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=1n t_fall=1n)
