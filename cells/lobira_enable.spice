* Lobira channel enable, EN and not sleep
.subckt lobira_enable vdda vss en sleep enable

* en complement
xinv_p enb en vdda vdda sg13_lv_pmos w=0.5u l=0.3u   $ drives two gates only, long for leakage
xinv_n enb en vss vss sg13_lv_nmos w=0.15u l=0.13u   $ short NMOS leaks least when hot

* NOR of enb and sleep
* enb low alone lets enable rise, so en low holds enable at vss whatever sleep does.
xnor_pa mid enb vdda vdda sg13_lv_pmos w=1u l=0.3u   $ a third of the l=0.13u leakage at fast, rises in 7 ns at slow
xnor_pb enable sleep mid vdda sg13_lv_pmos w=1u l=0.3u
xnor_na enable enb vss vss sg13_lv_nmos w=0.5u l=0.13u   $ falls in 2 ns into 0.3 pF at slow
xnor_nb enable sleep vss vss sg13_lv_nmos w=0.5u l=0.13u

.ends lobira_enable
