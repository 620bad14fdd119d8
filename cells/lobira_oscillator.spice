* Lobira starved ring oscillator
.subckt lobira_oscillator vdda vss en run vbp iin fout

* enable and run logic
xenb_p enb en vdda vdda sg13_lv_pmos w=0.3u l=0.5u      ; narrow, little gate leakage
xenb_n enb en enb_mid vss sg13_lv_nmos w=0.15u l=0.13u   ; short and stacked, least leakage when hot
xenb_n2 enb_mid en vss vss sg13_lv_nmos w=0.15u l=0.13u
xpark_pa park en vdda vdda sg13_lv_pmos w=0.3u l=0.5u  ; static logic, no speed needed
xpark_pb park run vdda vdda sg13_lv_pmos w=0.3u l=0.5u
xpark_na park en park_mid vss sg13_lv_nmos w=0.15u l=0.13u
xpark_nb park_mid run vss vss sg13_lv_nmos w=0.15u l=0.13u
xgo_p go park vdda vdda sg13_lv_pmos w=0.3u l=0.5u
xgo_n go park vss vss sg13_lv_nmos w=0.15u l=0.13u

* bias diodes
xbias_n iin iin vss vss sg13_lv_nmos w=2u l=8u        ; matching, Vgs above 4 Ut when hot
xbias_copy pbias iin vss vss sg13_lv_nmos w=2u l=8u   ; same unit as the stage sinks
xbias_p pbias pbias vdda vdda sg13_lv_pmos w=4u l=4u  ; same unit as the stage sources
xbias_n_off iin enb vss vss sg13_lv_nmos w=0.15u l=0.13u  ; minimum gate area, low tunnelling
xbias_p_off pbias en vdda vdda sg13_lv_pmos w=0.5u l=0.5u

* stage 1
xs1_src s1_top pbias vdda vdda sg13_lv_pmos w=4u l=4u     ; matches the PMOS bias diode
xs1_psw ring1 ring5 s1_top vdda sg13_lv_pmos w=8u l=0.5u   ; wide, low Vsg at the slow corner
xs1_nsw ring1 ring5 s1_bot vss sg13_lv_nmos w=1u l=2u     ; Vgs low when cold, still off when hot
xs1_snk s1_bot iin vss vss sg13_lv_nmos w=2u l=8u       ; matches the NMOS bias diode
xc1 ring1 vss cap_cmim w=14.85u l=14.85u                  ; 51.5 kHz at code 16 in the drawn channel

* stage 2
xs2_src s2_top pbias vdda vdda sg13_lv_pmos w=4u l=4u
xs2_psw ring2 ring1 s2_top vdda sg13_lv_pmos w=8u l=0.5u
xs2_nsw ring2 ring1 s2_bot vss sg13_lv_nmos w=1u l=2u
xs2_snk s2_bot iin vss vss sg13_lv_nmos w=2u l=8u
xc2 ring2 vss cap_cmim w=14.85u l=14.85u

* stage 3
xs3_src s3_top pbias vdda vdda sg13_lv_pmos w=4u l=4u
xs3_psw ring3 ring2 s3_top vdda sg13_lv_pmos w=8u l=0.5u
xs3_nsw ring3 ring2 s3_bot vss sg13_lv_nmos w=1u l=2u
xs3_snk s3_bot iin vss vss sg13_lv_nmos w=2u l=8u
xc3 ring3 vss cap_cmim w=14.85u l=14.85u

* stage 4
xs4_src s4_top pbias vdda vdda sg13_lv_pmos w=4u l=4u
xs4_psw ring4 ring3 s4_top vdda sg13_lv_pmos w=8u l=0.5u
xs4_nsw ring4 ring3 s4_bot vss sg13_lv_nmos w=1u l=2u
xs4_snk s4_bot iin vss vss sg13_lv_nmos w=2u l=8u
xc4 ring4 vss cap_cmim w=14.85u l=14.85u

* stage 5
xs5_src s5_top pbias vdda vdda sg13_lv_pmos w=4u l=4u
xs5_psw ring5 ring4 s5_top vdda sg13_lv_pmos w=8u l=0.5u
xs5_nsw ring5 ring4 s5_bot vss sg13_lv_nmos w=1u l=2u
xs5_snk s5_bot iin vss vss sg13_lv_nmos w=2u l=8u
xc5 ring5 vss cap_cmim w=14.85u l=14.85u

* park clamps
* Stage 5 is held low against its low input, so it is the first stage to move when run rises
* and fout follows within one stage delay. The other stages are held at the levels the ring
* would give them.
xpark1 ring1 go park1_top vdda sg13_lv_pmos w=0.5u l=0.5u    ; overpowers one starved source
xpark1_en park1_top enb vdda vdda sg13_lv_pmos w=0.5u l=0.5u
xpark2 ring2 park vss vss sg13_lv_nmos w=0.15u l=0.13u
xpark3 ring3 go park3_top vdda sg13_lv_pmos w=0.5u l=0.5u
xpark3_en park3_top enb vdda vdda sg13_lv_pmos w=0.5u l=0.5u
xpark4 ring4 park vss vss sg13_lv_nmos w=0.15u l=0.13u
xpark5 ring5 park vss vss sg13_lv_nmos w=0.15u l=0.13u
* With en low every stage is held low instead, so no switch gate sits across vdda.
xoff1 ring1 enb vss vss sg13_lv_nmos w=0.15u l=0.13u
xoff3 ring3 enb vss vss sg13_lv_nmos w=0.15u l=0.13u

* output stage
* Starved by one vbp unit source and one ring sink, so the slow ring5 edges cost at most
* about 0.14 uA of crossover current.
xout_src out_top vbp vdda vdda sg13_lv_pmos w=1u l=4u    ; one 0.25 uA unit
xout_psw outb ring5 out_top vdda sg13_lv_pmos w=2u l=0.3u  ; small, light load on ring5
xout_nsw outb ring5 out_bot vss sg13_lv_nmos w=1u l=0.13u
xout_snk out_bot iin vss vss sg13_lv_nmos w=2u l=8u      ; one ring sink
xout_park outb go vdda vdda sg13_lv_pmos w=0.5u l=0.5u  ; holds outb high, fout low
xfout_p fout outb vdda vdda sg13_lv_pmos w=0.5u l=0.3u    ; sharp enough, little leakage when hot
xfout_n fout outb vss vss sg13_lv_nmos w=0.5u l=0.13u

.ends lobira_oscillator
