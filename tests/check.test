package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib rainlight]
package require rainlight::check

set work [file join $root build runs tests check]
file delete -force $work
file mkdir $work

proc cases_file {name text} {
    set path [file join $::work $name.tcl]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}

set transistor {device nfet_03v3_nvt w 1 l 0.5 id 300e-9 corner tt temp 27 vds 0.0013 vsb 0.82}

# Case reader

test cases-1 {cases are read with their defaults and kind} -body {
    set cases [rainlight::check::read_cases [cases_file good "case m3 {$transistor checks {gm gm_gds}}
case d1 {device diode_pw2nd_05v5 area 1.44 perim 4.8 vr 1.1 corner sf temp 85}"]]
    list [dict keys $cases] [dict get $cases m3 nf] [dict get $cases m3 checks] [dict get $cases m3 kind] \
        [dict get $cases d1 checks] [dict get $cases d1 kind]
} -result {{m3 d1} 1 {gm gm_gds} transistor {leak cap} junction}

test cases-2 {the committed cases are all readable and hold at least twelve sizes} -body {
    set cases [rainlight::check::read_cases [file join $root tests cases untabulated.tcl]]
    set devices {}
    set corners {}
    set transistors 0
    dict for {name case} $cases {
        dict set devices [dict get $case device] 1
        dict set corners [dict get $case corner] 1
        if {[dict get $case kind] eq "transistor"} {
            incr transistors
        }
    }
    list [expr {$transistors >= 12}] [expr {[dict size $corners] >= 4}] \
        [expr {[llength [lsearch -all -inline [dict keys $devices] *fet*]] >= 3}]
} -result {1 1 1}

test cases-13 {the committed cases hold one case inside each bin of the native model} -body {
    set cases [rainlight::check::read_cases [file join $root tests cases untabulated.tcl]]
    set bins [rainlight::bins::read [rainlight::bins::library] nfet_03v3_nvt]
    set held {}
    dict for {name case} $cases {
        if {[dict get $case device] eq "nfet_03v3_nvt"} {
            set bin [rainlight::bins::select $bins [rainlight::grid::count [dict get $case w]] \
                [rainlight::grid::count [dict get $case l]] [dict get $case nf]]
            dict set held [dict get $bin name] 1
        }
    }
    list [dict size $held] [llength $bins]
} -result {8 8}

test cases-14 {a source junction case is read as its own kind} -body {
    set cases [rainlight::check::read_cases [cases_file source \
        "case s {device nfet_01v8_lvt as 0.84 ps 6.28 w 6 vr 0.95 corner sf temp 85}"]]
    list [dict get $cases s kind] [dict get $cases s checks]
} -result {source {leak cap}}

test cases-15 {a source junction case without its perimeter is refused} -body {
    rainlight::check::read_cases [cases_file source-short \
        "case s {device nfet_01v8_lvt as 0.84 w 6 vr 0.95 corner sf temp 85}"]
} -returnCodes error -match glob -result "*case s: missing key 'ps'"

test cases-16 {a source junction case that asks for its conductance is refused} -body {
    rainlight::check::read_cases [cases_file source-g \
        "case s {device nfet_01v8_lvt as 0.84 ps 6.28 w 6 vr 0.95 corner sf temp 85 checks {leak g}}"]
} -returnCodes error -match glob -result "*case s: key checks: a source junction is checked on leak and cap only, not 'g'"

test cases-3 {a missing case file is refused} -body {
    rainlight::check::read_cases [file join $work none.tcl]
} -returnCodes error -match glob -result "*none.tcl: case file not found"

test cases-4 {an unknown key is refused with the case and key} -body {
    rainlight::check::read_cases [cases_file unknown "case m3 {$transistor vgs 0.3}"]
} -returnCodes error -match glob -result "*unknown.tcl: case m3: unknown key 'vgs'"

test cases-5 {a missing key is refused} -body {
    rainlight::check::read_cases [cases_file missing "case m3 {[dict remove $transistor vsb]}"]
} -returnCodes error -match glob -result "*missing.tcl: case m3: missing key 'vsb'"

test cases-6 {a garbled number is refused} -body {
    rainlight::check::read_cases [cases_file garbled "case m3 {[dict replace $transistor id 300n]}"]
} -returnCodes error -match glob -result "*garbled.tcl: case m3: key id: '300n' is not a positive number"

test cases-7 {a negative VSB is refused} -body {
    rainlight::check::read_cases [cases_file negative "case m3 {[dict replace $transistor vsb -0.1]}"]
} -returnCodes error -match glob -result "*negative.tcl: case m3: key vsb: '-0.1' is not a number of at least 0"

test cases-8 {a device of another kit is refused} -body {
    rainlight::check::read_cases [cases_file kit "case m3 {[dict replace $transistor device nokit]}"]
} -returnCodes error -match glob -result "*kit.tcl: case m3: key device: 'nokit' is no tabulated device"

test cases-9 {a case given twice is refused} -body {
    rainlight::check::read_cases [cases_file twice "case m3 {$transistor}\ncase m3 {$transistor}"]
} -returnCodes error -match glob -result "*twice.tcl: case m3 is given twice"

test cases-10 {an unknown figure to check is refused} -body {
    rainlight::check::read_cases [cases_file figure "case m3 {$transistor checks {gm vth}}"]
} -returnCodes error -match glob -result "*figure.tcl: case m3: key checks: unknown figure 'vth'"

test cases-11 {the file is data: other commands are not there} -body {
    rainlight::check::read_cases [cases_file script "exec touch [file join $work touched]"]
} -returnCodes error -match glob -result "*script.tcl: invalid command name \"exec\""

test cases-12 {a finger count that is not whole is refused} -body {
    rainlight::check::read_cases [cases_file fingers "case m3 {$transistor nf 1.5}"]
} -returnCodes error -match glob -result "*fingers.tcl: case m3: key nf: '1.5' is not a whole number of fingers"

# Listed misses in the pending list

test listed-1 {rows brief:prediction:CASE.FIGURE are read with their reasons} -body {
    set path [cases_file pending "# open rows\n\nbrief:prediction:m3.sigma   triode spread\nbrief:tables   other row"]
    rainlight::check::read_listed $path
} -result {m3.sigma {triode spread}}

test listed-2 {a prediction row that names no figure is refused} -body {
    rainlight::check::read_listed [cases_file pending-bad "brief:prediction:m3   no figure"]
} -returnCodes error -match glob -result "*pending-bad.tcl: row brief:prediction:m3 does not name CASE.FIGURE"

test listed-3 {a missing pending list is refused} -body {
    rainlight::check::read_listed [file join $work none]
} -returnCodes error -match glob -result "*none: pending list not found"

# Verdicts at 10 %, just inside and just past on both sides

test verdict-1 {9.99 % high holds} -body {
    lindex [rainlight::check::verdict 1.0999 1.0 0.10 0] 1
} -result ok

test verdict-2 {10.01 % high is a miss} -body {
    lindex [rainlight::check::verdict 1.1001 1.0 0.10 0] 1
} -result MISS

test verdict-3 {10.01 % low is a miss} -body {
    lindex [rainlight::check::verdict 0.8999 1.0 0.10 0] 1
} -result MISS

test verdict-4 {9.99 % low holds} -body {
    lindex [rainlight::check::verdict 0.9001 1.0 0.10 0] 1
} -result ok

test verdict-9 {24.99 % low holds at the 25 % bound} -body {
    lindex [rainlight::check::verdict 0.7501 1.0 0.25 0] 1
} -result ok

test verdict-10 {25.01 % low is a miss at the 25 % bound} -body {
    lindex [rainlight::check::verdict 0.7499 1.0 0.25 0] 1
} -result MISS

test verdict-11 {25.01 % high is a miss at the 25 % bound} -body {
    lindex [rainlight::check::verdict 1.2501 1.0 0.25 0] 1
} -result MISS

test verdict-5 {a listed miss is marked and does not fail} -body {
    lindex [rainlight::check::verdict 1.3 1.0 0.25 1] 1
} -result {MISS listed}

test verdict-6 {a listed row that now holds is stale} -body {
    lindex [rainlight::check::verdict 1.2 1.0 0.25 1] 1
} -result STALE

test verdict-7 {a figure without a bound is printed only} -body {
    rainlight::check::verdict 2.0 1.0 "" 0
} -result {1.0 printed}

test verdict-8 {a simulated zero is refused} -body {
    rainlight::check::verdict 1.0 0 0.10 0
} -returnCodes error -match glob -result "*zero*"

test larger-1 {the larger error is kept, given in either order} -body {
    set first [rainlight::check::larger [rainlight::check::larger {} gm 0.05 a] gm -0.08 b]
    set second [rainlight::check::larger [rainlight::check::larger {} gm -0.08 b] gm 0.05 a]
    list $first $second
} -result {{gm {-0.08 b}} {gm {-0.08 b}}}

test servo-1 {a drain current a part in 10^3 off is taken} -body {
    rainlight::check::servo 1e-9 run {id 1.000999e-9}
} -result {id 1.000999e-9}

test servo-2 {a drain current just past a part in 10^3 off is refused} -body {
    rainlight::check::servo 1e-9 run {id 1.0011e-9}
} -returnCodes error -result {run: the drain carries 1.0011e-9 A, not 1e-9 A}

# The VGS bound, held for every transistor case and for no junction

test vgs-1 {VGS 9.9 mV off holds, above and below} -body {
    set case [dict create kind transistor checks {gm}]
    list [rainlight::check::case_verdict $case vgs 0.2099 0.2 0] [lindex [rainlight::check::case_verdict $case vgs 0.1901 0.2 0] 2]
} -result {{0.009899999999999992 {+9.9 mV} ok} ok}

test vgs-2 {VGS 10.1 mV off is a miss, above and below} -body {
    set case [dict create kind transistor checks {gm}]
    list [lrange [rainlight::check::case_verdict $case vgs 0.2101 0.2 0] 1 2] \
        [lrange [rainlight::check::case_verdict $case vgs 0.1899 0.2 0] 1 2]
} -result {{{+10.1 mV} MISS} {{-10.1 mV} MISS}}

test vgs-3 {a listed VGS miss is marked, and a listed one that holds is stale} -body {
    set case [dict create kind transistor checks {}]
    list [lindex [rainlight::check::case_verdict $case vgs 0.22 0.2 1] 2] \
        [lindex [rainlight::check::case_verdict $case vgs 0.2 0.2 1] 2]
} -result {{MISS listed} STALE}

test vgs-4 {every transistor case is held to VGS, whatever its checks, and no junction is} -body {
    list [rainlight::check::bounded [dict create kind transistor checks {gm sigma}]] \
        [rainlight::check::bound [dict create kind transistor checks {}] vgs] \
        [rainlight::check::bound [dict create kind junction checks {leak cap}] vgs]
} -result {{gm sigma vgs} 0.01 {}}

# The pixel rows

test pixel-verdict-1 {slope_dev 0.49 points low holds} -body {
    rainlight::check::pixel_verdict slope_dev 11.13 11.62 0
} -result {{-0.49 pt} {0.5 pt} ok}

test pixel-verdict-2 {slope_dev 0.51 points low is a miss} -body {
    rainlight::check::pixel_verdict slope_dev 11.11 11.62 0
} -result {{-0.51 pt} {0.5 pt} MISS}

test pixel-verdict-3 {slope_dev 0.51 points high is a miss and 0.49 high holds} -body {
    list [rainlight::check::pixel_verdict slope_dev 12.13 11.62 0] \
        [lindex [rainlight::check::pixel_verdict slope_dev 12.11 11.62 0] 2]
} -result {{{+0.51 pt} {0.5 pt} MISS} ok}

test pixel-verdict-7 {the missing dark current (2.34 points at the first sizes) cannot pass} -body {
    lindex [rainlight::check::pixel_verdict slope_dev 9.28 11.62 0] 2
} -result MISS

test pixel-verdict-4 {slope_mid 9.9 % high holds and 10.1 % high misses} -body {
    list [lindex [rainlight::check::pixel_verdict slope_mid 60.39 55.0 0] 2] \
        [lindex [rainlight::check::pixel_verdict slope_mid 60.555 55.0 0] 2]
} -result {ok MISS}

test pixel-verdict-5 {sigma 24.9 % low holds and 25.1 % low misses, and a listed miss is marked} -body {
    list [lindex [rainlight::check::pixel_verdict sigma 3.004 4.0 0] 2] \
        [lindex [rainlight::check::pixel_verdict sigma 2.996 4.0 0] 2] \
        [lindex [rainlight::check::pixel_verdict sigma 2.996 4.0 1] 2] \
        [lindex [rainlight::check::pixel_verdict sigma 3.5 4.0 1] 2]
} -result {ok MISS {MISS listed} STALE}

test pixel-verdict-6 {decades are printed only} -body {
    rainlight::check::pixel_verdict decades 0.09 0.06 0
} -result {{+50.0 %} - printed}

# COL falling 13.75 mV a quarter decade (55 mV/dec), but 11 mV in the first: 20 % low
proc outputs {first} {
    set figures {}
    set level 0.9
    for {set k 0} {$k <= 16} {incr k} {
        dict set figures col_$k $level
        set level [expr {$level - ($k == $first ? 0.011 : 0.01375)}]
    }
    return $figures
}

test pixel-slopes-1 {secants of the direct sweep, the low end bent} -body {
    lmap value [dict values [rainlight::check::pixel_slopes here [outputs 0]]] {format %.3f $value}
} -result {55.000 20.000}

test pixel-slopes-2 {secants of the direct sweep, the top end bent} -body {
    lmap value [dict values [rainlight::check::pixel_slopes here [outputs 15]]] {format %.3f $value}
} -result {55.000 20.000}

test pixel-slopes-3 {a sweep with a missing point fails} -body {
    rainlight::check::pixel_slopes here [dict remove [outputs 0] col_16]
} -returnCodes error -match glob -result {*col_16*}

test pixel-slopes-4 {a rising output fails, naming the run} -body {
    set figures {}
    for {set k 0} {$k <= 16} {incr k} {
        dict set figures col_$k [expr {0.5 + 0.01 * $k}]
    }
    rainlight::check::pixel_slopes here $figures
} -returnCodes error -result {here: the predicted output does not fall with light at mid-range}

test sigma-falls-1 {a sigma that falls at each step} -body {
    rainlight::check::sigma_falls {4.3 4.2 4.1}
} -result 1

test sigma-falls-2 {a flat sigma does not fall} -body {
    rainlight::check::sigma_falls {4.2 4.2 4.1}
} -result 0

test sigma-falls-3 {one rise in either place breaks the trend} -body {
    list [rainlight::check::sigma_falls {4.1 4.2 4.0}] [rainlight::check::sigma_falls {4.3 4.0 4.1}]
} -result {0 0}

test listed-pixel-1 {brief:sigma_falls is read as sigma_falls} -body {
    set path [cases_file pending "brief:sigma_falls   flat\nbrief:prediction:pixel_sf_85.slope_dev   off"]
    rainlight::check::read_listed $path
} -result {sigma_falls flat pixel_sf_85.slope_dev off}

test row-owner-1 {a row of another record is told from the shipped pixel's, at either supply} -body {
    set names {short_m1 small_m2}
    list [rainlight::check::row_owner short_m1_ff_85_1v08 $names] [rainlight::check::row_owner small_m2_sf_85 $names] \
        [rainlight::check::row_owner pixel_tt_27 $names] [rainlight::check::row_owner short_m1_ss_m20 $names]
} -result {short_m1 small_m2 {} short_m1}

test row-owner-2 {a row without a corner, or of a record not given, has no owner} -body {
    list [rainlight::check::row_owner short_m1 {short_m1}] [rainlight::check::row_owner wide_d1_ff_85 {short_m1}] \
        [rainlight::check::row_owner short_m1_ff_85x {short_m1}]
} -result {{} {} {}}

test pixel-only-1 {the pixel rows alone cannot be asked for without a sizing record} -body {
    set path [cases_file pending "brief:sizer   not built"]
    rainlight::check::main [file join $root tests cases untabulated.tcl] [file join $work pixel-only] $path 1 "" "" {} 1
} -returnCodes error -result {only the pixel rows were asked for, and no sizing record was given}

cleanupTests
