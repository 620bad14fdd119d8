Lobira transfer linearity and over-range, code 16
.include cells/lobira_analog.spice
.include benches/pins.spice
.include benches/free_run.spice
.include benches/edge_stop.spice

.param vin_emf=0.1
.param code=16
.param sel=0

.control
set num_threads=1

* nine points over the range, then over-range up to the supply
let vins = vector(12)*0
let freqs = vector(12)*0
let point = 0
foreach vin 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.7 0.9 top
  if const.point = 11
    let vtop = v(vdda)[0]
    alter vemf dc $&vtop
  else
    alter vemf dc $vin
  end
  * FOUT falls in about 17 ns at the end of a 160 ns swing of the output stage. A 50 ns step took the
  * fall at once, which moved each crossing by up to 25 ns, and a few such steps failed to converge and left
  * every node NaN, from which no shorter retry recovers. 20 ns steps follow the swing.
  stop when v(edges6) > 0.5
  tran 20n 240u 0 20n
  meas tran span trig v(fout) val=0.6 rise=3 targ v(fout) val=0.6 rise=6
  let const.vins[const.point] = v(emf)[0]
  let const.freqs[const.point] = 3/span
  let const.point = const.point + 1
end
setplot const

* end-point line over 0.1 to 0.5 V
let slope = (freqs[8] - freqs[0])/(vins[8] - vins[0])
let worst = 0
let k = 0
while k lt 9
  let deviation = abs(freqs[k] - freqs[0] - slope*(vins[k] - vins[0]))
  if deviation gt worst
    let worst = deviation
  end
  let k = k + 1
end
let inl_pct = 100*worst/(freqs[8] - freqs[0])

let reversals = 0
let k = 1
while k lt 12
  if freqs[k] lt freqs[k-1]
    let reversals = reversals + 1
  end
  let k = k + 1
end
let fout_max_khz = vecmax(freqs)/1e3
let fout_low_khz = freqs[0]/1e3
let fout_high_khz = freqs[8]/1e3
let fout_supply_khz = freqs[11]/1e3

echo "inl_pct = $&inl_pct"
echo "reversals = $&reversals"
echo "fout_max_khz = $&fout_max_khz"
echo "fout_low_khz = $&fout_low_khz"
echo "fout_high_khz = $&fout_high_khz"
echo "fout_supply_khz = $&fout_supply_khz"

* every point of the range, for the transfer plot
let k = 0
while k lt 9
  let mv = 100 + 50*k
  let point_khz = freqs[k]/1e3
  echo "fout_khz_vin$&mv = $&point_khz"
  let k = k + 1
end
.endc
.end
