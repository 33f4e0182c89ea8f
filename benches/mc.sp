* rl_tile mc bench, offset of pixel R0C0 against its tile under mismatch. Written by bin/rainlight benches from design/pixel.sizing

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
Iphoto 0 photo 1n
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

* Currents in the order 100 pA, 1 nA, 100 nA, 1 nA / 10^0.25, 1 nA x 10^0.25
let currents = vector(5)
let currents[0] = 100p
let currents[1] = 1n
let currents[2] = 100n
let currents[3] = 1n / 10^0.25
let currents[4] = 1n * 10^0.25

* The supply, for the select lines, from the op point (braces are not read in here)
op
set point = $curplot
setplot $figures
let supply = {$point}.vdd
destroy $point

* outputs[16 current + 4 row + column]
let outputs = vector(80)
let row = 0
while row < 4
  alter vsel0 dc = supply * (row eq 0)
  alter vsel1 dc = supply * (row eq 1)
  alter vsel2 dc = supply * (row eq 2)
  alter vsel3 dc = supply * (row eq 3)
  let which = 0
  while which < 5
    alter iphoto dc = currents[which]
    op
    set point = $curplot
    setplot $figures
    let base = 16 * which + 4 * row
    let outputs[base] = {$point}.col0
    let outputs[base + 1] = {$point}.col1
    let outputs[base + 2] = {$point}.col2
    let outputs[base + 3] = {$point}.col3
    let columns = outputs[base, base + 3]
    if (vecmin(columns) lt -0.5) or (vecmax(columns) gt supply + 0.5)
      let photocurrent = currents[which]
      echo "Error: mc: no operating point, or a column off the rails, at $&photocurrent A, row $&row"
      quit 1
    end
    destroy $point
    let which = which + 1
  end
  let row = row + 1
end

* Slope of every pixel at 1 nA in V/dec, positive for a falling output
let slopes = (outputs[48,63] - outputs[64,79]) / 0.5
let slope = mean(slopes)
if slope le 0
  echo "Error: mc: the tile's mean output does not fall with light at 1 nA"
  quit 1
end

let spread = sqrt(16 / 15)
let dev_100p = (outputs[0] - mean(outputs[0,15])) * spread * 1000
let dev_1n = (outputs[16] - mean(outputs[16,31])) * spread * 1000
let dev_100n = (outputs[32] - mean(outputs[32,47])) * spread * 1000
let offset_dec_1n = (outputs[16] - mean(outputs[16,31])) / slope * spread
let slope_1n = slope * 1000
print offset_dec_1n dev_100p dev_1n dev_100n slope_1n
.endc

.end
