# Writer of the testbenches that signoff runs on the tile, and of the quarter-load fault patch

package require rainlight::grid
package require rainlight::sizing
package require rainlight::spec

namespace eval ::rainlight::benches {
    namespace export write decks quarter_load

    variable rows 4
    variable columns 4

    # Noise bench. PD's pole at 1 nA lies near 0.46 MHz (0.35 us), so the white noise is
    # sampled every 100 ns (flat to 5 MHz) and its density read at 100 kHz, above the flicker
    # corner and below the pole. The output's deviation is measured from 20 us to 1 ms, some
    # 2800 time constants, which leaves it about 2 % apart from run to run; on the extracted
    # tile a millisecond takes minutes.
    variable noise_step 100e-9
    variable noise_reference 100e3
    variable noise_settle 20e-6
    variable noise_stop 1e-3
}

proc ::rainlight::benches::number {value} {
    return [format %.6g $value]
}

# Supplies, column loads, the photocurrent fan-out and the tile. Selected rows sit at the
# supply, the others at 0 V; source is the master photocurrent's value or waveform. The
# column capacitance is a parameter, so that a run can set it with the supply. With others,
# the unselected rows' photodiodes copy the current through that sense source instead.
proc ::rainlight::benches::circuit {record selected source {others vphoto}} {
    variable rows
    variable columns

    set current [number [dict get $record column current_na]]
    set cap [number [dict get $record column cap_pf]]
    set text ".param column_cap=${cap}p\nVdd vdd 0 {vdd}\n"
    for {set row 0} {$row < $rows} {incr row} {
        set level [expr {$row in $selected ? "{vdd}" : "0"}]
        append text "Vsel$row sel$row 0 $level\n"
    }
    append text "Ibias vdd ibias ${current}n\n"
    for {set column 0} {$column < $columns} {incr column} {
        append text "Ccol$column col$column 0 {column_cap}\n"
    }

    append text "\n* One master photocurrent, copied into every photodiode\n"
    append text "Iphoto 0 photo $source\nVphoto photo 0 0\n"
    set pins {}
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            append text "Fr${row}c$column pd_r${row}c$column 0 [expr {$row in $selected ? "vphoto" : $others}] 1\n"
            lappend pins pd_r${row}c$column
        }
    }

    set selects {}
    for {set row 0} {$row < $rows} {incr row} {
        lappend selects sel$row
    }
    set lines {}
    for {set column 0} {$column < $columns} {incr column} {
        lappend lines col$column
    }
    append text "\nxtile vdd 0 ibias $selects $lines\n"
    foreach {a b c d e f g h} $pins {
        append text "+ $a $b $c $d $e $f $g $h\n"
    }
    append text "+ rl_tile\n"
    return $text
}

proc ::rainlight::benches::title {name what command} {
    return "* rl_tile $name bench, $what. Written by $command\n\n"
}

# Start of every control block. When gmin and source stepping fail, ngspice 45 runs a short
# transient from zero and reports its last point as the operating point, where an open COL0
# reads 0 V. A zero step count turns that off, so the op fails instead.
proc ::rainlight::benches::control_start {} {
    return {
.control
set num_threads=1
optran 1 1 1 0 1u 0
}
}

# Ops of row 0 on the dc grid (50 pA x 10^(k/4), k = -2 to 18, at index k + 2), then
# 100 pA, 1 nA and 100 nA; leaves COL0 in the vector outputs of the plot $figures
proc ::rainlight::benches::sweep {bench} {
    return [string map [list @BENCH@ $bench] {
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
    echo "Error: @BENCH@: no operating point, or COL0 off the rails, at $&photocurrent A"
    quit 1
  end
  let index = index + 1
end

* Secants in mV/dec, positive for the falling output of a log pixel
let slope_mid = (outputs[8] - outputs[12]) * 1000
if slope_mid le 0
  echo "Error: @BENCH@: COL0 does not fall from 1.6 nA to 16 nA"
  quit 1
end
let local = (outputs[2,17] - outputs[3,18]) * 4000
let slope_dev = vecmax(abs(local - slope_mid)) / slope_mid * 100
}]
}

proc ::rainlight::benches::dc {record command} {
    set text [title dc "row 0 output against photocurrent" $command]
    append text [circuit $record {0} "50p"]
    append text [control_start] [sweep dc]
    append text {
let vout_100p = outputs[21] * 1000
let vout_1n = outputs[22] * 1000
let vout_100n = outputs[23] * 1000
print slope_mid slope_dev vout_100p vout_1n vout_100n

* Every grid point in mV, for the datasheet's transfer curve (grid_N is k = N - 2)
let index = 0
while index < 21
  let value = outputs[index] * 1000
  echo "grid_$&index = $&value"
  let index = index + 1
end
.endc

.end
}
    return $text
}

# Under mismatch, a sample keeps rows 1 and 2 when both secant figures meet their limits
proc ::rainlight::benches::mc_low {record command slope_min deviation_max} {
    set text [title mc_low "pixel R0C0 against photocurrent under mismatch" $command]
    append text [circuit $record {0} "50p"]
    append text [control_start] [sweep mc_low]
    append text [string map [list @MIN@ $slope_min @MAX@ $deviation_max] {
let keeps = (slope_mid ge @MIN@) and (slope_dev le @MAX@)
print slope_mid slope_dev keeps
.endc

.end
}]
    return $text
}

# Three steps of the master photocurrent, each from its own op point at 1 us, each run
# 40 us past the step. The run fails unless the last tenth of it stays within 0.2 mV of
# the final value and the output moved the right way by more than 2 mV.
proc ::rainlight::benches::step {record command} {
    set text [title step "row 0 settling after photocurrent steps" $command]
    append text ".param i_from=1n i_to=10n\n"
    append text [circuit $record {0} "pwl(0 {i_from} 1u {i_from} 1.01u {i_to})"]
    append text [control_start]
    append text {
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
}
    return $text
}

# Each row selected in turn, all 16 pixels at 100 pA, 1 nA and 100 nA and a quarter decade
# either side of 1 nA. Pixel R0C0 is judged against its tile's mean, and sqrt(16/15) undoes
# the share of its own spread that the mean takes away.
proc ::rainlight::benches::mc {record command} {
    set text [title mc "offset of pixel R0C0 against its tile under mismatch" $command]
    append text [circuit $record {0} "1n"]
    append text [control_start]
    append text {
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
}
    return $text
}

# Temporal noise of row 0 at 1 nA. A .noise analysis gives the current density at PD that,
# referred to the photocurrent, accounts for the output noise at low frequency; the
# photocurrent's shot noise 2qI is added to it, because an ideal source is noiseless. A
# transient then drives R0C0's PD with white trnoise of that density, sampled every
# noise_step, and vout_rms is the output's deviation from its mean after the first
# settle_time, in uV.
proc ::rainlight::benches::noise {record command} {
    variable noise_step
    variable noise_reference
    variable noise_settle
    variable noise_stop
    set text [title noise "row 0 temporal noise at 1 nA" $command]
    append text ".param noise_amplitude=0\n"
    append text [circuit $record {0} "dc 1n ac 1"]
    append text "\n* The density from the noise analysis, as white noise into R0C0's photodiode\n"
    append text "Inoise pd_r0c0 0 dc 0 trnoise({noise_amplitude} [number $noise_step] 0 0)\n"
    append text [control_start]
    append text [string map [list @STEP@ [number $noise_step] @REFERENCE@ [number $noise_reference] \
        @SETTLE@ [number $noise_settle] @STOP@ [number $noise_stop]] {
* Input-referred density at the reference frequency, above the flicker corner and below
* the photodiode's pole
setplot new
set figures = $curplot
noise v(col0) iphoto dec 10 1 10meg
setplot $figures
let onoise_uv = noise2.onoise_total * 1e6
let above = noise1.frequency ge @REFERENCE@ * 0.999
let first = floor(length(above) * (1 - mean(above)) + 0.5)
let in_density = noise1.inoise_spectrum[first]
let shot = 2 * 1.602176634e-19 * 1n
let density = sqrt(in_density^2 + shot)
let amplitude = density / sqrt(2 * @STEP@)
let density_fa = density * 1e15
let device_fa = in_density * 1e15

alterparam noise_amplitude = $&amplitude
reset
tran @STEP@ @STOP@ 0 @STEP@
set run = $curplot
meas tran col_mean avg col0 from=@SETTLE@ to=@STOP@
let deviation = col0 - col_mean
meas tran col_rms rms deviation from=@SETTLE@ to=@STOP@
setplot $figures
let vout_rms = {$run}.col_rms * 1e6
print vout_rms onoise_uv density_fa device_fa
.endc

.end
}]
    return $text
}

# Row isolation in a column of `length` rows: row 0 selected at 500 nA on every column, and
# on each column the tile's other rows and the pixels that the column adds beyond the tile,
# all unselected and fed from one photocurrent that goes from 500 nA to dark. col_shift_mv
# is the largest move of a selected output between the two, in mV.
proc ::rainlight::benches::isolation {record command {length 256}} {
    variable rows
    variable columns
    if {![string is integer -strict $length] || $length <= $rows} {
        error "a column of $length rows adds no rows to the tile's $rows"
    }
    set added [expr {$length - $rows}]
    set text [title isolation "row 0 at 500 nA against the $added more unselected pixels of a $length-row column" $command]
    append text [circuit $record {0} "500n" vother]
    append text "\n* The unselected pixels: the tile's other rows, and $added more on each column\n"
    append text "Iother 0 other 500n\nVother other 0 0\nVunselected unselected 0 0\n"
    for {set column 0} {$column < $columns} {incr column} {
        for {set row 0} {$row < $added} {incr row} {
            append text "xadded_c${column}_$row vdd 0 pd_added_c${column}_$row unselected col$column rl_pixel\n"
            append text "Fadded_c${column}_$row pd_added_c${column}_$row 0 vother 1\n"
        }
    }
    append text [control_start]
    append text {
setplot new
set figures = $curplot
op
set lit = $curplot
setplot $figures
let lit = vector(4)
let lit[0] = {$lit}.col0
let lit[1] = {$lit}.col1
let lit[2] = {$lit}.col2
let lit[3] = {$lit}.col3
alter iother dc = 0
op
set dark = $curplot
setplot $figures
let dark = vector(4)
let dark[0] = {$dark}.col0
let dark[1] = {$dark}.col1
let dark[2] = {$dark}.col2
let dark[3] = {$dark}.col3
let supply = {$lit}.vdd
if (vecmin(lit) lt 0.05) or (vecmax(lit) gt supply)
  echo "Error: isolation: a selected column sits off its range with the other rows at 500 nA"
  quit 1
end
let col_shift_mv = vecmax(abs(dark - lit)) * 1000
let col_lit_mv = lit[0] * 1000
print col_shift_mv col_lit_mv
.endc

.end
}
    return $text
}

# M1's sizes cut to a quarter of its area: L halved (rounded up to the grid) but never under
# 0.15 um, and W set for the area, rounded a finger at a time
proc ::rainlight::benches::quarter_cut {m1} {
    set w [rainlight::grid::count [dict get $m1 w] "key m1.w"]
    set l [rainlight::grid::count [dict get $m1 l] "key m1.l"]
    set nf [dict get $m1 nf]
    set l_cut [expr {max(($l + 1) / 2, [rainlight::grid::count 0.15])}]
    set divisor [expr {4 * $l_cut * $nf}]
    set finger [expr {(2 * $w * $l + $divisor) / (2 * $divisor)}]
    if {$finger < 1} {
        error "key m1 {$m1} leaves no width at a quarter of its area"
    }
    dict replace $m1 w [rainlight::grid::um [expr {$finger * $nf}]] l [rainlight::grid::um $l_cut]
}

# The fault patch: M1 cut to a quarter of its area. L is halved but never under 0.15 um, where the
# nfet_01v8_lvt models start, and W is set for the area. W is rounded a finger at a time, because
# the layout refuses a finger off the 5 nm grid.
proc ::rainlight::benches::quarter_load {path relative command} {
    set record [rainlight::sizing::read $path]
    set w [rainlight::grid::count [dict get $record m1 w] "$path: key m1.w"]
    set l [rainlight::grid::count [dict get $record m1 l] "$path: key m1.l"]
    set shortest [rainlight::grid::count 0.15]
    set area [expr {$w * $l}]
    if {[catch {quarter_cut [dict get $record m1]} cut]} {
        error "$path: $cut"
    }
    set w_cut [rainlight::grid::count [dict get $cut w]]
    set l_cut [rainlight::grid::count [dict get $cut l]]

    set channel [open $path r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    set found [lsearch -all -regexp $lines {^\s*m1\s}]
    if {[llength $found] != 1} {
        error "$path: key m1 must stand on one line of its own"
    }
    set index [lindex $found 0]
    set entry [dict get $record m1]
    dict set entry w [rainlight::grid::um $w_cut]
    dict set entry l [rainlight::grid::um $l_cut]

    set sizes "from W [dict get $record m1 w] L [dict get $record m1 l]"
    append sizes " to W [dict get $entry w] L [dict get $entry l] um"
    if {4 * $w_cut * $l_cut == $area} {
        set cut "is cut to a quarter of its area, $sizes."
        set width "Its W is set for the area."
    } else {
        set cut "is cut to about a quarter of its area, $sizes."
        set width "Its W is set for the area, with each finger rounded to the nearest 5 nm."
    }
    if {2 * $l_cut == $l} {
        set how "Its L is halved."
    } elseif {$l_cut == $shortest} {
        set how "Its L is held at 0.15 um, the shortest of the models, rather than halved."
    } else {
        set how "Its L is halved and rounded up to the 5 nm grid."
    }

    set count [llength $lines]
    set text "A deliberate test bug, planted by signoff's faults check: M1, the load of every pixel,\n"
    append text "$cut\n$how\n$width Written by $command\n\n"
    append text "--- a/$relative\n+++ b/$relative\n@@ -1,$count +1,$count @@\n"
    set number 0
    foreach line $lines {
        if {$number == $index} {
            append text "-$line\n+m1 {$entry}\n"
        } else {
            append text " $line\n"
        }
        incr number
    }
    return $text
}

# Every deck as a dict of file name and text
proc ::rainlight::benches::decks {record limits command} {
    lassign $limits slope_min deviation_max
    return [dict create \
        dc.sp [dc $record $command] \
        step.sp [step $record $command] \
        mc.sp [mc $record $command] \
        mc_low.sp [mc_low $record $command $slope_min $deviation_max] \
        noise.sp [noise $record $command] \
        isolation.sp [isolation $record $command]]
}

# Reads both inputs before it writes anything, so a bad key leaves every file as it was
proc ::rainlight::benches::write {sizing limits folder faults command} {
    set record [rainlight::sizing::read $sizing]
    set config [rainlight::spec::read $limits]
    set bounds [list [rainlight::spec::limit $config slope_mid min] \
        [rainlight::spec::limit $config log_range max]]
    foreach bound $bounds {
        if {![string is double -strict $bound]} {
            error "$limits: limit '$bound' is not a number"
        }
    }

    set files {}
    dict for {name text} [decks $record $bounds $command] {
        dict set files [file join $folder $name] $text
    }
    dict set files [file join $faults quarter_load.patch] \
        [quarter_load $sizing design/pixel.sizing $command]

    file mkdir $folder $faults
    set written {}
    dict for {path text} $files {
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
        lappend written $path
    }
    return $written
}

package provide rainlight::benches 0.1
