package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib rainlight]
package require rainlight::datasheet

set work [file join $root build runs tests datasheet]
file delete -force $work
file mkdir $work

proc spit {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

set header "row,where,value,unit,netlist\n"

# values.csv

test datasheet-1.1 {values.csv is read, a quoted place with its comma kept} -body {
    set path [spit [file join $work good.csv] "${header}slope_mid,ss_m20,48.28,mV/dec,layout\nsor_1n,\"tt_27, sigma of 40 samples\",0.0653,dec,layout\n"]
    lmap entry [rainlight::datasheet::read_values $path] {dict get $entry where}
} -result {ss_m20 {tt_27, sigma of 40 samples}}

test datasheet-1.2 {a missing values.csv is an error naming it} -body {
    rainlight::datasheet::read_values [file join $work none.csv]
} -returnCodes error -match glob -result {*none.csv: not found; run signoff first}

test datasheet-1.3 {a line with a field too few is an error naming its line} -body {
    rainlight::datasheet::read_values [spit [file join $work short.csv] "${header}slope_mid,ss_m20,48.28,mV/dec\n"]
} -returnCodes error -match glob -result {*short.csv: line 2 has 4 fields, not 5*}

test datasheet-1.4 {a value that is no number is an error} -body {
    rainlight::datasheet::read_values [spit [file join $work word.csv] "${header}slope_mid,ss_m20,fast,mV/dec,layout\n"]
} -returnCodes error -match glob -result {*word.csv: line 2 has no row name or no number*}

test datasheet-1.5 {a quoted field left open is an error} -body {
    rainlight::datasheet::read_values [spit [file join $work open.csv] "${header}sor_1n,\"tt_27, sigma,0.06,dec,layout\n"]
} -returnCodes error -result {a quoted field is not closed}

test datasheet-1.6 {another header is refused} -body {
    rainlight::datasheet::read_values [spit [file join $work header.csv] "row,value\nslope_mid,48\n"]
} -returnCodes error -match glob -result {*header.csv: line 1 is 'row,value', not the header*}

test datasheet-1.7 {a row missing from values.csv is an error naming it} -body {
    set values [rainlight::datasheet::read_values [file join $work good.csv]]
    rainlight::datasheet::entries $values settle values.csv
} -returnCodes error -result {values.csv: no value for row settle}

# The worst corner

proc entry {where value} {
    dict create row r where $where value $value unit "" netlist layout
}

test datasheet-2.1 {the least is the worst of a lower limit, whichever comes first} -body {
    list [dict get [rainlight::datasheet::worst [list [entry a 47.0] [entry b 48.0]] min] where] \
        [dict get [rainlight::datasheet::worst [list [entry b 48.0] [entry a 47.0]] min] where]
} -result {a a}

test datasheet-2.2 {the greatest is the worst of an upper limit, whichever comes first} -body {
    list [dict get [rainlight::datasheet::worst [list [entry a 10.0] [entry b 12.0]] max] where] \
        [dict get [rainlight::datasheet::worst [list [entry b 12.0] [entry a 10.0]] max] where]
} -result {b b}

test datasheet-2.3 {a sense other than min or max is refused} -body {
    rainlight::datasheet::worst [list [entry a 1.0]] mean
} -returnCodes error -match glob -result {a worst is the least (min) or the greatest (max)*}

test datasheet-2.4 {a row's margin and status follow its limit just inside and just past} -body {
    set values [list [dict create row slope_mid where ss_m20 value 45.01 unit mV/dec netlist layout] \
        [dict create row log_range where sf_85 value 15.01 unit % netlist layout]]
    list [lrange [rainlight::datasheet::judged {name slope_mid min 45} $values x] 2 3] \
        [lrange [rainlight::datasheet::judged {name log_range max 15} $values x] 2 3]
} -result {{{+0.0 %} met} {{-0.1 %} missed}}

test datasheet-2.4.1 {the slope deviation rows name their secants in the place, other rows only the corner} -body {
    set values [list [dict create row slope_mid where ss_m20 value 48.3 unit mV/dec netlist layout] \
        [dict create row log_range where sf_85 value 11.04 unit % netlist layout] \
        [dict create row log_range_hot_low_supply where "sf_85 vdd=1.08" value 12.15 unit % netlist layout]]
    list [lindex [rainlight::datasheet::judged {name slope_mid min 45} $values x] 1] \
        [lindex [rainlight::datasheet::judged {name log_range max 15} $values x] 1] \
        [lindex [rainlight::datasheet::judged {name log_range_hot_low_supply max 15} $values x] 1]
} -result {ss_m20 {sf_85, quarter-decade secants} {sf_85 vdd=1.08, quarter-decade secants}}

test datasheet-2.5 {a row with no values reads not measured, a stretch row as such} -body {
    list [lindex [rainlight::datasheet::judged {name temporal_noise stretch true} {} x] 3] \
        [lindex [rainlight::datasheet::judged {name settle max 20} {} x] 3]
} -result {{not measured (stretch)} {not measured}}

# The noise check

test datasheet-3.1 {a hand calculation 24.9 % off the bench holds, 25.1 % either way fails} -body {
    list [format %.3f [rainlight::datasheet::noise_check 124.9 100.0]] \
        [catch {rainlight::datasheet::noise_check 125.1 100.0}] [catch {rainlight::datasheet::noise_check 74.9 100.0}]
} -result {0.249 1 1}

test datasheet-3.2 {half or double the bench's noise is caught} -body {
    list [catch {rainlight::datasheet::noise_check 50.0 100.0}] [catch {rainlight::datasheet::noise_check 200.0 100.0}]
} -result {1 1}

test datasheet-3.3 {a noise figure that is not positive is an error} -body {
    rainlight::datasheet::noise_check 100.0 0.0
} -returnCodes error -match glob -result {noise figures must be positive*}

test datasheet-3.4 {the physical hand figure is the follower's gain times sqrt(kT/C)} -body {
    # C of 10 fF at 27 C: sqrt(1.380649e-23 * 300.15 / 10e-15) = 643.7 uV
    format %.1f [expr {sqrt(1.380649e-23 * 300.15 / 10e-15) * 1e6}]
} -result 643.7

# Run logs

test datasheet-4.1 {a run log's figures are read by name} -body {
    set path [spit [file join $work run.log] "Doing analysis\nsettle_us = 2.9e-01\nwander = 1e-5\n"]
    rainlight::datasheet::figures $path {settle_us}
} -result {settle_us 2.9e-01}

test datasheet-4.2 {a figure missing from a run log is an error naming it} -body {
    rainlight::datasheet::figures [file join $work run.log] {settle_us vout_rms}
} -returnCodes error -match glob -result {*: ngspice printed no value for vout_rms}

test datasheet-4.5 {a run log that holds an ngspice error is refused} -body {
    file mkdir [file join $work broken]
    spit [file join $work broken run.log] "Error: no such vector col0\nsettle_us = 2.9e-01\n"
    rainlight::datasheet::figures [file join $work broken run.log] {settle_us}
} -returnCodes error -match glob -result {*ngspice: Error: no such vector col0}

test datasheet-4.3 {a report of a partial run is refused} -body {
    file mkdir [file join $work partial]
    spit [file join $work partial report.json] "{\"verdict\": \"PARTIAL\", \"not_run\": \[\"lvs\"\]}"
    rainlight::datasheet::run_data [file join $work partial] {corners {}}
} -returnCodes error -match glob -result {*not a whole run*}

test datasheet-4.4 {a missing report is an error} -body {
    rainlight::datasheet::run_data [file join $work none] {corners {}}
} -returnCodes error -match glob -result {*report.json: not found; run signoff first}

# Comparing a fresh datasheet with the committed one

set committed "Run of 2026-12-24 20:57.\n| tt_27 | 48.28 | 0.297 | 12 |\nNoise 0.64 mV.\n"
spit [file join $work committed.md] $committed

proc fresh {text} {
    global work
    spit [file join $work fresh.md] $text
    rainlight::datasheet::compare [file join $work committed.md] [file join $work fresh.md]
}

test datasheet-5.1 {another date and figures within a step of their last digit agree} -body {
    fresh "Run of 2026-12-25 03:10.\n| tt_27 | 48.29 | 0.296 | 13 |\nNoise 0.65 mV.\n"
} -result {}

test datasheet-5.2 {a figure two steps off its last digit differs} -body {
    fresh "Run of 2026-12-24 20:57.\n| tt_27 | 48.30 | 0.297 | 12 |\nNoise 0.64 mV.\n"
} -result {{line 2: 48.28 in the committed datasheet, 48.30 in the fresh one}}

test datasheet-5.3 {a whole number two off differs} -body {
    fresh "Run of 2026-12-24 20:57.\n| tt_27 | 48.28 | 0.297 | 10 |\nNoise 0.64 mV.\n"
} -result {{line 2: 12 in the committed datasheet, 10 in the fresh one}}

test datasheet-5.4 {changed words differ} -body {
    llength [fresh "Run of 2026-12-24 20:57.\n| tt_27 | 48.28 | 0.297 | 12 |\nNoise 0.64 uV.\n"]
} -result 1

test datasheet-5.5 {a missing committed datasheet is an error} -body {
    rainlight::datasheet::compare [file join $work none.md] [file join $work fresh.md]
} -returnCodes error -match glob -result {*none.md: datasheet not found}

# Pictures

test datasheet-6.1 {every one of the 15 corners gets its own colour and dash pair, one colour a temperature} -body {
    set corners {}
    foreach process {tt ss ff sf fs} {
        foreach temperature {m20 27 85} {
            lappend corners ${process}_$temperature
        }
    }
    lassign [rainlight::datasheet::corner_styles $corners] colours dashes points
    set pairs [lsort -unique [lmap colour $colours dash $dashes {list $colour $dash}]]
    list [llength $pairs] [llength [lsort -unique $colours]] [llength [lsort -unique $dashes]] \
        [lindex $colours 0] [lindex $colours 3] [lindex $dashes 0] [lindex $dashes 2] [lindex $points 14]
} -result {15 3 5 #1f5fbf #1f5fbf 1 1 13}

test datasheet-6.2 {a corner outside the kit's names stops the picture, naming it} -body {
    rainlight::datasheet::corner_styles {tt_27 xx_27}
} -returnCodes error -result {corner 'xx_27' has no line style: a datasheet corner is a process of tt, ss, ff, sf, fs and a temperature of m20, 27 or 85}

cleanupTests
