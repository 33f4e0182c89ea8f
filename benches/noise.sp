* rl_tile noise bench, row 0 temporal noise at 1 nA. Written by bin/rainlight benches from design/pixel.sizing

.param noise_amplitude=0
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
Iphoto 0 photo dc 1n ac 1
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

* The density from the noise analysis, as white noise into R0C0's photodiode
Inoise pd_r0c0 0 dc 0 trnoise({noise_amplitude} 1e-07 0 0)

.control
set num_threads=1
optran 1 1 1 0 1u 0

* Input-referred density at the reference frequency, above the flicker corner and below
* the photodiode's pole
setplot new
set figures = $curplot
noise v(col0) iphoto dec 10 1 10meg
setplot $figures
let onoise_uv = noise2.onoise_total * 1e6
let above = noise1.frequency ge 100000 * 0.999
let first = floor(length(above) * (1 - mean(above)) + 0.5)
let in_density = noise1.inoise_spectrum[first]
let shot = 2 * 1.602176634e-19 * 1n
let density = sqrt(in_density^2 + shot)
let amplitude = density / sqrt(2 * 1e-07)
let density_fa = density * 1e15
let device_fa = in_density * 1e15

alterparam noise_amplitude = $&amplitude
reset
tran 1e-07 0.001 0 1e-07
set run = $curplot
meas tran col_mean avg col0 from=2e-05 to=0.001
let deviation = col0 - col_mean
meas tran col_rms rms deviation from=2e-05 to=0.001
setplot $figures
let vout_rms = {$run}.col_rms * 1e6
print vout_rms onoise_uv density_fa device_fa
.endc

.end
