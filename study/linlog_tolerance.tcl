#!/usr/bin/env tclsh
# Frame bench of design/linlog.sizing at tt 27 C and ff 85 C with the study's settings (largest
# step 20 ns, ngspice's default tolerances), with no largest step, with a 5 ns step, and with
# reltol 1e-4; prints each figure's move against the study's settings
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib rainlight]
package require rainlight::linlog

set record [rainlight::linlog::read [file join $root design linlog.sizing]]
set out [file join $root build study linlog_tolerance]
file delete -force $out

# variant: the tran line's largest step (empty for none) and extra .option words
set variants {
    study        {20e-9 {}}
    no_step      {{} {}}
    step_5ns     {5e-9 {}}
    reltol_1e-4  {20e-9 {reltol=1e-4}}
}
set jobs {}
set labels {}
foreach condition {{tt 27 1.2} {ff 85 1.2}} {
    foreach {name settings} $variants {
        lassign $settings step options
        set deck [rainlight::linlog::frame_deck $record {*}$condition $name]
        set period [rainlight::linlog::period $record]
        set old [format "tran 10n %.9g 0 %g" [expr {2 * $period}] $rainlight::linlog::max_step]
        set new [expr {$step eq "" ? [format "tran 10n %.9g" [expr {2 * $period}]] : [format "tran 10n %.9g 0 %g" [expr {2 * $period}] $step]}]
        if {[string first $old $deck] < 0} {
            error "the frame deck has no line '$old'"
        }
        set deck [string map [list $old $new] $deck]
        if {$options ne ""} {
            set deck [string map [list "\n.control\n" "\n.option $options\n.control\n"] $deck]
        }
        set where [rainlight::linlog::label {*}$condition]
        lappend jobs [dict create folder [file join $out ${where}_$name] deck $deck \
            expected [rainlight::linlog::frame_names $record]]
        lappend labels [list $where $name]
    }
}

set figures {knee_pa swing_mv decade_mv quarter_mv signal_1n signal_1u}
set results [rainlight::ngspice::run_all $jobs 8]
set base {}
puts [format "%-8s %-12s %s" condition variant [join [lmap name $figures {format %-11s $name}]]]
foreach label $labels values $results {
    lassign $label where name
    set found [rainlight::linlog::figures $record $values]
    if {$name eq "study"} {
        dict set base $where $found
    }
    set row [lmap figure $figures {
        set value [dict get $found $figure]
        set move [expr {$value - [dict get $base $where $figure]}]
        format "%-11s" [format "%.4g (%+.2g)" $value $move]
    }]
    puts [format "%-8s %-12s %s" $where $name [join $row]]
}
