* Lobira bench pins: supply, electrode and trim code
* Needs the parameters vin_emf, code and sel.

vdda vdda 0 {vdd}

* electrode, with pad and ESD load at the pin
vemf emf 0 {vin_emf}
relectrode emf vin 10meg
cpin vin 0 5p

* trim code through pad resistance
vtrim0 trim0_src 0 {vdd*(floor(code)-2*floor(code/2))}
vtrim1 trim1_src 0 {vdd*(floor(code/2)-2*floor(code/4))}
vtrim2 trim2_src 0 {vdd*(floor(code/4)-2*floor(code/8))}
vtrim3 trim3_src 0 {vdd*(floor(code/8)-2*floor(code/16))}
vtrim4 trim4_src 0 {vdd*(floor(code/16)-2*floor(code/32))}
rtrim0 trim0_src trim0 1k
rtrim1 trim1_src trim1 1k
rtrim2 trim2_src trim2 1k
rtrim3 trim3_src trim3 1k
rtrim4 trim4_src trim4 1k

* input select, SEL[1:0] of the pins
vsel0 sel0_src 0 {vdd*(floor(sel)-2*floor(sel/2))}
vsel1 sel1_src 0 {vdd*(floor(sel/2)-2*floor(sel/4))}
rsel0 sel0_src sel0 1k
rsel1 sel1_src sel1 1k
