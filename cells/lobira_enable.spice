* Lobira channel enable, EN and not sleep, and the reference select
.subckt lobira_enable vdda vss en sleep sel0 sel1 enable ref_en ref_hi

* en complement
xinv_p enb en vdda vdda sg13_lv_pmos w=0.5u l=0.3u   $ drives two gates only, long for leakage
xinv_n enb en vss vss sg13_lv_nmos w=0.15u l=0.13u   $ short NMOS leaks least when hot

* NOR of enb and sleep
* enb low alone lets enable rise, so en low holds enable at vss whatever sleep does.
xnor_pa mid enb vdda vdda sg13_lv_pmos w=1u l=0.3u   $ a third of the l=0.13u leakage at fast, rises in 7 ns at slow
xnor_pb enable sleep mid vdda sg13_lv_pmos w=1u l=0.3u
xnor_na enable enb vss vss sg13_lv_nmos w=0.5u l=0.13u   $ falls in 2 ns into 0.3 pF at slow
xnor_nb enable sleep vss vss sg13_lv_nmos w=0.5u l=0.13u

* select complements
* SEL is static through a conversion, so the select logic is all minimum devices.
xsel0_p sel0b sel0 vdda vdda sg13_lv_pmos w=0.5u l=0.3u
xsel0_n sel0b sel0 vss vss sg13_lv_nmos w=0.15u l=0.13u
xsel1_p sel1b sel1 vdda vdda sg13_lv_pmos w=0.5u l=0.3u
xsel1_n sel1b sel1 vss vss sg13_lv_nmos w=0.15u l=0.13u

* SEL 10, VREF_HI
xhi_pa hib enable vdda vdda sg13_lv_pmos w=0.5u l=0.3u
xhi_pb hib sel0b vdda vdda sg13_lv_pmos w=0.5u l=0.3u
xhi_pc hib sel1 vdda vdda sg13_lv_pmos w=0.5u l=0.3u
xhi_na hib enable hi1 vss sg13_lv_nmos w=0.3u l=0.13u
xhi_nb hi1 sel0b hi2 vss sg13_lv_nmos w=0.3u l=0.13u
xhi_nc hi2 sel1 vss vss sg13_lv_nmos w=0.3u l=0.13u

* SEL 01, VREF_LO
xlo_pa lob enable vdda vdda sg13_lv_pmos w=0.5u l=0.3u
xlo_pb lob sel0 vdda vdda sg13_lv_pmos w=0.5u l=0.3u
xlo_pc lob sel1b vdda vdda sg13_lv_pmos w=0.5u l=0.3u
xlo_na lob enable lo1 vss sg13_lv_nmos w=0.3u l=0.13u
xlo_nb lo1 sel0 lo2 vss sg13_lv_nmos w=0.3u l=0.13u
xlo_nc lo2 sel1b vss vss sg13_lv_nmos w=0.3u l=0.13u

* ref_en, either reference
xref_pa ref_en hib vdda vdda sg13_lv_pmos w=0.5u l=0.3u
xref_pb ref_en lob vdda vdda sg13_lv_pmos w=0.5u l=0.3u
xref_na ref_en hib refm vss sg13_lv_nmos w=0.3u l=0.13u
xref_nb refm lob vss vss sg13_lv_nmos w=0.3u l=0.13u

* ref_hi
xhi_p ref_hi hib vdda vdda sg13_lv_pmos w=0.5u l=0.3u
xhi_n ref_hi hib vss vss sg13_lv_nmos w=0.15u l=0.13u

.ends lobira_enable
