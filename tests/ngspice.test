package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib rainlight]
package require rainlight::ngspice

set cases [file join $root tests cases ngspice]
set runs [file join $root build runs tests ngspice]

# A run folder holding one of the committed logs as its run.log
proc folder_with {log} {
    global cases runs
    set folder [file join $runs [file rootname $log]]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $cases $log] [file join $folder run.log]
    return $folder
}

proc deck {body} {
    return "* driver test\nr1 a 0 1k\nv1 a 0 1\n.control\n$body\n.endc\n.end\n"
}

test number-1 {decimal numbers pass, nan, inf and text do not} -body {
    set result {}
    foreach text {1 -2.5 .5 3e-12 +1.0E+3 nan -nan inf 1.2.3 "" 1e 0x10 {1 2}} {
        lappend result [rainlight::ngspice::number? $text]
    }
    set result
} -result {1 1 1 1 1 0 0 0 0 0 0 0 0}

test check-1 {a good log gives the figures asked for} -body {
    rainlight::ngspice::check [folder_with good.txt] 0 {vgs gm}
} -result {vgs 0.0998312 gm 1.29001E-09}

test check-2 {an error line fails the run and names its folder} -body {
    rainlight::ngspice::check [folder_with error_line.txt] 0 {vgs gm}
} -returnCodes error -match glob -result "*error_line: ngspice: Error: no such vector*"

test check-3 {a failed measure fails the run} -body {
    rainlight::ngspice::check [folder_with failed_measure.txt] 0 {vgs}
} -returnCodes error -match glob -result "*failed_measure: ngspice: meas op gx*failed!"

test check-4 {a missing value fails the run} -body {
    rainlight::ngspice::check [folder_with missing_value.txt] 0 {vgs gm}
} -returnCodes error -match glob -result "*missing_value: ngspice printed no value for gm"

test check-5 {a value that is not a number fails the run} -body {
    rainlight::ngspice::check [folder_with not_a_number.txt] 0 {gm}
} -returnCodes error -match glob -result "*not_a_number: gm is 'nan', not a number"

test check-6 {a value with trailing text is not read as the figure} -body {
    rainlight::ngspice::check [folder_with garbled_value.txt] 0 {gm}
} -returnCodes error -match glob -result "*garbled_value: ngspice printed no value for gm"

test check-7 {a non-zero exit fails a run whose log looks good} -body {
    rainlight::ngspice::check [folder_with good.txt] 1 {vgs}
} -returnCodes error -match glob -result "*good: ngspice exited with code 1"

test check-8 {a folder without a log fails} -body {
    set folder [file join $runs empty]
    file delete -force $folder
    file mkdir $folder
    rainlight::ngspice::check $folder 0 {vgs}
} -returnCodes error -match glob -result "*empty: ngspice wrote no run.log"

test run-1 {a real run in its own folder, one thread} -body {
    set folder [file join $runs divider]
    set figures [rainlight::ngspice::run $folder [deck "op\nlet i = -i(v1)\necho \"i = \$&i\""] {i}]
    set init [tcltest::viewFile .spiceinit $folder]
    list [format %.4g [dict get $figures i]] [string match *num_threads=1* $init]
} -result {0.001 1}

test run-2 {quit with a code fails the run} -body {
    rainlight::ngspice::run [file join $runs quits] [deck "op\necho \"i = 1\"\nquit 3"] {i}
} -returnCodes error -match glob -result "*quits: ngspice exited with code 3"

test run_all-1 {results come back in job order, and a failing job is named after all have run} -body {
    set jobs {}
    foreach {name value} {first 1 second 2 third 3} {
        lappend jobs [dict create folder [file join $runs pool-$name] expected {x} \
            deck [deck "op\nlet x = $value\necho \"x = \$&x\""]]
    }
    set good [rainlight::ngspice::run_all $jobs 2]
    lappend jobs [dict create folder [file join $runs pool-bad] expected {x} deck [deck "op\necho \"y = 1\""]]
    set code [catch {rainlight::ngspice::run_all $jobs 3} message]
    list $good $code [string match "*pool-bad: ngspice printed no value for x" $message] \
        [file exists [file join $runs pool-third run.log]]
} -result {{{x 1} {x 2} {x 3}} 1 1 1}

test run_all-2 {a count of parallel runs below 1 is refused} -body {
    rainlight::ngspice::run_all {} 0
} -returnCodes error -result {parallel runs must be a whole number of at least 1, not '0'}

test raw-1 {an ASCII raw file of an op is read by vector name} -body {
    set folder [file join $runs raw]
    rainlight::ngspice::run $folder [deck "set filetype=ascii\nop\nwrite op.raw\necho \"done = 1\""] {done}
    set raw [rainlight::ngspice::read_raw [file join $folder op.raw]]
    list [dict get $raw v(a)] [llength [dict keys $raw]]
} -result {1.000000000000000e+00 2}

test raw-2 {a raw file cut short is refused} -body {
    set folder [file join $runs raw]
    set text [tcltest::viewFile op.raw $folder]
    set path [file join $folder short.raw]
    set channel [open $path w]
    puts -nonewline $channel [string range $text 0 end-30]
    close $channel
    rainlight::ngspice::read_raw $path
} -returnCodes error -match glob -result "*short.raw: * values, not 1 points of 2 variables"

test raw-3 {a raw file with a garbled variable line is refused} -body {
    set folder [file join $runs raw]
    set text [tcltest::viewFile op.raw $folder]
    set path [file join $folder garbled.raw]
    set channel [open $path w]
    puts -nonewline $channel [regsub {\t0\tv\(a\)\tvoltage} $text "\tzero"]
    close $channel
    rainlight::ngspice::read_raw $path
} -returnCodes error -match glob -result "*garbled.raw: garbled variable line*"

test raw-4 {a missing raw file is refused} -body {
    rainlight::ngspice::read_raw [file join $runs raw none.raw]
} -returnCodes error -match glob -result "*raw: ngspice wrote no none.raw"

# The library section written out in the deck

set library [file join $cases library test.lib]

test section-1 {a section's parameters and includes, each include made absolute} -body {
    rainlight::ngspice::section $library one
} -result ".param a=1\n.param b=2\n.include \"[file join $cases library sub one.spice]\"\n"

test section-2 {comments are dropped and a quoted .inc is read as an include} -body {
    rainlight::ngspice::section $library two
} -result ".include \"[file join $cases library sub two.spice]\"\n"

test section-3 {a section that is not there is refused} -body {
    rainlight::ngspice::section $library nokit
} -returnCodes error -result "$library: no section nokit"

test section-4 {an element inside a section is refused, naming the line} -body {
    rainlight::ngspice::section $library element
} -returnCodes error -result "$library line 16: section element holds 'r1 a 0 1k', which is not a comment, .param or .include"

test section-5 {a section without its .endl, or ended under another name, is refused} -body {
    list [catch {rainlight::ngspice::section $library unended} message] $message \
        [catch {rainlight::ngspice::section $library mislabelled} message] $message
} -result [list 1 "$library: section unended has no .endl" 1 "$library line 25: section mislabelled ends with '.endl other'"]

test section-6 {an include that is not there is refused} -body {
    rainlight::ngspice::section $library missing
} -returnCodes error -result "$library line 20: [file join $cases library sub none.spice] not found"

test section-7 {a missing library is refused} -body {
    rainlight::ngspice::section [file join $cases library nokit.lib] tt
} -returnCodes error -result "[file join $cases library nokit.lib]: model library not found"

# The kit's section written out against `.lib`: a native device at tt, and two instances
# under tt_mm with one seed, whose drawn thresholds must come out the same to the last digit
proc kit_pair {name section body} {
    global runs
    set kit [rainlight::ngspice::library]
    set results {}
    foreach way {lib lines} {
        if {$way eq "lib"} {
            set head ".lib $kit $section\n"
        } else {
            set head [rainlight::ngspice::section $kit $section]
        }
        set deck "* section against .lib\n$head.temp 27\n.option seed=4242\n$body"
        lappend results [rainlight::ngspice::run [file join $runs $name-$way] $deck {current}]
    }
    return $results
}

test section-8 {the kit's section gives what ngspice's .lib gives, digit for digit} -body {
    lassign [kit_pair section-tt tt "vd d 0 0.6\nvg g 0 0.3\nx1 d g 0 0 sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5\n.control\nop\necho \"current = \$&i(vd)\"\n.endc\n.end\n"] lib lines
    list [expr {$lib eq $lines}] [expr {abs([dict get $lib current]) > 1e-9}]
} -result {1 1}

test section-9 {under the mismatch section one seed draws the same thresholds both ways} -body {
    set body "vd d 0 0.6\nvg g 0 0.3\nx1 d g 0 0 sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5\nx2 d g 0 0 sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5\n"
    append body ".control\nop\necho \"current = \$&i(vd)\"\necho \"one = \$&@m.x1.msky130_fd_pr__nfet_03v3_nvt\[vth\]\"\n"
    append body "echo \"two = \$&@m.x2.msky130_fd_pr__nfet_03v3_nvt\[vth\]\"\n.endc\n.end\n"
    lassign [kit_pair section-mm tt_mm $body] lib lines
    set one [rainlight::ngspice::check [file join $runs section-mm-lines] 0 {one two}]
    list [expr {$lib eq $lines}] [expr {[dict get $one one] != [dict get $one two]}] \
        [expr {[rainlight::ngspice::check [file join $runs section-mm-lib] 0 {one two}] eq $one}]
} -result {1 1 1}

# Binary raw files: a dc sweep of 1 kohm written twice by ngspice, in binary with appendwrite
# and in text, so the reader is held to ngspice's own numbers and to Ohm's law

test binary-1 {two binary plots of a sweep read as ngspice wrote them in text, and as I = V / R} -body {
    set folder [file join $runs binary-good]
    set deck "* binary raw\nv1 a 0 0\nr1 a 0 1k\n.control\nset filetype=binary\nset appendwrite\n"
    append deck "dc v1 0 1 0.25\nwrite sweep.raw\ndestroy all\ndc v1 0 2 0.5\nwrite sweep.raw\n"
    append deck "set filetype=ascii\nwrite text.raw\necho \"done = 1\"\n.endc\n.end\n"
    rainlight::ngspice::run $folder $deck {done}
    set plots [rainlight::ngspice::read_binary [file join $folder sweep.raw]]
    set text [rainlight::ngspice::read_raw [file join $folder text.raw]]
    set second [lindex $plots 1]
    set names [dict get $second names]
    set current [lsearch -exact $names i(v1)]
    set sweep [lsearch -exact $names v(v-sweep)]
    set columns [llength $names]
    set amps {}
    set volts {}
    for {set point 0} {$point < [dict get $second points]} {incr point} {
        lappend volts [lindex [dict get $second values] [expr {$point * $columns + $sweep}]]
        lappend amps [lindex [dict get $second values] [expr {$point * $columns + $current}]]
    }
    list [llength $plots] [dict get [lindex $plots 0] points] $volts \
        [lmap volt $volts amp $amps {expr {abs($amp + $volt / 1000.0) < 1e-12}}] \
        [expr {[lmap value [dict get $text i(v1)] {expr {double($value)}}] eq $amps}]
} -result {2 5 {0.0 0.5 1.0 1.5 2.0} {1 1 1 1 1} 1}

proc binary_file {name text} {
    global runs
    file mkdir $runs
    set path [file join $runs $name.raw]
    set channel [open $path wb]
    puts -nonewline $channel $text
    close $channel
    return $path
}

set binary_head "Title: t\nFlags: real\nNo. Variables: 2\nNo. Points: 1\nVariables:\n\t0\tv(v-sweep)\tvoltage\n\t1\ti(v1)\tcurrent\n"

test binary-2 {a plot without its Binary section, one that is not real and one cut short are refused} -body {
    set results {}
    set path [binary_file no-data $binary_head]
    lappend results [catch {rainlight::ngspice::read_binary $path} message] [string match "*no-data.raw: plot 1 has no Binary section" $message]
    set path [binary_file complex "[string map {real complex} $binary_head]Binary:\n[binary format q4 {1 2 3 4}]"]
    lappend results [catch {rainlight::ngspice::read_binary $path} message] [string match "*complex.raw: plot 1 is not real" $message]
    set path [binary_file cut "${binary_head}Binary:\n[binary format q2 {1 2}]${binary_head}Binary:\n[binary format q 1]"]
    lappend results [catch {rainlight::ngspice::read_binary $path} message] [string match "*cut.raw: plot 2 is cut short" $message]
} -result {1 1 1 1 1 1}

test binary-3 {a variable count that disagrees with the list, and a missing or empty file, are refused} -body {
    set results {}
    set path [binary_file count "[string map {{Variables: 2} {Variables: 3}} $binary_head]Binary:\n[binary format q3 {1 2 3}]"]
    lappend results [catch {rainlight::ngspice::read_binary $path} message] [string match "*count.raw: plot 1: 2 variables listed, not 3" $message]
    lappend results [catch {rainlight::ngspice::read_binary [file join $runs nothing.raw]} message] [string match "*: ngspice wrote no nothing.raw" $message]
    set path [binary_file empty ""]
    lappend results [catch {rainlight::ngspice::read_binary $path} message] [string match "*empty.raw: no plot" $message]
} -result {1 1 1 1 1 1}

test binary-4 {a plot's vectors come apart by name, point after point} -body {
    rainlight::ngspice::plot_vectors [dict create names {v(a) i(b)} points 3 values {1 10 2 20 3 30}]
} -result {v(a) {1 2 3} i(b) {10 20 30}}

cleanupTests
