package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib rainlight]
package require rainlight::check
package require rainlight::sizing

set work [file join $root build runs tests pfet]
file delete -force $work
file mkdir $work

# The kit's tables, not made-up ones: other files point the predictor elsewhere
set tables [file join $root build tables]
if {[info exists env(RAINLIGHT_TABLES)] && $env(RAINLIGHT_TABLES) ne ""} {
    set tables $env(RAINLIGHT_TABLES)
}
rainlight::predict::use $tables

# The shipped record with M1 an lvt pfet of W 1, L 2. The sizing reader refuses m1.device, so
# the record is written here as a dict.
set shipped [rainlight::sizing::read [file join $root design pixel.sizing]]
set pfet_record [dict replace $shipped m1 {w 1 l 2 nf 1 device pfet_01v8_lvt}]

# Direct comparison, with the project's own pixel bounds (10 % on slope_mid, 0.5 points on
# slope_dev). At ff 85 C the dark end sits under the table's least VSD (2.6 mV at 50 pA).
proc pfet_compare {process temperature vdd} {
    global work pfet_record
    set outputs {}
    for {set k 0} {$k <= $rainlight::predict::grid_last} {incr k} {
        lappend outputs col_$k
    }
    set folder [file join $work [rainlight::check::corner_label $process $temperature $vdd]]
    set figures [rainlight::ngspice::run $folder [rainlight::check::pixel_deck $pfet_record $process $temperature $vdd] $outputs]
    set simulated [rainlight::check::pixel_slopes $folder $figures]
    set predicted [rainlight::predict::pixel_slope $pfet_record $process $temperature $vdd]
    set verdicts {}
    set shown {}
    foreach figure {slope_mid slope_dev} {
        lassign [rainlight::check::pixel_verdict $figure [dict get $predicted $figure] [dict get $simulated $figure] 0] \
            error bound verdict
        lappend verdicts $verdict
        lappend shown [format "%s %.2f / %.2f (%s)" $figure [dict get $predicted $figure] \
            [dict get $simulated $figure] $error]
    }
    list {*}$verdicts [join $shown ", "]
}

test pfet-1.1 {slope_mid and slope_dev of the pfet load against its pixel deck at tt 27 C, 1.2 V} -body {
    pfet_compare tt 27 1.2
} -match glob -result {ok ok *}

test pfet-1.2 {the same at ff 85 C, where the pfet is read below the table's least VSD} -body {
    pfet_compare ff 85 1.2
} -match glob -result {ok ok *}

# The dark end and the log range

test pfet-2.1 {PD within 0.15 V of VDD at 50 pA, and within 4 UT at 30 pA, at tt 27 C} -body {
    set thermal [expr {1.380649e-23 * 300.15 / 1.602176634e-19}]
    set at_50p [expr {1.2 - [rainlight::predict::pd_voltage $pfet_record 50e-12 tt 27 1.2]}]
    set at_30p [expr {1.2 - [rainlight::predict::pd_voltage $pfet_record 30e-12 tt 27 1.2]}]
    list [expr {$at_50p < 0.15}] [expr {$at_30p < 4 * $thermal}] \
        [format "VSD %.1f mV at 50 pA, %.2f UT at 30 pA" [expr {1000 * $at_50p}] [expr {$at_30p / $thermal}]]
} -match glob -result {1 1 *}

test pfet-2.2 {the pfet load breaks the 15 % log range at tt 27 C} -body {
    set slope_dev [dict get [rainlight::predict::pixel_slope $pfet_record tt 27 1.2] slope_dev]
    list [expr {$slope_dev > 15}] [format "%.1f %%" $slope_dev]
} -match glob -result {1 *}

test pfet-2.3 {below the table's least VSD the current at a fixed VSG goes as 1 - exp(-VSD/UT)} -body {
    set thermal [expr {1.380649e-23 * 300.15 / 1.602176634e-19}]
    lassign [rainlight::predict::pfet_drain 0.01 tt 27] read ratio added
    set hand_ratio [expr {(1.0 - exp(-0.05 / $thermal)) / (1.0 - exp(-0.01 / $thermal))}]
    set hand_added [expr {1.0 / ($thermal * (exp(0.01 / $thermal) - 1.0)) - 1.0 / ($thermal * (exp(0.05 / $thermal) - 1.0))}]
    list $read [expr {abs($ratio / $hand_ratio - 1.0) < 1e-12}] [expr {abs($added / $hand_added - 1.0) < 1e-12}] \
        [rainlight::predict::pfet_drain 0.06 tt 27]
} -result {0.05 1 1 {0.06 1.0 0.0}}

test pfet-2.4 {the pfet's figures join at the table's least VSD} -body {
    set below [rainlight::predict::pfet_transistor $pfet_record 20e-12 tt 27 0.0499999]
    set above [rainlight::predict::pfet_transistor $pfet_record 20e-12 tt 27 0.05]
    lmap quantity {vgs gm gds} {
        expr {abs([dict get $below $quantity] / [dict get $above $quantity] - 1.0) < 1e-4}
    }
} -result {1 1 1}

# Conductance at PD

test pfet-3.1 {the pfet's slope takes gm + gds at PD, without gmb} -body {
    set point [rainlight::predict::operating_point $pfet_record 1e-9 tt 27 1.2]
    set m1 [dict get $point m1]
    set hand [expr {log(10.0) * 1e-9 / ([dict get $m1 gm] + [dict get $m1 gds] + [dict get $point gj]) * [dict get $point gain]}]
    list [expr {abs([dict get $point slope] / $hand - 1.0) < 1e-12}] [expr {[dict get $m1 gmb] > 0}] \
        [dict get $m1 vsb] [expr {abs([dict get $m1 vgs] - [dict get $m1 vds]) < 1e-6}]
} -result {1 1 0 1}

test pfet-3.2 {the pfet's offset sensitivity is gm / (gm + gds + gj) of the gain} -body {
    set point [rainlight::predict::operating_point $pfet_record 1e-9 tt 27 1.2]
    set m1 [dict get $point m1]
    set hand [expr {[dict get $m1 gm] / ([dict get $m1 gm] + [dict get $m1 gds] + [dict get $point gj]) * [dict get $point gain]}]
    expr {abs([lindex [dict get [rainlight::predict::offset_terms $point] m1] 1] / $hand - 1.0) < 1e-12}
} -result 1

test pfet-3.3 {the pfet's dark current is D1's alone} -body {
    lassign [rainlight::predict::dark $pfet_record 1.0 sf 85] leak
    set diode [rainlight::predict::junction diode_pw2nd_05v5 [dict get $pfet_record d1 area] \
        [dict get $pfet_record d1 perimeter] 1.0 sf 85]
    expr {$leak == [dict get $diode leak]}
} -result 1

# The nfet default

test pfet-4.1 {a garbled m1.device stops every entry point, naming the key} -body {
    set garbled $pfet_record
    dict set garbled m1 device pfet_01v8
    lmap command {
        {rainlight::predict::pixel_slope $garbled tt 27 1.2}
        {rainlight::predict::pixel_sigma $garbled 1e-9 tt 27 1.2}
        {rainlight::predict::operating_point $garbled 1e-9 tt 27 1.2}
        {rainlight::check::pixel_deck $garbled tt 27 1.2}
    } {
        list [catch $command message] $message
    }
} -result [lrepeat 4 {1 {key m1.device must be nfet_01v8_lvt or pfet_01v8_lvt, not 'pfet_01v8'}}]

test pfet-4.2 {the shipped record gives the same slopes with and without device nfet_01v8_lvt} -body {
    set named $shipped
    dict set named m1 device nfet_01v8_lvt
    expr {[rainlight::predict::pixel_slope $shipped sf -20 1.2] eq [rainlight::predict::pixel_slope $named sf -20 1.2]}
} -result 1

test pfet-4.3 {the nfet load still takes gm + gmb + gds at PD} -body {
    set point [rainlight::predict::operating_point $shipped 1e-9 tt 27 1.2]
    set m1 [dict get $point m1]
    set hand [expr {log(10.0) * 1e-9 / ([dict get $m1 gms] + [dict get $point gj]) * [dict get $point gain]}]
    list [dict get $m1 device] [expr {[dict get $point slope] == $hand}] \
        [expr {abs([dict get $m1 vsb] - [dict get $point pd]) < 1e-12}]
} -result {nfet_01v8_lvt 1 1}

# The pixel deck

test pfet-5.1 {the pfet deck places M1 from VDD to PD without junctions, and the nfet deck is as before} -body {
    set pfet_lines [lsearch -all -inline [split [rainlight::check::pixel_deck $pfet_record tt 27 1.2] \n] xm1*]
    set nfet_lines [lsearch -all -inline [split [rainlight::check::pixel_deck $shipped tt 27 1.2] \n] xm1*]
    set finger [rainlight::grid::um [expr {[rainlight::grid::count [dict get $shipped m1 w]] / [dict get $shipped m1 nf]}]]
    list $pfet_lines [expr {[llength $nfet_lines] == [dict get $shipped m1 nf]}] \
        [string match "xm1_0 vdd vdd pd 0 sky130_fd_pr__nfet_01v8_lvt w=$finger l=[dict get $shipped m1 l] as=*" \
        [lindex $nfet_lines 0]]
} -result {{{xm1_0 pd pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2}} 1 1}

test pfet-5.2 {the pfet deck's D1, M2, M3 and M4 junctions are the ones the layout draws} -body {
    set drawn [rainlight::geometry::junctions $shipped]
    set option [rainlight::check::option_junctions $shipped]
    lmap device {d1 m2 m3 m4} {
        expr {[dict get $option $device] eq [dict get $drawn $device]}
    }
} -result {1 1 1 1}

cleanupTests
