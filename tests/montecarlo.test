package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib rainlight]
package require rainlight::sizing
package require rainlight::montecarlo

set cases [file join $root tests cases montecarlo]
set work [file join $root build runs tests montecarlo]
file delete -force $work
file mkdir $work

set record [rainlight::sizing::read [file join $cases pixel.sizing]]

proc rounded {figures} {
    set result {}
    dict for {label values} $figures {
        dict for {name value} $values {
            dict set result $label $name [format %.7g $value]
        }
    }
    return $result
}

# A copy of the four-pixel raw files, with one file changed by a command given its text
proc four_with {name file command} {
    global cases work
    set folder [file join $work $name]
    file delete -force $folder
    file copy [file join $cases four] $folder
    set path [file join $folder $file]
    set channel [open $path]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [{*}$command $text]
    close $channel
    return $folder
}

# The hand-written raw files hold four pixels. Figures reads as many as samples says.
proc with_samples {count script} {
    set saved $rainlight::montecarlo::samples
    set rainlight::montecarlo::samples $count
    try {
        uplevel 1 $script
    } finally {
        set rainlight::montecarlo::samples $saved
    }
}

proc repeat {count value} {
    lrepeat $count $value
}

# Statistics

test statistics-1 {mean and sample sigma of 1, 2, 3 and 4} -body {
    list [rainlight::montecarlo::mean {1 2 3 4}] [format %.8g [rainlight::montecarlo::sigma {1 2 3 4}]]
} -result {2.5 1.2909944}

test statistics-2 {outputs falling 12.5 mV over a quarter decade give 50 mV/dec} -body {
    format %.8g [rainlight::montecarlo::slope {0.70625 0.80625 0.60625} {0.69375 0.79375 0.59375}]
} -result 50

test statistics-3 {the slope is the mean of the samples' secants} -body {
    format %.8g [rainlight::montecarlo::slope {0.712 0.7135} {0.7 0.7}]
} -result 51

test statistics-4 {decades are mV over mV/dec} -body {
    format %.8g [rainlight::montecarlo::decades 4.2 50]
} -result 0.084

test statistics-5 {a rising output fails, naming the sample} -body {
    rainlight::montecarlo::slope {0.7 0.69375} {0.69 0.70625}
} -returnCodes error -result {sample 1 does not fall with current: a secant of -50 mV/dec}

test statistics-6 {a flat output fails} -body {
    rainlight::montecarlo::slope {0.7} {0.7}
} -returnCodes error -result {sample 0 does not fall with current: a secant of 0 mV/dec}

test statistics-7 {a value that is not a number fails} -body {
    rainlight::montecarlo::sigma {1 2 x 4}
} -returnCodes error -result {'x' is not a number}

test statistics-8 {nan fails} -body {
    rainlight::montecarlo::mean {0.7 nan}
} -returnCodes error -result {'nan' is not a number}

test statistics-9 {a sigma of one value fails} -body {
    rainlight::montecarlo::sigma {0.7}
} -returnCodes error -result {a spread needs at least two values, not 1}

test statistics-10 {a slope that is not positive gives no decades} -body {
    rainlight::montecarlo::decades 4.2 0
} -returnCodes error -result {a slope of 0 mV/dec gives no spread in decades}

test statistics-11 {outputs below and above of unequal counts fail} -body {
    rainlight::montecarlo::slope {0.71 0.72} {0.7}
} -returnCodes error -result {2 outputs below and 1 above}

# Outputs alternate 1 mV either side of 0.75 V, so sigma is sqrt(200/199) mV.
test spread-1 {200 outputs give the four figures} -body {
    set centre {}
    for {set i 0} {$i < 100} {incr i} {
        lappend centre 0.751 0.749
    }
    set low {}
    set high {}
    foreach value $centre {
        lappend low [expr {$value + 0.00625}]
        lappend high [expr {$value - 0.00625}]
    }
    rounded [dict create 1n [rainlight::montecarlo::spread $low $centre $high]]
} -result {1n {mean_v 0.75 sigma_mv 1.002509 slope_mv_dec 50 decades 0.02005019}}

test spread-2 {fewer than 200 outputs fail} -body {
    rainlight::montecarlo::spread [repeat 200 0.71] [repeat 199 0.7] [repeat 200 0.69]
} -returnCodes error -result {199 outputs at the centre op, not 200}

test spread-3 {more than 200 outputs fail} -body {
    rainlight::montecarlo::spread [repeat 201 0.71] [repeat 200 0.7] [repeat 200 0.69]
} -returnCodes error -result {201 outputs at the low op, not 200}

# Figures from raw files

# Hand values of the four-pixel files. Secants are 52, 54, 56 and 58 mV/dec at 100 pA,
# 48, 50, 50 and 52 at 1 nA and 60 throughout at 100 nA.
test figures-1 {the four-pixel raw files give the hand values} -body {
    with_samples 4 {
        rounded [rainlight::montecarlo::figures [file join $cases four]]
    }
} -result [dict create \
    100p {mean_v 0.806 sigma_mv 5.163978 slope_mv_dec 55 decades 0.09389051} \
    1n {mean_v 0.7525 sigma_mv 1.290994 slope_mv_dec 50 decades 0.02581989} \
    100n {mean_v 0.642 sigma_mv 1.632993 slope_mv_dec 60 decades 0.02721655}]

test figures-2 {a folder with a raw file missing fails, naming it} -body {
    set folder [file join $work missing]
    file delete -force $folder
    file copy [file join $cases four] $folder
    file delete [file join $folder 1n_high.raw]
    with_samples 4 {
        rainlight::montecarlo::figures $folder
    }
} -returnCodes error -match glob -result "*missing: ngspice wrote no 1n_high.raw"

test figures-3 {a missing output vector fails, naming it} -body {
    set folder [four_with vector 100n_low.raw {string map {v(col2) v(col9)}}]
    with_samples 4 {
        rainlight::montecarlo::figures $folder
    }
} -returnCodes error -match glob -result "*vector/100n_low.raw: no output v(col2)"

test figures-4 {a value that is not a number fails, naming the vector} -body {
    set folder [four_with garbled 100p_centre.raw {string map {0.804 nan}}]
    with_samples 4 {
        rainlight::montecarlo::figures $folder
    }
} -returnCodes error -match glob -result "*garbled/100p_centre.raw: v(col1) is 'nan', not a number"

test figures-5 {four outputs where 200 are expected fail} -body {
    rainlight::montecarlo::figures [file join $cases four]
} -returnCodes error -match glob -result "*four/100p_low.raw: no output v(col4)"

test figures-6 {an op at the wrong photocurrent fails} -body {
    set folder [four_with current 1n_centre.raw {string map {1e-9 2e-9}}]
    with_samples 4 {
        rainlight::montecarlo::figures $folder
    }
} -returnCodes error -match glob -result "*current/1n_centre.raw: the photocurrent is 2e-9 A, not 1e-09 A"

test figures-7 {a rising output fails, naming the current} -body {
    set folder [four_with rising 100n_high.raw {string map {0.6345 0.6545}}]
    with_samples 4 {
        rainlight::montecarlo::figures $folder
    }
} -returnCodes error -match glob -result "*rising: at 100n: sample 1 does not fall with current: a secant of -20 mV/dec"

test figures-8 {a missing photocurrent fails} -body {
    set folder [four_with photocurrent 100p_high.raw {string map {i(vphoto) i(vother)}}]
    with_samples 4 {
        rainlight::montecarlo::figures $folder
    }
} -returnCodes error -match glob -result "*photocurrent/100p_high.raw: no photocurrent i(vphoto)"

# Deck

proc deck_lines {pattern} {
    global record
    set deck [rainlight::montecarlo::deck $record tt 27 7000]
    regexp -all -line -- $pattern $deck
}

test deck-1 {200 pixels, each selected and on its own column and photodiode node} -body {
    set deck [rainlight::montecarlo::deck $record tt 27 7000]
    set columns {}
    set diodes {}
    foreach {- diode column} [regexp -all -inline -line {^xpixel\d+ vdd 0 (pd\d+) vdd (col\d+) rl_pixel$} $deck] {
        dict set columns $column 1
        dict set diodes $diode 1
    }
    list [deck_lines {^x\S+ .* rl_pixel$}] [dict size $columns] [dict size $diodes]
} -result {200 200 200}

test deck-2 {200 column sources and 200 diode-connected references of the record's size} -body {
    list [deck_lines {^xsource(\d+) col\1 ref\1 0 0 sky130_fd_pr__nfet_01v8 w=3 l=6 nf=2$}] \
        [deck_lines {^xref(\d+) ref\1 ref\1 0 0 sky130_fd_pr__nfet_01v8 w=3 l=6 nf=2$}] \
        [deck_lines {^Iref(\d+) vdd ref\1 900n$}] [deck_lines {sky130_fd_pr__nfet_01v8 }]
} -result {200 200 200 400}

test deck-3 {every photocurrent is a copy of the master} -body {
    list [deck_lines {^Fphoto(\d+) pd\1 0 vphoto 1$}] [deck_lines {^Iphoto 0 photo }] \
        [deck_lines {^Vphoto photo 0 0$}] [deck_lines {^[Ff]}]
} -result {200 1 1 200}

test deck-4 {the seed, the mismatch section, the corner and the supply} -body {
    set deck [rainlight::montecarlo::deck $record ss 85 7001 1.08]
    list [regexp -line {^\.option seed=7001$} $deck] \
        [regexp -line "^\\* section ss_mm of [rainlight::ngspice::library]$" $deck] \
        [regexp -line {^\.temp 85$} $deck] [regexp -line {^Vdd vdd 0 1.08$} $deck] \
        [regexp -line {^\.include rl_pixel.spice$} $deck] [regexp -line {^\.param MC_MM_SWITCH=1$} $deck]
} -result {1 1 1 1 1 1}

test deck-5 {no column capacitance} -body {
    deck_lines {^[Cc]}
} -result 0

test deck-6 {nine ops, each at its current and written to its own raw file} -body {
    set deck [rainlight::montecarlo::deck $record tt 27 7000]
    regexp -all -inline -line {^alter iphoto dc = \S+$|^write \S+$} $deck
} -result [list {alter iphoto dc = 7.498942093e-11} {write 100p_low.raw} \
    {alter iphoto dc = 1e-10} {write 100p_centre.raw} \
    {alter iphoto dc = 1.333521432e-10} {write 100p_high.raw} \
    {alter iphoto dc = 7.498942093e-10} {write 1n_low.raw} \
    {alter iphoto dc = 1e-09} {write 1n_centre.raw} \
    {alter iphoto dc = 1.333521432e-09} {write 1n_high.raw} \
    {alter iphoto dc = 7.498942093e-08} {write 100n_low.raw} \
    {alter iphoto dc = 1e-07} {write 100n_centre.raw} \
    {alter iphoto dc = 1.333521432e-07} {write 100n_high.raw}]

test deck-7 {ASCII raw files and the end marker} -body {
    list [deck_lines {^set filetype=ascii$}] [deck_lines {^op$}] [deck_lines {^echo "ops = 9"$}]
} -result {1 9 1}

test deck-8 {an unknown corner is refused} -body {
    rainlight::montecarlo::deck $record nokit 27 7000
} -returnCodes error -result {unknown corner 'nokit'; the kit's corners are tt, ss, ff, sf, fs}

test deck-9 {a seed that is not a positive whole number is refused} -body {
    rainlight::montecarlo::deck $record tt 27 7.5
} -returnCodes error -result {seed '7.5' is not a positive whole number}

# Run, up to the point where ngspice would start

test run-1 {a missing pixel netlist fails, naming it} -body {
    rainlight::montecarlo::run $record tt 27 7000 [file join $work run] 1.2 [file join $work nothing.spice]
} -returnCodes error -match glob -result "*nothing.spice: pixel netlist not found (make netlists builds it)"

test run-2 {a netlist without the rl_pixel subcircuit fails} -body {
    set path [file join $work other.spice]
    set channel [open $path w]
    puts $channel ".subckt rl_tile VDD VSS\n.ends"
    close $channel
    rainlight::montecarlo::run $record tt 27 7000 [file join $work run] 1.2 $path
} -returnCodes error -match glob -result "*other.spice: no subcircuit rl_pixel with pins VDD VSS PD SEL COL"

cleanupTests
