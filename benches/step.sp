* rl_tile step bench, row 0 settling after photocurrent steps. Written by bin/rainlight benches from design/pixel.sizing

.param i_from=1n i_to=10n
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
Iphoto 0 photo pwl(0 {i_from} 1u {i_from} 1.01u {i_to})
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

* Steps as from, to and the name of the figure
let steps_from = vector(3)
let steps_to = vector(3)
let steps_from[0] = 1n
let steps_to[0] = 10n
let steps_from[1] = 10n
let steps_to[1] = 1n
let steps_from[2] = 100p
let steps_to[2] = 1n
let settling = vector(3)

let number = 0
while number < 3
  setplot $figures
  let before = steps_from[number]
  let after = steps_to[number]
  alterparam i_from = $&before
  alterparam i_to = $&after
  reset
  tran 10n 41u 0 20n
  set run = $curplot

  let start = col0[0]
  let final = col0[length(col0) - 1]
  let tail = time ge 37u
  let wander = vecmax(abs(col0 - final) * tail)

  * Last sample more than 2 mV away, then the crossing between it and the next
  let distance = abs(col0 - final)
  let away = (distance gt 2m) * vector(length(time))
  let last = vecmax(away)
  let next = last + 1
  let crossing = time[last] + (distance[last] - 2m) / (distance[last] - distance[next]) * (time[next] - time[last])

  setplot $figures
  let wander = {$run}.wander
  let moved = ({$run}.start - {$run}.final) * (after - before) / abs(after - before)
  if wander gt 0.2m
    echo "Error: step: COL0 still moves by $&wander V in the last 4 us of the step from $&before A to $&after A"
    quit 1
  end
  if moved le 2m
    echo "Error: step: COL0 does not fall with light by more than 2 mV from $&before A to $&after A"
    quit 1
  end
  let settling[number] = ({$run}.crossing - 1u) * 1e6
  destroy $run
  let number = number + 1
end

let settle_us = settling[0]
let settle_10n_1n_us = settling[1]
let settle_100p_1n_us = settling[2]
print settle_us settle_10n_1n_us settle_100p_1n_us
.endc

.end
