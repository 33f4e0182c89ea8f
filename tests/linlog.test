package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib rainlight]
package require rainlight::linlog

set records [file join $root study linlog]
set work [file join $root build runs tests linlog]
file delete -force $work
file mkdir $work

# A shipped record as a dict, without its comments
proc shipped_record {name} {
    global records
    set channel [open [file join $records $name.sizing]]
    set text [read $channel]
    close $channel
    set body {}
    foreach line [split $text \n] {
        if {![regexp {^\s*#} $line]} {
            append body $line \n
        }
    }
    return $body
}

# A shipped record with keys replaced, as GROUP.FIELD or GROUP VALUE pairs; -unset removes one
proc edited_record {name args} {
    set body [shipped_record $name]
    foreach {key value} $args {
        set path [split $key .]
        if {$value eq "-unset"} {
            dict unset body {*}$path
        } else {
            dict set body {*}$path $value
        }
    }
    return $body
}

proc knee_text {result} {
    list [format %.4f [expr {[dict get $result knee] * 1e12}]] [format %.4f [expr {[dict get $result swing] * 1e3}]]
}

proc secant_text {result} {
    list [format %.5f [dict get $result least]] [dict get $result at] \
        [lmap {current secant} [dict get $result list] {list $current [format %.5f $secant]}]
}

# Reading the record

test linlog-1.1 {the shipped replica record reads back} -body {
    rainlight::linlog::read [file join $records hard_native_replica.sizing]
} -result {m1 {kind native w 2 l 0.9 nf 1} d1 {area 4 perimeter 8} m2 {w 4 l 0.9 nf 1} m3 {w 1 l 0.55 nf 1} m4 {w 2 l 4 nf 1} reset {drain line vrst 1.0} gate {mode replica w 2 l 0.9 nf 1 current_pa 20 source_v 0.7 shift_w 1 shift_l 1 shift_current_na 20} readout {signal dark} column {current_na 500 cap_pf 1} frame {reset_us 1 integration_us 100}}

test linlog-1.2 {a fixed gate keeps only its vm} -body {
    dict get [rainlight::linlog::parse [shipped_record hard_native_fixed] case.sizing] gate
} -result {mode fixed vm 0.2}

test linlog-1.3 {a cds readout keeps its sample time} -body {
    dict get [rainlight::linlog::parse [shipped_record hard_native_replica_cds] case.sizing] readout
} -result {signal cds sample_us 0.99}

test linlog-1.4 {a record without a source is named record} -body {
    rainlight::linlog::parse [edited_record hard_native_replica frame -unset]
} -returnCodes error -result {record: missing key frame}

test linlog-1.5 {a missing group is named} -body {
    rainlight::linlog::parse [edited_record hard_native_replica column -unset] case.sizing
} -returnCodes error -result {case.sizing: missing key column}

test linlog-1.6 {an unknown group is named} -body {
    rainlight::linlog::parse [edited_record hard_native_replica pixel {w 1}] case.sizing
} -returnCodes error -result {case.sizing: unknown key pixel}

test linlog-1.7 {an unknown field is named with its group} -body {
    rainlight::linlog::parse [edited_record hard_native_replica m1.area 3] case.sizing
} -returnCodes error -result {case.sizing: unknown key m1.area}

test linlog-1.8 {a word outside its choices is named with the choices} -body {
    rainlight::linlog::parse [edited_record hard_native_replica m1.kind nokit] case.sizing
} -returnCodes error -result {case.sizing: key m1.kind must be one of native, lvt, not 'nokit'}

test linlog-1.9 {a missing word field is named} -body {
    rainlight::linlog::parse [edited_record hard_native_replica reset {vrst 1.0}] case.sizing
} -returnCodes error -result {case.sizing: missing key reset.drain}

test linlog-1.10 {vrst does not go with a reset drain on the supply} -body {
    rainlight::linlog::parse [edited_record hard_native_replica reset.drain supply] case.sizing
} -returnCodes error -result {case.sizing: key reset.vrst does not go with reset.drain supply}

test linlog-1.11 {sample_us does not go with a dark readout} -body {
    rainlight::linlog::parse [edited_record hard_native_replica readout.sample_us 0.5] case.sizing
} -returnCodes error -result {case.sizing: key readout.sample_us does not go with readout.signal dark}

test linlog-1.12 {the replica's fields do not go with a fixed gate} -body {
    rainlight::linlog::parse [edited_record hard_native_replica gate.mode fixed] case.sizing
} -returnCodes error -result {case.sizing: key gate.w does not go with gate.mode fixed}

test linlog-1.13 {a fixed gate without its vm is refused} -body {
    rainlight::linlog::parse [edited_record hard_native_fixed gate {mode fixed}] case.sizing
} -returnCodes error -result {case.sizing: missing key gate.vm}

test linlog-1.14 {a cds readout without its sample time is refused} -body {
    rainlight::linlog::parse [edited_record hard_native_replica readout.signal cds] case.sizing
} -returnCodes error -result {case.sizing: missing key readout.sample_us}

test linlog-1.15 {a reset line without its vrst is refused} -body {
    rainlight::linlog::parse [edited_record hard_native_replica reset {drain line}] case.sizing
} -returnCodes error -result {case.sizing: missing key reset.vrst}

test linlog-1.16 {a zero width is refused} -body {
    rainlight::linlog::parse [edited_record hard_native_replica m2.w 0] case.sizing
} -returnCodes error -result {case.sizing: key m2.w must be a positive number, not '0'}

test linlog-1.17 {a negative current is refused} -body {
    rainlight::linlog::parse [edited_record hard_native_replica column.current_na -500] case.sizing
} -returnCodes error -result {case.sizing: key column.current_na must be a positive number, not '-500'}

test linlog-1.18 {a word where a number belongs is refused} -body {
    rainlight::linlog::parse [edited_record hard_native_replica d1.area abc] case.sizing
} -returnCodes error -result {case.sizing: key d1.area must be a positive number, not 'abc'}

test linlog-1.19 {nan is not a number of the record} -body {
    rainlight::linlog::parse [edited_record hard_native_replica frame.integration_us nan] case.sizing
} -returnCodes error -result {case.sizing: key frame.integration_us must be a positive number, not 'nan'}

test linlog-1.20 {a width off the 5 nm grid is refused} -body {
    rainlight::linlog::parse [edited_record hard_native_replica m3.w 1.003] case.sizing
} -returnCodes error -result {case.sizing: key m3.w must lie on the 5 nm grid, not '1.003'}

test linlog-1.21 {a fractional finger count is refused} -body {
    rainlight::linlog::parse [edited_record hard_native_replica m2.nf 1.5] case.sizing
} -returnCodes error -result {case.sizing: key m2.nf must be a whole number, not '1.5'}

test linlog-1.22 {an L above the native bin is refused} -body {
    rainlight::linlog::parse [edited_record hard_native_replica m2.l 0.91] case.sizing
} -returnCodes error -result {case.sizing: key m2.l is 0.91 um; sky130_fd_pr__nfet_03v3_nvt is modelled from 0.5 to 0.908 um}

test linlog-1.23 {an L below the native bin is refused} -body {
    rainlight::linlog::parse [edited_record hard_native_replica m1.l 0.45] case.sizing
} -returnCodes error -result {case.sizing: key m1.l is 0.45 um; sky130_fd_pr__nfet_03v3_nvt is modelled from 0.5 to 0.908 um}

# 0.908 um is off the grid, so 0.905 um is the longest L the record can hold
test linlog-1.24 {the shortest and longest native L on the grid read} -body {
    set record [rainlight::linlog::parse [edited_record hard_native_replica m2.l 0.905 m3.l 0.5] case.sizing]
    list [dict get $record m2 l] [dict get $record m3 l]
} -result {0.905 0.5}

test linlog-1.25 {a finger below the native bin is refused} -body {
    rainlight::linlog::parse [edited_record hard_native_replica m2.w 0.4] case.sizing
} -returnCodes error -result {case.sizing: key m2.w is 0.4 um over 1 fingers; sky130_fd_pr__nfet_03v3_nvt is modelled from 0.42 to 101 um a finger}

test linlog-1.26 {an L of the replica outside its bin is refused} -body {
    rainlight::linlog::parse [edited_record hard_native_replica gate.l 0.45] case.sizing
} -returnCodes error -result {case.sizing: key gate.l is 0.45 um; sky130_fd_pr__nfet_03v3_nvt is modelled from 0.5 to 0.908 um}

test linlog-1.26.1 {a level shifter off its bin or the grid is refused} -body {
    list [catch {rainlight::linlog::parse [edited_record hard_native_replica gate.shift_l 0.1] case.sizing} one] $one \
        [catch {rainlight::linlog::parse [edited_record hard_native_replica gate.shift_w 1.002] case.sizing} two] $two
} -result {1 {case.sizing: key gate.shift_l is 0.1 um; sky130_fd_pr__nfet_01v8 is modelled from 0.15 to 20.2 um} 1 {case.sizing: key gate.shift_w must lie on the 5 nm grid, not '1.002'}}

test linlog-1.27 {a VRST at the lowest supply is refused} -body {
    rainlight::linlog::parse [edited_record hard_native_replica reset.vrst 1.08] case.sizing
} -returnCodes error -result {case.sizing: key reset.vrst is 1.08 V, not below the lowest supply of 1.08 V}

test linlog-1.28 {a VM above the lowest supply is refused} -body {
    rainlight::linlog::parse [edited_record hard_native_fixed gate.vm 1.1] case.sizing
} -returnCodes error -result {case.sizing: key gate.vm is 1.1 V, not below the lowest supply of 1.08 V}

test linlog-1.29 {a VRST just below the lowest supply reads} -body {
    dict get [rainlight::linlog::parse [edited_record hard_native_replica reset.vrst 1.079] case.sizing] reset
} -result {drain line vrst 1.079}

# Frame of 1 + 100 us
test linlog-1.30 {a cds sample at the frame's end is refused} -body {
    rainlight::linlog::parse [edited_record hard_native_replica_cds readout.sample_us 101] case.sizing
} -returnCodes error -result {case.sizing: key readout.sample_us is 101 us, past the frame's end at 101 us}

test linlog-1.31 {a cds sample just inside the frame reads} -body {
    dict get [rainlight::linlog::parse [edited_record hard_native_replica_cds readout.sample_us 100.9] case.sizing] readout
} -result {signal cds sample_us 100.9}

test linlog-1.32 {text that is not a dict is refused} -body {
    rainlight::linlog::parse "m1 {kind native w 2 l 0.9 nf 1}\nd1" case.sizing
} -returnCodes error -result {case.sizing: not a Tcl dict of keys and values}

test linlog-1.33 {a group that is not a dict is refused} -body {
    rainlight::linlog::parse [edited_record hard_native_replica m3 {w 1 l}] case.sizing
} -returnCodes error -result {case.sizing: key m3 is not a dict of values}

test linlog-1.34 {a record read from a file names the file} -body {
    set path [file join $work high_vrst.sizing]
    set channel [open $path w]
    puts $channel "# VRST at the lowest supply"
    puts -nonewline $channel [edited_record hard_native_replica reset.vrst 1.08]
    close $channel
    rainlight::linlog::read $path
} -returnCodes error -result "[file join $work high_vrst.sizing]: key reset.vrst is 1.08 V, not below the lowest supply of 1.08 V"

test linlog-1.35 {a missing record file is named} -body {
    rainlight::linlog::read [file join $work none.sizing]
} -returnCodes error -result "[file join $work none.sizing]: linear-log record not found"

# The knee

# Linear at 10 mV a pA through 4 pA, so the fit gives g = 1e10 V/A. Departure 0.078 / 0.080 - 1
# = -2.5 % at 8 pA and 0.12 / 0.16 - 1 = -25 % at 16 pA, so t = (5 - 2.5) / (25 - 2.5) = 1/9:
# knee 8 pA x 2^(1/9) = 8.6405 pA, swing 78 + 42 / 9 = 82.6667 mV
test linlog-2.1 {the knee between two grid points, interpolated in log photocurrent} -body {
    knee_text [rainlight::linlog::knee {1e-12 2e-12 4e-12 8e-12 16e-12} {0.01 0.02 0.04 0.078 0.12}]
} -result {8.6405 82.6667}

# Departure 4.9 % at 10 pA and 5.1 % at 100 pA, so t = 1/2: knee sqrt(10 x 100) = 31.6228 pA,
# swing (95.1 + 949) / 2 = 522.05 mV
test linlog-2.2 {a departure just under 5 % at a point and just over at the next} -body {
    knee_text [rainlight::linlog::knee {1e-12 2e-12 10e-12 100e-12} {0.01 0.02 0.0951 0.949}]
} -result {31.6228 522.0500}

# The fit gives 10 mV a pA; 8 mV at 0.5 pA departs 8 / 5 - 1 = 60 %
test linlog-2.3 {a curve that departs at its first point has no knee} -body {
    rainlight::linlog::knee {0.5e-12 1e-12 2e-12 4e-12} {0.008 0.01 0.02 0.04}
} -returnCodes error -result {the signal departs 60.0 % from the fitted line at the first photocurrent, 5e-13 A}

test linlog-2.4 {a curve that never departs has no knee} -body {
    rainlight::linlog::knee {1e-12 2e-12 4e-12} {0.01 0.02 0.04}
} -returnCodes error -result {the signal stays within 5 % of the fitted line up to 4e-12 A: no knee}

test linlog-2.5 {a curve without 2 pA has no fit} -body {
    rainlight::linlog::knee {1e-12 3e-12 10e-12} {0.01 0.03 0.05}
} -returnCodes error -result {no signal at 2e-12 A for the knee's fit}

test linlog-2.6 {a curve without 1 pA has no fit} -body {
    rainlight::linlog::knee {2e-12 4e-12 10e-12} {0.02 0.04 0.05}
} -returnCodes error -result {no signal at 1e-12 A for the knee's fit}

test linlog-2.7 {photocurrents that do not rise are refused} -body {
    rainlight::linlog::knee {1e-12 2e-12 2e-12 4e-12} {0.01 0.02 0.02 0.03}
} -returnCodes error -result {photocurrents must be positive and rising, not 2e-12 then 2e-12 A}

test linlog-2.8 {a signal that is not a number is refused} -body {
    rainlight::linlog::knee {1e-12 2e-12 4e-12} {0.01 abc 0.03}
} -returnCodes error -result {photocurrent '2e-12' or signal 'abc' is not a number}

test linlog-2.9 {lists of unequal length are refused} -body {
    rainlight::linlog::knee {1e-12 2e-12 4e-12} {0.01 0.02}
} -returnCodes error -result {a curve needs at least two photocurrents, each with one signal (3 and 2 given)}

# Secants

# 18 mV over log10 2 = 0.30103 decade is 59.795 mV a decade, 70 mV over log10 5 = 0.69897 decade
# is 100.147 mV; the point at 100 pA lies outside the range
test linlog-3.1 {neighbouring secants in V a decade} -body {
    secant_text [rainlight::linlog::secants {1e-10 1e-9 2e-9 1e-8} {0.1 0.300 0.318 0.388} 1e-9 1e-8]
} -result {0.05979 1e-9 {{1e-9 0.05979} {2e-9 0.10015}}}

# 1 to 10 nA 380 - 300 = 80 mV, 2 to 20 nA 400 - 330 = 70 mV, 10 to 100 nA 470 - 380 = 90 mV;
# 20 nA and 100 nA have no point a decade above
test linlog-3.2 {decade secants pair each point with the point a decade above} -body {
    secant_text [rainlight::linlog::secants {1e-9 2e-9 1e-8 2e-8 1e-7} {0.30 0.33 0.38 0.40 0.47} 1e-9 1e-7 decade]
} -result {0.07000 2e-9 {{1e-9 0.08000} {2e-9 0.07000} {1e-8 0.09000}}}

# 50, 100 and 100 mV a decade
test linlog-3.3 {the least secant first in the list} -body {
    set currents {1e-9 1e-8 1e-7 1e-6}
    set signals {0.30 0.35 0.45 0.55}
    list [secant_text [rainlight::linlog::secants $currents $signals 1e-9 1e-6]] \
        [secant_text [rainlight::linlog::secants $currents $signals 1e-9 1e-6 decade]]
} -result {{0.05000 1e-9 {{1e-9 0.05000} {1e-8 0.10000} {1e-7 0.10000}}} {0.05000 1e-9 {{1e-9 0.05000} {1e-8 0.10000} {1e-7 0.10000}}}}

# 100, 100 and 50 mV a decade
test linlog-3.4 {the least secant last in the list} -body {
    set currents {1e-9 1e-8 1e-7 1e-6}
    set signals {0.30 0.40 0.50 0.55}
    list [secant_text [rainlight::linlog::secants $currents $signals 1e-9 1e-6]] \
        [secant_text [rainlight::linlog::secants $currents $signals 1e-9 1e-6 decade]]
} -result {{0.05000 1e-7 {{1e-9 0.10000} {1e-8 0.10000} {1e-7 0.05000}}} {0.05000 1e-7 {{1e-9 0.10000} {1e-8 0.10000} {1e-7 0.05000}}}}

test linlog-3.5 {a range without two points has no secant} -body {
    rainlight::linlog::secants {1e-9 1e-8 1e-7} {0.30 0.35 0.40} 2e-9 5e-8
} -returnCodes error -result {no secant between 2e-09 and 5e-08 A}

test linlog-3.6 {a range without a decade in it has no decade secant} -body {
    rainlight::linlog::secants {1e-9 2e-9 5e-9} {0.30 0.33 0.36} 1e-9 5e-9 decade
} -returnCodes error -result {no secant between 1e-09 and 5e-09 A}

# A signal whose text reads as a photocurrent must not move the pairing. By hand
# (50 mV - 10 nV) / 1 decade = 50.000 mV and (120 - 50) mV / 1 decade = 70 mV.
test linlog-3.7 {a signal equal to a photocurrent does not shift the neighbours} -body {
    secant_text [rainlight::linlog::secants {1e-09 1e-08 1e-07} {1e-08 0.05 0.12} 1e-9 1e-7]
} -result {0.05000 1e-09 {{1e-09 0.05000} {1e-08 0.07000}}}

# Dark subtraction

test linlog-4.1 {a dark readout's signal is the dark column's end less the column's} -body {
    set record [shipped_record hard_native_replica]
    lmap signal [rainlight::linlog::signals $record {end_0 0.90 end_1 0.85 end_2 0.70} 3] {format %.4f $signal}
} -result {0.0000 0.0500 0.2000}

# Sample less end: 0.05, 0.16 and 0.37 V, less the dark column's 0.05 V
test linlog-4.2 {a cds signal is the sample less the end, less the dark column's own} -body {
    set record [shipped_record hard_native_replica_cds]
    set values {sample_0 0.95 end_0 0.90 sample_1 0.96 end_1 0.80 sample_2 0.97 end_2 0.60}
    lmap signal [rainlight::linlog::signals $record $values 3] {format %.4f $signal}
} -result {0.0000 0.1100 0.3200}

test linlog-4.3 {the suffix picks a frame's values} -body {
    set record [shipped_record hard_native_replica]
    set values {end_0 0.1 end_1 0.1 end_f4_0 0.90 end_f4_1 0.88}
    lmap signal [rainlight::linlog::signals $record $values 2 _f4] {format %.4f $signal}
} -result {0.0000 0.0200}

test linlog-4.4 {a missing value is named} -body {
    rainlight::linlog::signals [shipped_record hard_native_replica] {end_0 0.90 end_1 0.85} 3
} -returnCodes error -result {no value for end_2}

test linlog-4.5 {a value of nan is named} -body {
    rainlight::linlog::signals [shipped_record hard_native_replica] {end_0 0.90 end_1 nan end_2 0.70} 3
} -returnCodes error -result {end_1 is 'nan', not a number}

test linlog-4.6 {a garbled cds sample is named} -body {
    set values {sample_0 0.95 end_0 0.90 sample_1 abc end_1 0.80}
    rainlight::linlog::signals [shipped_record hard_native_replica_cds] $values 2
} -returnCodes error -result {sample_1 is 'abc', not a number}

# Lag

# Dark column 0.90 V and plain 10 pA column 0.70 V at every frame read. The 1 pA column ends
# 0.880, 0.879, 0.8795, 0.8802, 0.8785 and 0.879 V at frames 2, 3, 4, 5, 10 and 20: signals 20,
# 21, 20.5, 19.8, 21.5 and 21 mV, the largest move from frame 2 being 1.5 mV. The bright column
# ends bright_end at frame 4 and 0.70 V elsewhere.
proc lag_values {bright_end} {
    set values {}
    foreach frame {2 3 4 5 10 20} one {0.880 0.879 0.8795 0.8802 0.8785 0.879} {
        dict set values end_f${frame}_0 0.90
        dict set values end_f${frame}_1 $one
        dict set values end_f${frame}_2 0.70
        dict set values end_f${frame}_3 [expr {$frame == 4 ? $bright_end : 0.70}]
    }
    return $values
}

# 0.697 V is a signal of 203 mV against the plain column's 200 mV
test linlog-5.1 {lag with the bright column above the plain one} -body {
    set figures [rainlight::linlog::lag_figures [shipped_record hard_native_replica] [lag_values 0.697]]
    list [format %.4f [dict get $figures lag_mv]] [format %.4f [dict get $figures drift_mv]]
} -result {3.0000 1.5000}

# 0.7025 V is a signal of 197.5 mV against the plain column's 200 mV
test linlog-5.2 {lag with the bright column below the plain one} -body {
    set figures [rainlight::linlog::lag_figures [shipped_record hard_native_replica] [lag_values 0.7025]]
    list [format %.4f [dict get $figures lag_mv]] [format %.4f [dict get $figures drift_mv]]
} -result {2.5000 1.5000}

test linlog-5.3 {the 1 pA signal of each frame read} -body {
    set figures [rainlight::linlog::lag_figures [shipped_record hard_native_replica] [lag_values 0.697]]
    lmap frame {2 3 4 5 10 20} {format %.1f [dict get $figures signal_1p_f$frame]}
} -result {20.0 21.0 20.5 19.8 21.5 21.0}

test linlog-5.4 {a frame read without its values is named} -body {
    set values [lag_values 0.697]
    dict unset values end_f20_1
    rainlight::linlog::lag_figures [shipped_record hard_native_replica] $values
} -returnCodes error -result {no value for end_f20_1}

# Offset

# Four samples at 100 nA and a quarter decade either side, dark readout (signal = -end)
proc offset_values {below above} {
    set values {}
    foreach index {0 1 2 3} low $below centre {0.60 0.62 0.61 0.63} high $above {
        dict set values end_p0_$index $low
        dict set values end_p1_$index $centre
        dict set values end_p2_$index $high
    }
    return $values
}

# Centre signals -0.60 -0.62 -0.61 -0.63 V, mean -0.615 V, squares 225 + 25 + 25 + 225 = 500 uV2
# over 3: sigma sqrt(166.67) = 12.9099 mV. Slopes (end_p0 - end_p2) / 0.5 decade: 60, 50, 70 and
# 60 mV over half a decade, 120, 100, 140 and 120 mV a decade, mean 120 mV. Offset 12.9099 / 120
# = 0.107583 decade.
test linlog-6.1 {the offset is the sigma over the mean slope} -body {
    set values [offset_values {0.63 0.645 0.645 0.66} {0.57 0.595 0.575 0.60}]
    set offset [rainlight::linlog::offset [shipped_record hard_native_replica] $values 4]
    list [format %.4f [dict get $offset sigma_mv]] [format %.4f [dict get $offset slope_mv]] \
        [format %.6f [dict get $offset offset_dec]]
} -result {12.9099 120.0000 0.107583}

test linlog-6.2 {a slope that does not rise is refused} -body {
    set values [offset_values {0.57 0.595 0.575 0.60} {0.63 0.645 0.645 0.66}]
    rainlight::linlog::offset [shipped_record hard_native_replica] $values 4
} -returnCodes error -result {the signal does not rise with light at 100 nA (-0.12 V a decade)}

# Mean 2.5, squares 2.25 + 0.25 + 0.25 + 2.25 = 5, over 3: sqrt(5/3) = 1.2910
test linlog-6.3 {sigma by hand} -body {
    format %.4f [rainlight::linlog::sigma {1 2 3 4}]
} -result 1.2910

test linlog-6.4 {sigma of one sample is refused} -body {
    rainlight::linlog::sigma {0.5}
} -returnCodes error -result {a spread needs at least two samples}

# Limits

test linlog-7.1 {a value that is not a number fails the row} -body {
    rainlight::linlog::holds knee_pa abc
} -result 0

test linlog-7.2 {a figure without a proposed limit is an error} -body {
    rainlight::linlog::holds noise_mv 1
} -returnCodes error -result {no proposed limit for noise_mv}

# One case a row of the proposed limits, from linlog-7.3 on
set row 2
foreach {name limit} $::rainlight::linlog::proposed {
    incr row
    lassign $limit sense bound
    if {$sense eq "min"} {
        set inside [expr {$bound * 1.001}]
        set past [expr {$bound * 0.999}]
    } else {
        set inside [expr {$bound * 0.999}]
        set past [expr {$bound * 1.001}]
    }
    test linlog-7.$row "$name holds at its bound and inside it, not past it or empty" -body \
        "lmap value [list [list $bound $inside $past {}]] {rainlight::linlog::holds $name \$value}" -result {1 1 0 0}
}

# Yield

# One sample's curve in V: gain x I up to the bend, gain x bend x (1 + ln(I / bend)) above it,
# which keeps the value and its slope at the bend
proc bent_curve {gain bend} {
    lmap current [rainlight::linlog::currents] {
        expr {$current <= $bend ? $gain * $current : $gain * $bend * (1 + log($current / $bend))}
    }
}

# Each sample's end values at every step of the currents, dark readout
proc yield_values {curves} {
    set values {}
    set index 0
    foreach curve $curves {
        set step 0
        foreach signal $curve {
            dict set values end_p${step}_$index [expr {0.9 - $signal}]
            incr step
        }
        incr index
    }
    return $values
}

# Keeps all: 10 mV a pA bending at 20 pA. Departure 0 at 17.7828 pA and
# 1 - (1 + ln 1.58114) / 1.58114 = 7.779 % at 31.6228 pA, t = 5 / 7.779 = 0.64277: knee
# 17.7828 x 10^(0.64277 / 4) = 25.75 pA, swing 177.83 + 0.64277 x (291.63 - 177.83) = 251.0 mV.
# Decade secants 200 mV x ln 10 = 460.5 mV; the least quarter secant is 2 to 3.16228 pA,
# 11.62 mV / 0.19897 decade = 58.4 mV.
# Misses the knee: 40 mV a pA bending at 3 pA. Departure 0.134 % at 3.16228 pA and 13.131 % at
# 5.62341 pA, t = 0.37438: knee 3.16228 x 10^(0.37438 / 4) = 3.92 pA, under knee_pa's bound.
# Swing 152.2 mV, decade 120 mV x ln 10 = 276.3 mV and quarter 46.32 mV / 0.19897 decade
# = 232.8 mV all hold.
set keeping [bent_curve 1e10 20e-12]
set missing [bent_curve 4e10 3e-12]

proc yield_text {result} {
    list [dict get $result kept] [dict get $result samples] \
        [lmap row [dict get $result rows] {list [dict get $row keeps] [format %.2f [dict get $row knee_pa]]}]
}

test linlog-8.1 {yield of a sample that keeps every figure, then one that misses the knee} -setup {
    set saved_samples $::rainlight::linlog::samples
    set ::rainlight::linlog::samples 2
} -body {
    yield_text [rainlight::linlog::yield [shipped_record hard_native_replica] [yield_values [list $keeping $missing]] \
        $::rainlight::linlog::samples]
} -cleanup {
    set ::rainlight::linlog::samples $saved_samples
} -result {1 2 {{1 25.75} {0 3.92}}}

test linlog-8.2 {yield of a sample that misses the knee, then one that keeps every figure} -setup {
    set saved_samples $::rainlight::linlog::samples
    set ::rainlight::linlog::samples 2
} -body {
    yield_text [rainlight::linlog::yield [shipped_record hard_native_replica] [yield_values [list $missing $keeping]] \
        $::rainlight::linlog::samples]
} -cleanup {
    set ::rainlight::linlog::samples $saved_samples
} -result {1 2 {{0 3.92} {1 25.75}}}

# Decks

proc frame_text {name} {
    rainlight::linlog::frame_deck [rainlight::linlog::parse [shipped_record $name] $name] tt 27 1.2 $name
}

test linlog-9.1 {the frame deck's title line} -body {
    string match {\* rainlight linlog frame *} [lindex [split [frame_text hard_native_replica] \n] 0]
} -result 1

# Dark, 1 pA x 10^(k/4) for k = 0 to 24, and 2 pA: 27 columns
test linlog-9.2 {one pixel a photocurrent, dark first} -body {
    set deck [frame_text hard_native_replica]
    set photocurrents [regexp -all -inline -line {^iph\d+ pd\d+ 0 (\S+)$} $deck]
    set photocurrents [lmap {line current} $photocurrents {set current}]
    list [regexp -all -line {^xpix\d+ vdd 0 rst vrst pd\d+ sel col\d+ rl_ll_pixel$} $deck] \
        [llength $photocurrents] [lindex $photocurrents 0] [expr {"1e-12" in $photocurrents}] \
        [expr {"2e-12" in $photocurrents}] [expr {$photocurrents eq [rainlight::linlog::currents]}]
} -result {27 27 0 1 1 1}

# 2 x (1 + 100) us = 202 us
test linlog-9.3 {every column is read at the second frame's end} -body {
    set deck [frame_text hard_native_replica]
    set times [lmap {line time} [regexp -all -inline -line {^meas tran end_\d+ find v\(col\d+\) at=(\S+)$} $deck] {set time}]
    list [llength $times] [lsort -unique $times] [regexp -all -line {^meas tran sample_} $deck]
} -result {27 0.000202 0}

# One frame of 101 us, then 0.99 us into the second
test linlog-9.4 {a cds column is also read at its sample time} -body {
    set deck [frame_text hard_native_replica_cds]
    set times [lmap {line time} [regexp -all -inline -line {^meas tran sample_\d+ find v\(col\d+\) at=(\S+)$} $deck] {set time}]
    list [llength $times] [lsort -unique $times] [regexp -all -line {^meas tran end_\d+ .* at=0.000202$} $deck]
} -result {27 0.00010199 27}

test linlog-9.5 {the replica record has the replica and the level shifter} -body {
    set deck [frame_text hard_native_replica]
    list [regexp -all -line {^xreplica rep vm vlow 0 sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 nf=1 } $deck] \
        [regexp -all -line {^xshift vdd rep vm 0 sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 } $deck] \
        [regexp -all -line {^ishift vm 0 20n$} $deck] [regexp -all -line {^vvm } $deck]
} -result {1 1 1 0}

test linlog-9.6 {the fixed record has a vm source instead} -body {
    set deck [frame_text hard_native_fixed]
    list [regexp -all -line {^xreplica } $deck] [regexp -all -line {^xshift } $deck] \
        [regexp -all -line {^vvm vm 0 0.2$} $deck]
} -result {0 0 1}

# 3 frames of 101 us: 1 uA until 303 us, 10 pA from 303.01 us
test linlog-9.7 {the lag deck's bright column goes to 10 pA at 3 frames} -body {
    set record [rainlight::linlog::parse [shipped_record hard_native_fixed] hard_native_fixed]
    set deck [rainlight::linlog::lag_deck $record tt 27 1.2 hard_native_fixed]
    regexp -all -inline -line {^iph3 .*$} $deck
} -result {{iph3 pd3 0 pwl(0 1e-6 0.000303 1e-6 0.00030301 10e-12)}}

cleanupTests
