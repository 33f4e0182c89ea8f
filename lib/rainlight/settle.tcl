# Settling of the column output after the 1 nA to 10 nA step of row 5, estimated and simulated

package require rainlight::ngspice
package require rainlight::tables
package require rainlight::predict
package require rainlight::geometry
package require rainlight::grid
package require rainlight::check

namespace eval ::rainlight::settle {
    namespace export estimate deck simulate

    variable from 1e-9
    variable to 10e-9
    variable band 2e-3

    # M1's channel share of its gate-source capacitance, as a part of its oxide. A charge-sheet
    # model gives almost none in weak inversion, but the lvt card's CV model (capMod 2, noff
    # 3.87, voffcv -0.17) keeps 0.09 to 0.12 of the oxide at 10 nA over the sizes we ran, and
    # that is a quarter of PD's capacitance, so we take it at 0.1.
    variable load_channel 0.1

    # Transient of the direct deck (s). The step starts at 1 us and ramps for 10 ns, as in the
    # step bench, and COL's final value is the one 10 us after it.
    variable start 1e-6
    variable ramp 10e-9
    variable stop 11e-6
    variable print_step 1e-9
    variable largest_step 2e-9

    # Frequency (Hz) at which the deck reads PD's capacitance, far below both poles
    variable probe_frequency 1e4

    variable permittivity 8.8541878128e-12
    variable cards {}
}

# The column's current (A) and capacitance (F) from the record
proc ::rainlight::settle::column {record} {
    set values {}
    foreach key {current_na cap_pf} scale {1e-9 1e-12} {
        if {![dict exists $record column $key]} {
            error "the record has no column.$key"
        }
        set value [dict get $record column $key]
        if {![rainlight::ngspice::number? $value] || !($value > 0)} {
            error "column.$key must be a positive number, not '$value'"
        }
        lappend values [expr {$value * $scale}]
    }
    return $values
}

proc ::rainlight::settle::nfet_load {record} {
    set device [rainlight::predict::load $record]
    if {$device ne "nfet_01v8_lvt"} {
        error "m1.device $device: the settling estimate holds for the nfet load only"
    }
}

# Oxide capacitance (F/m2, epsrox e0 / toxm) and overlap capacitances (F/m) of a transistor,
# read once from the kit's model file. Every bin of the card must give the same value. The overlaps are
# written over the oxide's corner ratio, which is 1 at tt, sf and fs and under 4 % off at ff
# and ss, so we take it as 1.
proc ::rainlight::settle::card {device} {
    variable cards
    variable permittivity
    if {[dict exists $cards $device]} {
        return [dict get $cards $device]
    }
    set path [file join [rainlight::ngspice::kit] continuous models_fet.spice]
    if {![file readable $path]} {
        error "PDK_ROOT: no model file at $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp -indices "\n\\.subckt\\s+sky130_fd_pr__$device\\s" $text place]} {
        error "$path: no subcircuit sky130_fd_pr__$device"
    }
    set first [lindex $place 0]
    set last [string first "\n.ends sky130_fd_pr__$device" $text $first]
    if {$last < 0} {
        error "$path: sky130_fd_pr__$device has no .ends"
    }
    set body [string range $text $first $last]

    set values {}
    foreach name {toxm epsrox cgso cgsl cgdo} {
        set found [regexp -all -inline "\\m$name = \\{?(\[-+0-9.eE\]+)(?:/sw_func_tox_\[hl\]v_ratio)?\\}?\\s" $body]
        set numbers [lsort -unique -real [lmap {match number} $found {set number}]]
        if {[llength $numbers] != 1} {
            error "$path: sky130_fd_pr__$device gives $name as '[join $numbers {, }]', not one value"
        }
        dict set values $name [lindex $numbers 0]
    }
    set result [dict create \
        oxide [expr {[dict get $values epsrox] * $permittivity / [dict get $values toxm]}] \
        source_overlap [expr {[dict get $values cgso] + [dict get $values cgsl]}] \
        drain_overlap [dict get $values cgdo]]
    dict set cards $device $result
    return $result
}

# Time (s) for a node to come within band of its final value from step away, when the device
# that pulls it carries I exp(-x / scale) at a distance x and its capacitance has the rest:
# C dx/dt = -I (1 - exp(-x / scale)), with tau = C scale / I. Far out this is a slew at I / C,
# close in an exponential of tau.
proc ::rainlight::settle::approach {tau scale step band} {
    if {$step <= $band} {
        return 0.0
    }
    expr {$tau * log((exp($step / $scale) - 1.0) / (exp($band / $scale) - 1.0))}
}

# PD's capacitance (F) by part, with PD at pd and the follower's gain onto FS
proc ::rainlight::settle::capacitance {record pd follower process temperature} {
    variable load_channel
    set models $rainlight::predict::models

    # Junctions from the tables
    set d1 [lindex [rainlight::predict::junction_at [dict get $models d1] [dict get $record d1 area] \
        [dict get $record d1 perimeter] 0 $pd $process $temperature cap] 0]
    set geometry [rainlight::geometry::m1 $record]
    set finger [rainlight::grid::um [dict get $geometry finger]]
    set stripes 0.0
    foreach diffusions [dict get $geometry fingers] {
        set stripes [expr {$stripes + [lindex [rainlight::predict::junction_at [dict get $models m1].source \
            [dict get $diffusions as] [dict get $diffusions ps] $finger $pd $process $temperature cap] 0]}]
    }

    # M1's gate is at the supply, so its whole gate-source capacitance loads PD
    set lvt [card [dict get $models m1]]
    set w1 [expr {[dict get $record m1 w] * 1e-6}]
    set l1 [expr {[dict get $record m1 l] * 1e-6}]
    set load [expr {([dict get $lvt source_overlap] + $load_channel * [dict get $lvt oxide] * $l1) * $w1}]

    # M2's channel and source overlap follow FS, so only the follower's loss of them counts
    set native [card [dict get $models m2]]
    set w2 [expr {[dict get $record m2 w] * 1e-6}]
    set l2 [expr {[dict get $record m2 l] * 1e-6}]
    set follower_gate [expr {[dict get $native drain_overlap] * $w2
        + ([dict get $native oxide] * $l2 + [dict get $native source_overlap]) * $w2 * (1.0 - $follower)}]

    dict create d1 $d1 m1_source $stripes m1_gate $load m2_gate $follower_gate \
        total [expr {$d1 + $stripes + $load + $follower_gate}]
}

# settle_us and its parts from the predictor's op points at 1 nA and 10 nA. Each stage, PD and
# then COL, settles by the law of approach. COL follows PD while PD still moves, so the two
# times add in quadrature, as the rise times of cascaded stages do. Adding them outright read
# 42 % high at the shipped point.
proc ::rainlight::settle::estimate {record process temperature vdd} {
    variable from
    variable to
    variable band
    nfet_load $record
    lassign [column $record] current column_capacitance
    set before [rainlight::predict::operating_point $record $from $process $temperature $vdd]
    set after [rainlight::predict::operating_point $record $to $process $temperature $vdd]
    set m1 [dict get $after m1]
    set m2 [dict get $after m2]
    set m3 [dict get $after m3]

    # PD, with the band at COL taken back through the gain
    set follower [expr {[dict get $after gain] / [dict get $after pass]}]
    set parts [capacitance $record [dict get $after pd] $follower $process $temperature]
    set conductance [expr {[dict get $m1 gms] + [dict get $after gj]}]
    set tau_pd [expr {[dict get $parts total] / $conductance}]
    set pd_step [expr {[dict get $before pd] - [dict get $after pd]}]
    set pd_time [approach $tau_pd [expr {($to + [dict get $after idark]) / $conductance}] $pd_step \
        [expr {$band / [dict get $after gain]}]]

    # COL, driven through M3 in triode from M2's source
    set source [expr {[dict get $m2 gm] + [dict get $m2 gmb] + [dict get $m2 gds]}]
    set output [expr {[dict get $m3 gms] * $source / ($source + [dict get $m3 gds]) + [dict get $after m4 gds]}]
    set tau_column [expr {$column_capacitance / $output}]
    set column_step [expr {[dict get $before col] - [dict get $after col]}]
    set column_time [approach $tau_column [expr {$current / $output}] $column_step $band]

    dict create settle_us [expr {hypot($pd_time, $column_time) * 1e6}] \
        pd_us [expr {$pd_time * 1e6}] column_us [expr {$column_time * 1e6}] \
        tau_pd_us [expr {$tau_pd * 1e6}] tau_column_us [expr {$tau_column * 1e6}] \
        pd_step_mv [expr {$pd_step * 1e3}] column_step_mv [expr {$column_step * 1e3}] \
        slew_v_per_us [expr {$current / $column_capacitance * 1e-6}] \
        c_pd_ff [expr {[dict get $parts total] * 1e15}] c_d1_ff [expr {[dict get $parts d1] * 1e15}] \
        c_m1_source_ff [expr {[dict get $parts m1_source] * 1e15}] \
        c_m1_gate_ff [expr {[dict get $parts m1_gate] * 1e15}] c_m2_gate_ff [expr {[dict get $parts m2_gate] * 1e15}]
}

# The direct deck

# One selected pixel with its own column source, reference and column capacitance, every
# device with the junctions that the layout draws, stepped from its op point at 1 nA. After
# the transient a second source adds 9 nA, and an ac point there reads PD's capacitance.
# devices, when given, stands in for the pixel's and the column's lines, and before is put
# after the title.
proc ::rainlight::settle::deck {record process temperature vdd {devices ""} {before ""}} {
    variable from
    variable to
    variable band
    variable start
    variable ramp
    variable stop
    variable print_step
    variable largest_step
    variable probe_frequency
    nfet_load $record
    lassign [column $record] - capacitance

    set deck [rainlight::tables::header "rainlight settle [rainlight::check::corner_label $process $temperature $vdd]" \
        $process $temperature]
    set deck [rainlight::check::after_title $deck $before]
    append deck "vdd vdd 0 $vdd\n"
    append deck [format "iphoto pd 0 pwl(0 %.10g %.10g %.10g %.10g %.10g)\n" \
        $from $start $from [expr {$start + $ramp}] $to]
    append deck "iprobe pd 0 dc 0 ac 1\n"
    append deck [expr {$devices eq "" ? [rainlight::check::pixel_devices $record] : $devices}]
    append deck [format "ccol col 0 %.10gp\n" [expr {$capacitance * 1e12}]]

    append deck [rainlight::tables::control]
    append deck [format "tran %.10g %.10g 0 %.10g\n" $print_step $stop $largest_step]
    append deck "let col_start = col\[0\]\nlet col_final = col\[length(col) - 1\]\n"
    append deck [format "let wander = vecmax(abs(col - col_final) * (time ge %.10g))\n" [expr {$stop - 1e-6}]]

    # Last sample outside the band, then the crossing between it and the next
    append deck "let distance = abs(col - col_final)\n"
    append deck "let last = vecmax((distance gt $band) * vector(length(time)))\nlet next = last + 1\n"
    append deck "let crossing = time\[last\] + (distance\[last\] - $band) / (distance\[last\] - distance\[next\])\
        * (time\[next\] - time\[last\])\n"
    append deck [format "let settle_us = (crossing - %.10g) * 1e6\n" $start]

    # PD's capacitance at 10 nA, from its admittance
    append deck [format "alter iprobe dc = %.10g\n" [expr {$to - $from}]]
    append deck [format "ac lin 1 %.10g %.10g\n" $probe_frequency $probe_frequency]
    append deck [format "let c_pd = imag(1 / v(pd)) / (-2 * pi * %.10g)\n" $probe_frequency]
    foreach figure {settle_us col_start col_final wander} {
        append deck "echo \"$figure = \$&tran1.$figure\"\n"
    }
    append deck "echo \"c_pd = \$&c_pd\"\n.endc\n.end\n"
    return $deck
}

# settle_us of the direct deck, with COL before and after the step and PD's capacitance (F)
# at 10 nA, run in folder. COL must rest by the end and have fallen by more than the band.
proc ::rainlight::settle::simulate {record process temperature vdd folder} {
    variable band
    set figures [rainlight::ngspice::run $folder [deck $record $process $temperature $vdd] \
        {settle_us col_start col_final wander c_pd}]
    if {[dict get $figures wander] > 0.1 * $band} {
        error "$folder: COL still moves by [dict get $figures wander] V in the last microsecond"
    }
    if {[dict get $figures col_start] - [dict get $figures col_final] <= $band} {
        error "$folder: COL does not fall by more than [expr {$band * 1000}] mV with the step"
    }
    return $figures
}

package provide rainlight::settle 0.1
