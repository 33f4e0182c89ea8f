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

cleanupTests
