package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib rainlight]
package require rainlight::sizing
package require rainlight::settle

set work [file join $root build runs tests settle]
file delete -force $work
file mkdir $work

set shipped [rainlight::sizing::read [file join $root design pixel.sizing]]

proc with_column {record key value} {
    dict set record column $key $value
    return $record
}

proc settle_us {record {process tt} {temperature 27}} {
    dict get [rainlight::settle::estimate $record $process $temperature 1.2] settle_us
}

# The estimate against the direct deck, each run once in its own folder: a list of the
# estimate, the simulation and the relative error, and the same for PD's capacitance
set compared {}
proc against {label record process temperature} {
    global work compared
    if {[dict exists $compared $label]} {
        return [dict get $compared $label]
    }
    set estimate [rainlight::settle::estimate $record $process $temperature 1.2]
    set direct [rainlight::settle::simulate $record $process $temperature 1.2 [file join $work $label]]
    set settle [dict get $estimate settle_us]
    set simulated [dict get $direct settle_us]
    set capacitance [expr {[dict get $estimate c_pd_ff] * 1e-15}]
    set measured [dict get $direct c_pd]
    dict set compared $label [list $settle $simulated [expr {$settle / $simulated - 1}] \
        $capacitance $measured [expr {$capacitance / $measured - 1}]]
    return [dict get $compared $label]
}

# Within 20 %, which a factor of 2 either way breaks
proc within {error {bound 0.20}} {
    expr {abs($error) <= $bound ? "ok" : "off by [format %+.1f [expr {100 * $error}]] %"}
}

# The law of approach

# C dx/dt = -I (1 - exp(-x / U)) with tau = C U / I of 1 s and U of 30 mV
test settle-1.1 {the law of approach matches a numerical integration} -body {
    set x 0.06
    set time 0.0
    set dt 1e-4
    while {$x > 0.002} {
        set x [expr {$x - $dt * 0.03 * (1.0 - exp(-$x / 0.03))}]
        set time [expr {$time + $dt}]
    }
    set law [rainlight::settle::approach 1.0 0.03 0.06 0.002]
    expr {abs($law - $time) < 1e-3 ? "ok" : "law $law, integration $time"}
} -result ok

test settle-1.2 {a step inside the band takes no time} -body {
    rainlight::settle::approach 1.0 0.03 0.001 0.002
} -result 0.0

# The kit's cards

test settle-2.1 {the follower's oxide comes from toxm, 11.6 nm} -body {
    format %.4f [expr {[dict get [rainlight::settle::card nfet_03v3_nvt] oxide] * 1e3}]
} -result 2.9768

test settle-2.2 {a device the model file does not hold is refused} -body {
    rainlight::settle::card nfet_99v9_none
} -returnCodes error -match glob -result {*no subcircuit sky130_fd_pr__nfet_99v9_none}

# Trends of the estimate

test settle-3.1 {the estimate rises when the column current falls} -body {
    set high [settle_us $shipped]
    set low [settle_us [with_column $shipped current_na 650]]
    expr {$low > $high ? "ok" : "$low us at 650 nA against $high us at 1300 nA"}
} -result ok

test settle-3.2 {the estimate rises with the column capacitance} -body {
    set small [settle_us $shipped]
    set large [settle_us [with_column $shipped cap_pf 2]]
    expr {$large > $small ? "ok" : "$large us at 2 pF against $small us at 1 pF"}
} -result ok

test settle-3.3 {the settling time is the quadrature sum of the two stages} -body {
    set estimate [rainlight::settle::estimate $shipped tt 27 1.2]
    format %.9f [expr {[dict get $estimate settle_us] - hypot([dict get $estimate pd_us], [dict get $estimate column_us])}]
} -result 0.000000000

# Records the estimate refuses

test settle-4.1 {a garbled column capacitance is refused, naming the key} -body {
    settle_us [with_column $shipped cap_pf 1pF]
} -returnCodes error -result {column.cap_pf must be a positive number, not '1pF'}

test settle-4.2 {a missing column capacitance is refused, naming the key} -body {
    set record $shipped
    dict unset record column cap_pf
    settle_us $record
} -returnCodes error -result {the record has no column.cap_pf}

test settle-4.3 {a zero column current is refused} -body {
    settle_us [with_column $shipped current_na 0]
} -returnCodes error -result {column.current_na must be a positive number, not '0'}

test settle-4.4 {a zero column capacitance is refused} -body {
    settle_us [with_column $shipped cap_pf 0.0]
} -returnCodes error -result {column.cap_pf must be a positive number, not '0.0'}

test settle-4.5 {the pfet load is refused} -body {
    set record $shipped
    dict set record m1 device pfet_01v8_lvt
    settle_us $record
} -returnCodes error -match glob -result {m1.device pfet_01v8_lvt:*nfet load only}

# Against the direct deck

test settle-5.1 {the shipped record at tt, 27 C, within 20 % of the direct deck} -body {
    within [lindex [against tt_27 $shipped tt 27] 2]
} -result ok

test settle-5.2 {the shipped record at fs, 85 C, within 20 % of the direct deck} -body {
    within [lindex [against fs_85 $shipped fs 85] 2]
} -result ok

test settle-5.3 {a column that slews (200 nA, 4 pF) at tt, 27 C, within 20 % of the direct deck} -body {
    within [lindex [against tt_27_200n_4p [with_column [with_column $shipped current_na 200] cap_pf 4] tt 27] 2]
} -result ok

test settle-5.4 {PD's capacitance within 10 % of the deck's ac reading at tt, 27 C and fs, 85 C} -body {
    set verdicts {}
    foreach {label process temperature} {tt_27 tt 27 fs_85 fs 85} {
        lappend verdicts [within [lindex [against $label $shipped $process $temperature] 5] 0.10]
    }
    return $verdicts
} -result {ok ok}

cleanupTests
