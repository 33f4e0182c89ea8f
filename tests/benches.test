package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set runs [file join $root build runs benches]
source [file join $root tests harness.tcl]

set limits_file [file join $root signoff logpixel.limits.toml]
set record_file [file join $root tests cases benches bench.sizing]

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc spill {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# A copy of the bench record with one line's text replaced
proc record_with {name old new} {
    global record_file runs
    set text [slurp $record_file]
    if {[string first $old $text] < 0} {
        error "bench.sizing has no '$old'"
    }
    spill [file join $runs records $name design pixel.sizing] [string map [list $old $new] $text]
}

# Writes into a fresh folder and returns the files there, or the error
proc write_into {name sizing {limits ""}} {
    global limits_file runs
    if {$limits eq ""} {
        set limits $limits_file
    }
    set folder [file join $runs written $name]
    file delete -force $folder
    file mkdir $folder
    if {[catch {rainlight::benches::write $sizing $limits [file join $folder benches] \
            [file join $folder faults] "the bench tests"} message]} {
        return [list error $message files [glob -nocomplain -tails -directory $folder *]]
    }
    return [list files [lsort [glob -tails -directory $folder benches/* faults/*]]]
}

# The writer

test benches-1.1 {a fresh write of the design record equals the committed decks and patch} -body {
    set folder [file join $runs fresh]
    file delete -force $folder
    rainlight::benches::write [file join $root design pixel.sizing] $limits_file \
        [file join $folder benches] [file join $folder faults] "bin/rainlight benches from design/pixel.sizing"
    set differ {}
    foreach name {dc.sp step.sp mc.sp mc_low.sp} {
        if {[slurp [file join $folder benches $name]] ne [slurp [file join $root benches $name]]} {
            lappend differ $name
        }
    }
    if {[slurp [file join $folder faults quarter_load.patch]]
            ne [slurp [file join $root tests faults quarter_load.patch]]} {
        lappend differ quarter_load.patch
    }
    set differ
} -result {}

test benches-1.2 {the column current and capacitance come from the record} -body {
    set path [record_with current {column {current_na 300 cap_pf 1}} {column {current_na 1300 cap_pf 2.5}}]
    set decks [rainlight::benches::decks [rainlight::sizing::read $path] {45 15} test]
    lmap name {dc.sp step.sp mc.sp mc_low.sp noise.sp} {
        set text [dict get $decks $name]
        list [regexp -all -line {^Ibias vdd ibias 1300n$} $text] [regexp -all -line {^\.param column_cap=2.5p$} $text] \
            [regexp -all -line {^Ccol[0-3] col[0-3] 0 \{column_cap\}$} $text]
    }
} -result {{1 1 4} {1 1 4} {1 1 4} {1 1 4} {1 1 4}}

test benches-1.3 {every deck names the command that wrote it on its first line} -body {
    lmap {name text} [rainlight::benches::decks [rainlight::sizing::read $record_file] {45 15} "the writer"] {
        string match "* rl_tile * bench, *. Written by the writer" [lindex [split $text \n] 0]
    }
} -result {1 1 1 1 1 1}

test benches-1.4 {mc_low's limits are the specification's rows 1 and 2} -body {
    regexp -inline -line {^let keeps = .*$} [dict get [bench_decks] mc_low.sp]
} -result {{let keeps = (slope_mid ge 45) and (slope_dev le 15)}}

test benches-1.5 {the noise bench's white noise has the density it read: NA = density / sqrt(2 NT)} -body {
    set text [dict get [bench_decks] noise.sp]
    lmap pattern {{^Inoise pd_r0c0 0 .*$} {^let amplitude = .*$} {^tran .*$} {^let shot = .*$}} {
        lindex [regexp -inline -line $pattern $text] 0
    }
} -result {{Inoise pd_r0c0 0 dc 0 trnoise({noise_amplitude} 1e-07 0 0)} {let amplitude = density / sqrt(2 * 1e-07)} {tran 1e-07 0.001 0 1e-07} {let shot = 2 * 1.602176634e-19 * 1n}}

test benches-1.6 {the dc bench prints all 21 grid points for the datasheet} -body {
    regexp -all -line {^  echo "grid_\$&index = \$&value"$} [dict get [bench_decks] dc.sp]
} -result 1

test benches-2.1 {a missing key of the record is named and nothing is written} -body {
    write_into missing [record_with missing {cap_pf 1} {}]
} -match glob -result {error {*: missing key column.cap_pf} files {}}

test benches-2.2 {a garbled number of the record is named and nothing is written} -body {
    write_into garbled [record_with garbled {current_na 300} {current_na 3,00}]
} -match glob -result {error {*: key column.current_na must be a positive number, not '3,00'} files {}}

test benches-2.3 {an unknown key of the record is named and nothing is written} -body {
    write_into unknown [record_with unknown {cap_pf 1} {cap_pf 1 load_pf 2}]
} -match glob -result {error {*: unknown key column.load_pf} files {}}

test benches-2.4 {an undocumented key in the limits is named with its file, and nothing is written} -body {
    set limits [spill [file join $runs limits undocumented.toml] \
        [string map {{unit = "mV/dec"} {unit = "mV/dec"
limit = 45}} [slurp $limits_file]]]
    write_into undocumented $record_file $limits
} -match glob -result {error {*undocumented.toml*limit*} files {}}

test benches-2.5 {a garbled limit is named with its file, and nothing is written} -body {
    set limits [spill [file join $runs limits garbled.toml] \
        [string map {{max = 15} {max = 1.5.0}} [slurp $limits_file]]]
    write_into garbled_limit $record_file $limits
} -match glob -result {error {*garbled.toml*max*} files {}}

test benches-2.6 {a limits file without row 2 is refused, and nothing is written} -body {
    set limits [spill [file join $runs limits no_row.toml] \
        [string map {{name = "log_range"} {name = "log_range_renamed"}} [slurp $limits_file]]]
    write_into no_row $record_file $limits
} -match glob -result {error {*log_range*} files {}}

test benches-2.7 {a missing record is named, and nothing is written} -body {
    write_into absent [file join $runs records absent.sizing]
} -match glob -result {error {*absent.sizing: sizing record not found} files {}}

# The quarter-load patch

# Applies the patch written from one record to a copy of that record, as signoff does, and
# returns the record before and after
proc quarter {name old new} {
    set path [record_with $name $old $new]
    set before [rainlight::sizing::read $path]
    set patch [rainlight::benches::quarter_load $path design/pixel.sizing test]
    exec patch -p1 -d [file dirname [file dirname $path]] --quiet << $patch
    list $before [rainlight::sizing::read $path]
}

# Whether M1's area is a quarter to within what one 5 nm step of the new W changes, whether the
# new L is at least 0.15 um, whether every finger lies on the grid, and M1 and M2 after the patch
proc judged {records} {
    lassign $records before after
    set w [dict get $before m1 w]
    set l [dict get $before m1 l]
    set w_cut [dict get $after m1 w]
    set l_cut [dict get $after m1 l]
    set step [expr {0.005 * $l_cut}]
    list [expr {abs($w_cut * $l_cut - $w * $l / 4.0) <= $step * (1 + 1e-9)}] [expr {$l_cut >= 0.15}] \
        [expr {[rainlight::grid::count $w_cut] % [dict get $after m1 nf] == 0}] \
        [dict get $after m1] [dict get $after m2]
}

test benches-3.1 {the patch leaves a quarter of M1's area, with L at least 0.15 um} -body {
    judged [quarter design {m1 {w 16 l 0.35 nf 2}} {m1 {w 16 l 0.35 nf 2}}]
} -result {1 1 1 {w 8 l 0.175 nf 2} {w 4 l 0.9 nf 1}}

test benches-3.2 {an M1 of L 0.30 um halves to 0.15 um, the models' shortest} -body {
    judged [quarter shortest {m1 {w 16 l 0.35 nf 2}} {m1 {w 13 l 0.3 nf 2}}]
} -result {1 1 1 {w 6.5 l 0.15 nf 2} {w 4 l 0.9 nf 1}}

test benches-3.3 {an M1 of W 13 L 0.35 um halves both} -body {
    judged [quarter halved {m1 {w 16 l 0.35 nf 2}} {m1 {w 13 l 0.35 nf 2}}]
} -result {1 1 1 {w 6.5 l 0.175 nf 2} {w 4 l 0.9 nf 1}}

# 16 x 0.25 / 0.6 = 6.6667 um, so a finger of 3.3333 um rounds to 3.335 um
test benches-3.4 {an M1 of L 0.25 um is held at 0.15 um and widened for a quarter of the area} -body {
    judged [quarter held {m1 {w 16 l 0.35 nf 2}} {m1 {w 16 l 0.25 nf 2}}]
} -result {1 1 1 {w 6.67 l 0.15 nf 2} {w 4 l 0.9 nf 1}}

# L 0.355 um halves to 0.1775 um, rounded up to 0.18 um; 12 x 0.355 / 0.72 = 5.9167 um lies
# between 5.915 and 5.92 um
test benches-3.5 {a new W between grid steps rounds to the nearest step} -body {
    judged [quarter between {m1 {w 16 l 0.35 nf 2}} {m1 {w 12 l 0.355 nf 2}}]
} -result {1 1 1 {w 5.92 l 0.18 nf 2} {w 4 l 0.9 nf 1}}

test benches-3.6 {the patch says how M1 was cut when L is held} -body {
    set path [record_with said {m1 {w 16 l 0.35 nf 2}} {m1 {w 16 l 0.25 nf 2}}]
    lrange [split [rainlight::benches::quarter_load $path design/pixel.sizing "the test"] \n] 0 4
} -result [list \
    "A deliberate test bug, planted by signoff's faults check: M1, the load of every pixel," \
    "is cut to about a quarter of its area, from W 16 L 0.25 to W 6.67 L 0.15 um." \
    "Its L is held at 0.15 um, the shortest of the models, rather than halved." \
    "Its W is set for the area, with each finger rounded to the nearest 5 nm. Written by the test" \
    ""]

test benches-3.7 {a garbled M1 is named, and nothing is written} -body {
    write_into garbled_m1 [record_with garbled_m1 {l 0.35 nf 2} {l 0,35 nf 2}]
} -match glob -result {error {*: key m1.l must be a positive number, not '0,35'} files {}}

test benches-3.8 {the patch starts by saying it is a deliberate test bug} -body {
    string match "A deliberate test bug*" [slurp [file join $root tests faults quarter_load.patch]]
} -result 1

# keeps in mc_low, on the dc stand-in: the knee at k = 4 (500 pA) gives slope_dev (1 - ratio) x 100 %

proc grid_current {k} {
    format %.17g [expr {50e-12 * 10 ** ($k / 4.0)}]
}

proc keeps {name slope ratio} {
    global runs
    set result [run_deck [file join $runs mc_low $name] mc_low [stand_in dc_tile.spice] [list \
        tile_level 0.6 tile_slope $slope low_knee [grid_current 4] low_ratio $ratio \
        high_knee 1 high_ratio 1]]
    if {[dict get $result code] != 0} {
        return "exit [dict get $result code]: [dict get $result errors]"
    }
    set figures [dict get $result figures]
    list [format %.3f [expr {[dict get $figures slope_mid]}]] [format %.3f [expr {[dict get $figures slope_dev]}]] \
        [expr {int([dict get $figures keeps])}]
}

test benches-4.1 {slope_mid just above 45 mV/dec keeps} -body {
    keeps slope_in 0.04501 0.9
} -result {45.010 10.000 1}

test benches-4.2 {slope_mid just below 45 mV/dec does not keep} -body {
    keeps slope_out 0.04499 0.9
} -result {44.990 10.000 0}

test benches-4.3 {slope_dev just under 15 % keeps} -body {
    keeps deviation_in 0.055 0.8501
} -result {55.000 14.990 1}

test benches-4.4 {slope_dev just over 15 % does not keep} -body {
    keeps deviation_out 0.055 0.8499
} -result {55.000 15.010 0}

# Settling. The stand-in drives each column through tile_resistance into the 1 pF of the record,
# so tau = 1 us at 1 Mohm. A step of A volts is within 2 mV after tau ln(A / 2 mV), plus the mean
# time of the log-shaped 10 ns ramp (3.23 ns for a rising current, 6.77 ns for a falling one).
# Law: 55 mV/dec above 1 nA and 44 mV/dec below it.
#     1 nA to 10 nA:   1 us x ln(55 / 2) + 3.23 ns = 3.31742 us
#     10 nA to 1 nA:   1 us x ln(55 / 2) + 6.77 ns = 3.32096 us
#     100 pA to 1 nA:  1 us x ln(44 / 2) + 3.23 ns = 3.09427 us

proc settle {name resistance slope} {
    global runs
    run_deck [file join $runs step $name] step [stand_in step_tile.spice] [list \
        tile_level 0.6 tile_slope $slope low_knee 1n low_ratio 0.8 tile_resistance $resistance]
}

test benches-5.1 {settling of a first-order column, all three steps, against the hand figures} -body {
    check_figures [settle first_order 1meg 0.055] {
        settle_us {3.31742 0.005} settle_10n_1n_us {3.32096 0.005} settle_100p_1n_us {3.09427 0.005}}
} -result ok

test benches-5.2 {a column that has not settled by the end fails the run} -body {
    failure [settle unsettled 30meg 0.055] step
} -match glob -result {figures {} exit 1 error {Error: step: COL0 still moves by * in the last 4 us of the step from 1E-09 A to 1E-08 A}}

test benches-5.3 {a column that rises with light fails the run} -body {
    failure [settle rising 1meg -0.055] step
} -match glob -result {figures {} exit 1 error {Error: step: COL0 does not fall with light by more than 2 mV from 1E-09 A to 1E-08 A}}

test benches-5.4 {a column that does not move fails the run} -body {
    failure [settle still 1meg 0] step
} -match glob -result {figures {} exit 1 error {Error: step: COL0 does not fall with light*}}

# Offsets. Every pixel follows 0.6 V - 55 mV/dec x gain x log10(I / 1 nA) + offset. The figures
# take R0C0 less the mean of the 16, times sqrt(16/15) = 1.0327956; offset_dec_1n divides by
# the mean slope at 1 nA.

proc tile {args} {
    set parameters {tile_level 0.6 tile_slope 0.055}
    for {set row 0} {$row < 4} {incr row} {
        for {set column 0} {$column < 4} {incr column} {
            lappend parameters gain_r${row}c$column 1 offset_r${row}c$column 0
        }
    }
    foreach {name value} $args {
        dict set parameters $name $value
    }
    return $parameters
}

proc offsets {name parameters} {
    global runs
    run_deck [file join $runs mc $name] mc [stand_in mc_tile.spice] $parameters
}

# R0C0 +3 mV and R0C1 -3 mV: the mean is unmoved, dev = 3 x 1.0327956 = 3.0983867 mV at every
# current, and offset_dec_1n = 3 mV / 55 mV/dec x 1.0327956 = 0.05633430
test benches-6.1 {two pixels' offsets, R0C0 above} -body {
    check_figures [offsets pair [tile offset_r0c0 3m offset_r0c1 -3m]] {
        dev_100p {3.0983867 1e-5} dev_1n {3.0983867 1e-5} dev_100n {3.0983867 1e-5}
        offset_dec_1n {0.05633430 1e-7} slope_1n {55 1e-6}}
} -result ok

test benches-6.2 {the same two pixels swapped, R0C0 below} -body {
    check_figures [offsets swapped [tile offset_r0c0 -3m offset_r0c1 3m]] {
        dev_100p {-3.0983867 1e-5} dev_1n {-3.0983867 1e-5} dev_100n {-3.0983867 1e-5}
        offset_dec_1n {-0.05633430 1e-7} slope_1n {55 1e-6}}
} -result ok

# Only R3C3 +3 mV: R0C0 sits 3/16 mV below the mean, -0.19364917 mV, -0.00352089 decade
test benches-6.3 {an offset on the last pixel moves R0C0 only through the mean} -body {
    check_figures [offsets last [tile offset_r3c3 3m]] {
        dev_1n {-0.19364917 1e-5} offset_dec_1n {-0.00352089 1e-7}}
} -result ok

# Row 3 at 1.5 times the slope and R0C0 +3 mV. The mean slope is 55 x 18/16 = 61.875 mV/dec and the
# mean offset 0.1875 mV, so dev_1n = 2.8125 x 1.0327956 = 2.9047375 mV, offset_dec_1n = 2.8125 / 61.875
# x 1.0327956 = 0.04694525. At 100 pA (one decade down) dev = 55 - 61.875 + 2.8125 = -4.0625 mV,
# x 1.0327956 = -4.1957320; at 100 nA (two up) 2 x 6.875 + 2.8125 = 16.5625 mV, x 1.0327956 = 17.1056764.
test benches-6.4 {every row is selected and every pixel counts in the mean slope} -body {
    check_figures [offsets row_slope [tile offset_r0c0 3m gain_r3c0 1.5 gain_r3c1 1.5 gain_r3c2 1.5 gain_r3c3 1.5]] {
        dev_100p {-4.1957320 1e-5} dev_1n {2.9047375 1e-5} dev_100n {17.1056764 1e-5}
        offset_dec_1n {0.04694525 1e-7} slope_1n {61.875 1e-6}}
} -result ok

test benches-6.5 {a tile whose mean output rises with light fails the run} -body {
    set parameters [tile]
    foreach name [dict keys $parameters gain_*] {
        dict set parameters $name -1
    }
    failure [offsets rising $parameters] mc
} -result {figures {} exit 1 error {Error: mc: the tile's mean output does not fall with light at 1 nA}}

cleanupTests
