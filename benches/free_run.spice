* Lobira analog part free-running: EN and run rise together at 1 us, sleep held low, FOUT into a pin load

ven en_src 0 pwl(0 0 1u 0 1.01u {vdd})
ren en_src en 1k
rrun en_src run 1k
vsleep sleep_src 0 0
rsleep sleep_src sleep 1k

xanalog vdda 0 en sleep sel0 sel1 run vin trim0 trim1 trim2 trim3 trim4 fout ready ref_ready lobira_analog
cload fout 0 10f
