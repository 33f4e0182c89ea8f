* rl_tile mc_low bench, pixel R0C0 against photocurrent under mismatch. Written by bin/rainlight benches from design/pixel.sizing

.param column_cap=1p
Vdd vdd 0 {vdd}
Vsel0 sel0 0 {vdd}
Vsel1 sel1 0 0
Vsel2 sel2 0 0
Vsel3 sel3 0 0
Ibias vdd ibias 1300n
Ccol0 col0 0 {column_cap}
Ccol1 col1 0 {column_cap}
Ccol2 col2 0 {column_cap}
Ccol3 col3 0 {column_cap}

* One master photocurrent, copied into every photodiode
Iphoto 0 photo 50p
Vphoto photo 0 0
Fr0c0 pd_r0c0 0 vphoto 1
Fr0c1 pd_r0c1 0 vphoto 1
Fr0c2 pd_r0c2 0 vphoto 1
Fr0c3 pd_r0c3 0 vphoto 1
Fr1c0 pd_r1c0 0 vphoto 1
Fr1c1 pd_r1c1 0 vphoto 1
Fr1c2 pd_r1c2 0 vphoto 1
Fr1c3 pd_r1c3 0 vphoto 1
Fr2c0 pd_r2c0 0 vphoto 1
Fr2c1 pd_r2c1 0 vphoto 1
Fr2c2 pd_r2c2 0 vphoto 1
Fr2c3 pd_r2c3 0 vphoto 1
Fr3c0 pd_r3c0 0 vphoto 1
Fr3c1 pd_r3c1 0 vphoto 1
Fr3c2 pd_r3c2 0 vphoto 1
Fr3c3 pd_r3c3 0 vphoto 1

xtile vdd 0 ibias sel0 sel1 sel2 sel3 col0 col1 col2 col3
+ pd_r0c0 pd_r0c1 pd_r0c2 pd_r0c3 pd_r1c0 pd_r1c1 pd_r1c2 pd_r1c3
+ pd_r2c0 pd_r2c1 pd_r2c2 pd_r2c3 pd_r3c0 pd_r3c1 pd_r3c2 pd_r3c3
+ rl_tile

.control
set num_threads=1
optran 1 1 1 0 1u 0

setplot new
set figures = $curplot

let currents = vector(24)
let index = 0
while index < 21
  let currents[index] = 50p * 10^((index - 2) / 4)
  let index = index + 1
end
let currents[21] = 100p
let currents[22] = 1n
let currents[23] = 100n

let outputs = vector(24)
let index = 0
while index < 24
  alter iphoto dc = currents[index]
  op
  set point = $curplot
  if (col0 > -0.5) and (col0 < vdd + 0.5)
    setplot $figures
    let outputs[index] = {$point}.col0
  else
    setplot $figures
    let photocurrent = currents[index]
    echo "Error: mc_low: no operating point, or COL0 off the rails, at $&photocurrent A"
    quit 1
  end
  let index = index + 1
end

* Secants in mV/dec, positive for the falling output of a log pixel
let slope_mid = (outputs[8] - outputs[12]) * 1000
if slope_mid le 0
  echo "Error: mc_low: COL0 does not fall from 1.6 nA to 16 nA"
  quit 1
end
let local = (outputs[2,17] - outputs[3,18]) * 4000
let slope_dev = vecmax(abs(local - slope_mid)) / slope_mid * 100

let keeps = (slope_mid ge 45) and (slope_dev le 15)
print slope_mid slope_dev keeps
.endc

.end
