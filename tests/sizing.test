package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib rainlight]
package require rainlight::sizing

proc sizing_text {args} {
    set record {
        m1 {w 12 l 0.35 nf 2}
        m2 {w 4 l 0.9 nf 1}
        m3 {w 1 l 0.5 nf 1}
        m4 {w 4 l 8 nf 1}
        d1 {area 1.44 perimeter 4.8}
        column {current_na 1300 cap_pf 1}
    }
    foreach {path value} $args {
        if {$value eq "-unset"} {
            dict unset record {*}[split $path .]
        } else {
            dict set record {*}[split $path .] $value
        }
    }
    return $record
}

test sizing-1.1 {the hand-set record reads back exactly} -body {
    rainlight::sizing::read [file join $root tests cases size hand_set.sizing]
} -result [dict create {*}[sizing_text]]

test sizing-1.2 {comment lines are passed over} -body {
    rainlight::sizing::parse "# sizes\n[sizing_text]"
} -result [dict create {*}[sizing_text]]

test sizing-2.1 {a missing group is named} -body {
    rainlight::sizing::parse [sizing_text d1 -unset] case
} -returnCodes error -result {case: missing key d1}

test sizing-2.2 {a missing field is named} -body {
    rainlight::sizing::parse [sizing_text m2.l -unset] case
} -returnCodes error -result {case: missing key m2.l}

test sizing-2.3 {an unknown group is named} -body {
    rainlight::sizing::parse "[sizing_text] m5 {w 1 l 1 nf 1}" case
} -returnCodes error -result {case: unknown key m5}

test sizing-2.4 {an unknown field is named} -body {
    rainlight::sizing::parse [sizing_text m1.mult 2] case
} -returnCodes error -result {case: unknown key m1.mult}

test sizing-3.1 {a garbled number is named} -body {
    rainlight::sizing::parse [sizing_text m3.w 1.o] case
} -returnCodes error -result {case: key m3.w must be a positive number, not '1.o'}

test sizing-3.2 {a negative width is named} -body {
    rainlight::sizing::parse [sizing_text m2.w -4] case
} -returnCodes error -result {case: key m2.w must be a positive number, not '-4'}

test sizing-3.3 {zero is refused} -body {
    rainlight::sizing::parse [sizing_text d1.area 0] case
} -returnCodes error -result {case: key d1.area must be a positive number, not '0'}

test sizing-3.4 {not-a-number is refused} -body {
    rainlight::sizing::parse [sizing_text column.current_na NaN] case
} -returnCodes error -result {case: key column.current_na must be a positive number, not 'NaN'}

test sizing-3.5 {infinity is refused} -body {
    rainlight::sizing::parse [sizing_text column.cap_pf Inf] case
} -returnCodes error -result {case: key column.cap_pf must be a positive number, not 'Inf'}

test sizing-3.6 {a fractional finger count is refused} -body {
    rainlight::sizing::parse [sizing_text m1.nf 1.5] case
} -returnCodes error -result {case: key m1.nf must be a whole number, not '1.5'}

test sizing-3.7 {the smallest positive value passes where no grid applies} -body {
    dict get [rainlight::sizing::parse [sizing_text d1.area 1e-9] case] d1 area
} -result 1e-9

test sizing-3.8 {one grid step passes as a width} -body {
    dict get [rainlight::sizing::parse [sizing_text m3.w 0.005] case] m3 w
} -result 0.005

test sizing-3.9 {a width a nanometre off the grid is refused} -body {
    rainlight::sizing::parse [sizing_text m3.w 0.006] case
} -returnCodes error -result {case: key m3.w must lie on the 5 nm grid, not '0.006'}

test sizing-3.10 {a length stepped in floating point is taken as its grid point} -body {
    dict get [rainlight::sizing::parse [sizing_text m1.l 0.30000000000000004] case] m1 l
} -result 0.30000000000000004

test sizing-4.1 {a file that is not a dict is refused} -body {
    rainlight::sizing::parse "m1 \{w 1" case
} -returnCodes error -result {case: not a Tcl dict of keys and values}

test sizing-4.2 {a missing file is named} -body {
    rainlight::sizing::read [file join $root tests cases no_such.sizing]
} -returnCodes error -match glob -result {*no_such.sizing: sizing record not found}

test sizing-4.3 {a group that is not a dict is named} -body {
    rainlight::sizing::parse [dict replace [sizing_text] m4 {w 1 l}] case
} -returnCodes error -result {case: key m4 is not a dict of values}

cleanupTests
