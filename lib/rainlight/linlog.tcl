# Linear-log pixel study: the record, the pixel's netlist and schematic, the frame, lag and
# Monte Carlo benches, and the figures taken from them

package require rainlight::grid
package require rainlight::ngspice
package require rainlight::tables
package require rainlight::schematic
package require rainlight::predict
package require rainlight::sizing
package require rainlight::check

namespace eval ::rainlight::linlog {
    namespace export read parse subckt frame_deck lag_deck mc_deck figures knee secants

    # Record groups: the fields each holds, and the choices of its word fields
    variable sized {m1 m2 m3 m4}
    variable words {
        m1.kind {native lvt}
        reset.drain {supply line}
        gate.mode {fixed replica}
        readout.signal {dark cds}
    }
    variable fields {
        m1      {kind w l nf}
        d1      {area perimeter}
        m2      {w l nf}
        m3      {w l nf}
        m4      {w l nf}
        reset   {drain vrst}
        gate    {mode vm w l nf current_pa source_v shift_w shift_l shift_current_na}
        readout {signal sample_us}
        column  {current_na cap_pf}
        frame   {reset_us integration_us}
    }
    # Fields that only one choice takes
    variable needs {
        reset.drain {supply {} line {vrst}}
        gate.mode {fixed {vm} replica {w l nf current_pa source_v shift_w shift_l shift_current_na}}
        readout.signal {dark {} cds {sample_us}}
    }

    variable models {native nfet_03v3_nvt lvt nfet_01v8_lvt}

    # The photocurrents of the frame bench, in A: dark, 1 pA x 10^(k/4) up to 1 uA, and 2 pA
    # for the knee's fit
    variable dark 0
    variable grid_base 1e-12
    variable grid_last 24

    # Edges of RST and of the photocurrent steps, and the largest time step of every transient
    variable edge 10e-9
    variable max_step 20e-9

    # The lag bench: frames in all, the bright frames that open its history, and the frames read
    variable lag_frames 20
    variable bright_frames 3
    variable bright_current 1e-6
    variable lag_current 10e-12
    variable drift_current 1e-12
    variable lag_reads {2 3 4 5 10 20}

    # Gate overlap of the native card a um of width, cgso + cgsl (equal on the drain side), in F
    variable overlap 0.2903e-15

    # Monte Carlo: samples, seed, and the photocurrent of the offset with its quarter-decade steps
    variable samples 40
    variable seed 2300
    variable offset_current 100e-9

    # Conditions of the study: the 15 corners at 1.2 V and the low-supply crossings
    variable low_supply {{ss -20} {fs -20} {ff 85} {sf 85} {fs 85}}
    variable nominal 1.2
    variable low 1.08

    # Limits proposed for the block's specification (doc/linlog.md), each figure's sense and bound
    variable proposed {
        knee_pa      {min 10}
        swing_mv     {min 100}
        decade_mv    {min 38}
        quarter_mv   {min 30}
        lag_mv       {max 1}
        offset_dec   {max 0.15}
    }
    # The figures a Monte Carlo sample at ss -20 C, 1.08 V must keep
    variable kept {knee_pa swing_mv decade_mv quarter_mv}
}

# Reading the record

proc ::rainlight::linlog::Fail {source message} {
    error "$source: $message" {} [list RAINLIGHT LINLOG]
}

proc ::rainlight::linlog::parse {text {source record}} {
    variable fields
    variable words
    variable needs

    set body [rainlight::sizing::body $text $source]
    foreach key [dict keys $body] {
        if {![dict exists $fields $key]} {
            Fail $source "unknown key $key"
        }
    }

    set record {}
    dict for {group names} $fields {
        if {![dict exists $body $group]} {
            Fail $source "missing key $group"
        }
        set entry [dict get $body $group]
        if {[catch {dict size $entry}]} {
            Fail $source "key $group is not a dict of values"
        }
        foreach field [dict keys $entry] {
            if {$field ni $names} {
                Fail $source "unknown key $group.$field"
            }
        }

        # The word fields first, since they decide which numbers the group needs
        set wanted $names
        dict for {key choices} $words {
            lassign [split $key .] owner field
            if {$owner ne $group} continue
            if {![dict exists $entry $field]} {
                Fail $source "missing key $key"
            }
            set choice [dict get $entry $field]
            if {$choice ni $choices} {
                Fail $source "key $key must be one of [join $choices {, }], not '$choice'"
            }
            dict set record $group $field $choice
            set wanted [lsearch -all -inline -not -exact $wanted $field]
            if {[dict exists $needs $key]} {
                set allowed [dict get $needs $key $choice]
                foreach other [dict keys [dict get $needs $key]] {
                    foreach name [dict get $needs $key $other] {
                        if {$name ni $allowed && [dict exists $entry $name]} {
                            Fail $source "key $group.$name does not go with $key $choice"
                        }
                    }
                }
                set wanted [lmap name $wanted {
                    if {[lsearch -exact [concat {*}[dict values [dict get $needs $key]]] $name] >= 0
                            && $name ni $allowed} continue
                    set name
                }]
            }
        }

        foreach field $wanted {
            if {![dict exists $entry $field]} {
                Fail $source "missing key $group.$field"
            }
            dict set record $group $field [Number $source $group.$field [dict get $entry $field]]
        }
    }
    Consistent $record $source
    return $record
}

proc ::rainlight::linlog::Number {source key value} {
    if {![string is double -strict $value] || [string match -nocase *n* $value] || !($value > 0) || $value == Inf} {
        Fail $source "key $key must be a positive number, not '$value'"
    }
    set field [lindex [split $key .] end]
    if {$field eq "nf" && ![string is integer -strict $value]} {
        Fail $source "key $key must be a whole number, not '$value'"
    }
    if {$field in {w l shift_w shift_l} && [catch {rainlight::grid::count $value}]} {
        Fail $source "key $key must lie on the 5 nm grid, not '$value'"
    }
    return $value
}

# Checks across groups: models' bins, voltages below the supply, a sample inside the frame
proc ::rainlight::linlog::Consistent {record source} {
    variable low
    set devices {}
    foreach key {m1 m2 m3 m4} {
        lappend devices $key [model $record $key] [dict get $record $key w] [dict get $record $key l] \
            [dict get $record $key nf] $key.w $key.l
    }
    if {[dict get $record gate mode] eq "replica"} {
        set gate [dict get $record gate]
        lappend devices gate [model $record replica] [dict get $gate w] [dict get $gate l] [dict get $gate nf] gate.w gate.l
        lappend devices gate nfet_01v8 [dict get $gate shift_w] [dict get $gate shift_l] 1 gate.shift_w gate.shift_l
    }
    foreach {key model w l nf wkey lkey} $devices {
        lassign [dict get $rainlight::schematic::bins $model l] least most
        if {$l < $least || $l > $most} {
            Fail $source "key $lkey is $l um; sky130_fd_pr__$model is modelled from $least to $most um"
        }
        set finger [expr {double($w) / $nf}]
        lassign [dict get $rainlight::schematic::bins $model finger] least most
        if {$finger < $least || $finger > $most} {
            Fail $source "key $wkey is $w um over $nf fingers;\
                sky130_fd_pr__$model is modelled from $least to $most um a finger"
        }
    }
    foreach {key value} [list reset.vrst [Get $record reset vrst] gate.vm [Get $record gate vm] \
            gate.source_v [Get $record gate source_v]] {
        if {$value ne "" && $value >= $low} {
            Fail $source "key $key is $value V, not below the lowest supply of $low V"
        }
    }
    if {[dict get $record readout signal] eq "cds"} {
        set frame [expr {[dict get $record frame reset_us] + [dict get $record frame integration_us]}]
        if {[dict get $record readout sample_us] >= $frame} {
            Fail $source "key readout.sample_us is [dict get $record readout sample_us] us, past the\
                frame's end at [format %g $frame] us"
        }
    }
}

proc ::rainlight::linlog::Get {record group field} {
    expr {[dict exists $record $group $field] ? [dict get $record $group $field] : ""}
}

proc ::rainlight::linlog::read {path} {
    if {![file readable $path]} {
        error "$path: linear-log record not found"
    }
    set channel [open $path]
    set text [::read $channel]
    close $channel
    parse $text $path
}

# The kit's model of a device of the record
proc ::rainlight::linlog::model {record key} {
    variable models
    switch -- $key {
        m1 - replica {return [dict get $models [dict get $record m1 kind]]}
        m4 {return nfet_01v8}
        default {return nfet_03v3_nvt}
    }
}

# The pixel

# One transistor with the diffusions the kit's xschem symbols give a single stripe of nf fingers
proc ::rainlight::linlog::device {name nets model w l nf} {
    set finger [expr {double($w) / $nf}]
    set ends [expr {$nf % 2 ? ($nf + 1) / 2 : $nf / 2 + 1}]
    set inner [expr {$nf % 2 ? ($nf + 1) / 2 : $nf / 2}]
    set ad [expr {$inner * $finger * 0.29}]
    set as [expr {$ends * $finger * 0.29}]
    set pd [expr {2 * $inner * ($finger + 0.29)}]
    set ps [expr {2 * $ends * ($finger + 0.29)}]
    format "%s %s sky130_fd_pr__%s w=%s l=%s nf=%d ad=%.6g as=%.6g pd=%.6g ps=%.6g" \
        $name [join $nets] $model $w $l $nf $ad $as $pd $ps
}

proc ::rainlight::linlog::transistor {record key name nets} {
    device $name $nets [model $record $key] [dict get $record $key w] [dict get $record $key l] [dict get $record $key nf]
}

# Ports VDD VSS RST VRST PD SEL COL. M1's drain is VRST, which a soft-reset bench ties to VDD.
proc ::rainlight::linlog::subckt {record} {
    set d1 [dict get $record d1]
    set text ".subckt rl_ll_pixel VDD VSS RST VRST PD SEL COL\n"
    append text [format "xd1 VSS PD sky130_fd_pr__diode_pw2nd_05v5 area=%.6g perim=%.6g\n" \
        [dict get $d1 area] [dict get $d1 perimeter]]
    append text [transistor $record m1 xm1 {VRST RST PD VSS}] \n
    append text [transistor $record m2 xm2 {VDD PD FS VSS}] \n
    append text [transistor $record m3 xm3 {FS SEL COL VSS}] \n
    append text ".ends rl_ll_pixel\n"
    return $text
}

# The xschem views of rl_ll_pixel
proc ::rainlight::linlog::schematic {record source} {
    namespace upvar ::rainlight::schematic labels labels
    set labels 0
    set text [rainlight::schematic::header $source linlog-views]
    append text "G {}\nK {}\nV {}\nS {}\nE {}\n"
    append text [rainlight::schematic::ports [rainlight::schematic::cell_ports rl_ll_pixel]]

    set d1 [dict get $record d1]
    append text [rainlight::schematic::place sky130_fd_pr/diode.sym 0 0 0 [list name D1 model diode_pw2nd_05v5 \
        area [rainlight::schematic::number [dict get $d1 area]] \
        perim [rainlight::schematic::number [dict get $d1 perimeter]] spiceprefix X]]
    append text [rainlight::schematic::label 0 30 1 VSS]
    append text [rainlight::schematic::label 0 -30 1 PD]
    set x 200
    foreach {key name nets} {m1 M1 {VRST RST PD VSS} m2 M2 {VDD PD FS VSS} m3 M3 {FS SEL COL VSS}} {
        set model [model $record $key]
        set sizes [dict get $record $key]
        append text [rainlight::schematic::place sky130_fd_pr/$model.sym $x 0 0 [list name $name \
            L [rainlight::schematic::number [dict get $sizes l]] W [rainlight::schematic::number [dict get $sizes w]] \
            nf [dict get $sizes nf] mult 1 model $model spiceprefix X]]
        lassign $nets drain gate source body
        append text [rainlight::schematic::label [expr {$x + 20}] -30 1 $drain]
        append text [rainlight::schematic::label [expr {$x - 20}] 0 0 $gate]
        append text [rainlight::schematic::label [expr {$x + 20}] 30 1 $source]
        append text [rainlight::schematic::label [expr {$x + 20}] 0 1 $body]
        incr x 200
    }
    return $text
}

# Views written into folder, all made before any is written
proc ::rainlight::linlog::views {path folder} {
    set record [read $path]
    set source [rainlight::schematic::source_name $path]
    rainlight::schematic::write_views $folder [dict create rl_ll_pixel.sch [schematic $record $source] \
        rl_ll_pixel.sym [rainlight::schematic::symbol rl_ll_pixel $source linlog-views]]
}

# Benches

proc ::rainlight::linlog::period {record} {
    expr {([dict get $record frame reset_us] + [dict get $record frame integration_us]) * 1e-6}
}

# Photocurrents of the frame bench, ascending, dark first
proc ::rainlight::linlog::currents {} {
    variable dark
    variable grid_base
    variable grid_last
    set list [list $dark]
    for {set k 0} {$k <= $grid_last} {incr k} {
        lappend list [format %.6g [expr {$grid_base * 10 ** ($k / 4.0)}]]
        if {$k == 1} {
            lappend list 2e-12
        }
    }
    return $list
}

# RST's control, 1 during each frame's reset and 0 through its integration
proc ::rainlight::linlog::control {record frames} {
    variable edge
    set period [period $record]
    set reset [expr {[dict get $record frame reset_us] * 1e-6}]
    set points {0 1}
    for {set frame 0} {$frame < $frames} {incr frame} {
        set start [expr {$frame * $period}]
        if {$frame > 0} {
            lappend points [format %.9g $start] 0 [format %.9g [expr {$start + $edge}]] 1
        }
        lappend points [format %.9g [expr {$start + $reset}]] 1 [format %.9g [expr {$start + $reset + $edge}]] 0
    }
    return "vctl ctl 0 pwl([join $points])\n"
}

# Supply, reset line, gate bias and RST, and the column source's reference
proc ::rainlight::linlog::sources {record vdd} {
    set text "vdd vdd 0 $vdd\nvsel sel 0 $vdd\n"
    if {[dict get $record reset drain] eq "line"} {
        append text "vrst vrst 0 [dict get $record reset vrst]\n"
    } else {
        append text "vrst vrst vdd 0\n"
    }
    if {[dict get $record gate mode] eq "fixed"} {
        append text "vvm vm 0 [dict get $record gate vm]\n"
    } else {
        # The replica of M1 sets VM: its source on VLOW and gate on VM, its drain fed the record's
        # current. A native gate sits below its source at a few pA, so the replica cannot be
        # diode-connected; the level shifter (an nfet follower from the drain down to VM, on its own
        # sink) closes the loop instead.
        append text "vlow vlow 0 [dict get $record gate source_v]\n"
        append text "irep vdd rep [dict get $record gate current_pa]p\n"
        append text [device xreplica {rep vm vlow 0} [model $record replica] [dict get $record gate w] \
            [dict get $record gate l] [dict get $record gate nf]] \n
        append text [device xshift {vdd rep vm 0} nfet_01v8 [dict get $record gate shift_w] \
            [dict get $record gate shift_l] 1] \n
        append text "ishift vm 0 [dict get $record gate shift_current_na]n\n"
    }
    # The row driver outside the tile, which takes RST between VM and VDD
    append text "brst rst 0 v = v(vm) + (v(vdd) - v(vm)) * v(ctl)\n"
    append text "iref vdd nb [dict get $record column current_na]n\n"
    append text [transistor $record m4 xref {nb nb 0 0}] \n
    return $text
}

# One pixel on its own column, with its column source and load
proc ::rainlight::linlog::column {record index photocurrent} {
    set text "xpix$index vdd 0 rst vrst pd$index sel col$index rl_ll_pixel\n"
    append text "iph$index pd$index 0 $photocurrent\n"
    append text [transistor $record m4 xm4_$index [list col$index nb 0 0]] \n
    append text "ccol$index col$index 0 [dict get $record column cap_pf]p\n"
    return $text
}

proc ::rainlight::linlog::header {title record process temperature {section ""}} {
    set deck [rainlight::tables::header $title $process $temperature $section]
    append deck "\n[subckt $record]\n"
    return $deck
}

# The sampling instants of frame (counted from 1): end of integration, and the cds sample
proc ::rainlight::linlog::instants {record frame} {
    set period [period $record]
    set result [dict create end [expr {$frame * $period}]]
    if {[dict get $record readout signal] eq "cds"} {
        dict set result sample [expr {($frame - 1) * $period + [dict get $record readout sample_us] * 1e-6}]
    }
    return $result
}

# Measurements of COL at a frame's instants, printed as NAME = VALUE
proc ::rainlight::linlog::measures {record frame columns suffix} {
    set text ""
    dict for {kind time} [instants $record $frame] {
        foreach index $columns {
            set name ${kind}${suffix}_$index
            append text "meas tran $name find v(col$index) at=[format %.9g $time]\n"
            append text "echo \"$name = \$&$name\"\n"
        }
    }
    return $text
}

# The names that measures prints, for the run's check
proc ::rainlight::linlog::names {record frame columns suffix} {
    set list {}
    foreach kind [dict keys [instants $record $frame]] {
        foreach index $columns {
            lappend list ${kind}${suffix}_$index
        }
    }
    return $list
}

proc ::rainlight::linlog::frame_names {record} {
    names $record 2 [lsearch -all [currents] *] ""
}

proc ::rainlight::linlog::lag_names {record} {
    variable lag_reads
    set list {}
    foreach frame $lag_reads {
        lappend list {*}[names $record $frame {0 1 2 3} _f$frame]
    }
    return $list
}

proc ::rainlight::linlog::mc_names {record count {first 0}} {
    variable samples
    set columns {}
    for {set index 0} {$index < $samples} {incr index} {
        lappend columns $index
    }
    set list {}
    for {set step $first} {$step < $first + $count} {incr step} {
        lappend list {*}[names $record 2 $columns _p$step]
    }
    return $list
}

proc ::rainlight::linlog::transient {record frames} {
    variable max_step
    format "tran 10n %.9g 0 %g\n" [expr {$frames * [period $record]}] $max_step
}

# Frame bench: one pixel a column at each photocurrent, two identical frames, the second read
proc ::rainlight::linlog::frame_deck {record process temperature vdd {label ""}} {
    set deck [header "rainlight linlog frame $label [rainlight::tables::corner_name $process $temperature] $vdd V" \
        $record $process $temperature]
    append deck [sources $record $vdd] [control $record 2]
    set index 0
    foreach current [currents] {
        append deck [column $record $index $current]
        incr index
    }
    append deck "\n.control\nset num_threads=1\n" [transient $record 2]
    append deck [measures $record 2 [lsearch -all [currents] *] ""]
    append deck ".endc\n.end\n"
    return $deck
}

# Lag bench: dark, 1 pA and 10 pA throughout, and 10 pA after bright frames, read at several frames
proc ::rainlight::linlog::lag_deck {record process temperature vdd {label ""}} {
    variable lag_frames
    variable bright_frames
    variable bright_current
    variable lag_current
    variable drift_current
    variable lag_reads
    variable edge
    set deck [header "rainlight linlog lag $label [rainlight::tables::corner_name $process $temperature] $vdd V" \
        $record $process $temperature]
    append deck [sources $record $vdd] [control $record $lag_frames]
    append deck [column $record 0 0]
    append deck [column $record 1 $drift_current]
    append deck [column $record 2 $lag_current]
    # The bright history ends at the start of a frame, inside its reset
    set switch [expr {$bright_frames * [period $record]}]
    set bright "pwl(0 $bright_current [format %.9g $switch] $bright_current [format %.9g [expr {$switch + $edge}]] $lag_current)"
    append deck [column $record 3 $bright]
    append deck "\n.control\nset num_threads=1\n" [transient $record $lag_frames]
    foreach frame $lag_reads {
        append deck [measures $record $frame {0 1 2 3} _f$frame]
    }
    append deck ".endc\n.end\n"
    return $deck
}

# Monte Carlo: samples pixels, each on its own column, all fed one photocurrent that the control
# steps through the given list; the kit's mismatch with a fixed seed
# step names the first photocurrent's measurements (_pSTEP); decks of one seed and netlist draw
# the same mismatch, so a long list of photocurrents can be split among decks.
proc ::rainlight::linlog::mc_deck {record process temperature vdd photocurrents {label ""} {seed ""} {step 0}} {
    variable samples
    if {$seed eq ""} {
        set seed $rainlight::linlog::seed
    }
    set deck [header "rainlight linlog mc $label [rainlight::tables::corner_name $process $temperature] $vdd V, seed $seed" \
        $record $process $temperature _mm]
    append deck ".option seed=$seed\n"
    append deck [sources $record $vdd] [control $record 2]
    append deck "iphoto 0 photo 0\nvphoto photo 0 0\n"
    for {set index 0} {$index < $samples} {incr index} {
        append deck "xpix$index vdd 0 rst vrst pd$index sel col$index rl_ll_pixel\n"
        append deck "fph$index pd$index 0 vphoto 1\n"
        append deck [transistor $record m4 xm4_$index [list col$index nb 0 0]] \n
        append deck "ccol$index col$index 0 [dict get $record column cap_pf]p\n"
    }
    append deck "\n.control\nset num_threads=1\n"
    set columns {}
    for {set index 0} {$index < $samples} {incr index} {
        lappend columns $index
    }
    foreach current $photocurrents {
        append deck "alter iphoto dc = $current\n" [transient $record 2]
        append deck [measures $record 2 $columns _p$step]
        append deck "destroy\n"
        incr step
    }
    append deck ".endc\n.end\n"
    return $deck
}

# Figures

# Signal of each column, in V, from a bench's printed values: the dark column's end sample less
# the column's (dark readout), or the cds sample less the end sample, less the dark column's own
proc ::rainlight::linlog::signals {record values count {suffix ""} {dark 0}} {
    set raw [signals_raw $record $values $count $suffix]
    set reference [lindex $raw $dark]
    lmap value $raw {expr {$value - $reference}}
}

proc ::rainlight::linlog::Value {values name} {
    if {![dict exists $values $name]} {
        error "no value for $name"
    }
    set value [dict get $values $name]
    if {![rainlight::ngspice::number? $value]} {
        error "$name is '$value', not a number"
    }
    return $value
}

# Photocurrents (A) and signals (V) must pair, with the currents positive and rising
proc ::rainlight::linlog::Curve {currents signals} {
    if {[llength $currents] != [llength $signals] || [llength $currents] < 2} {
        error "a curve needs at least two photocurrents, each with one signal ([llength $currents] and [llength $signals] given)"
    }
    set last 0
    foreach current $currents signal $signals {
        if {![rainlight::ngspice::number? $current] || ![rainlight::ngspice::number? $signal]} {
            error "photocurrent '$current' or signal '$signal' is not a number"
        }
        if {!($current > $last)} {
            error "photocurrents must be positive and rising, not [format %g $last] then [format %g $current] A"
        }
        set last $current
    }
}

# Linear interpolation in log photocurrent between two points, at the log fraction t
proc ::rainlight::linlog::Between {low high t} {
    expr {$low + $t * ($high - $low)}
}

# The knee: where the signal first departs 5 % from the line through the origin fitted by least
# squares to the points at 1 and 2 pA, the departure interpolated linearly in log photocurrent
# between neighbouring points. Returns knee (A) and swing (V, the signal interpolated there).
proc ::rainlight::linlog::knee {currents signals {departure 0.05} {fit {1e-12 2e-12}}} {
    Curve $currents $signals
    set sum_xy 0.0
    set sum_xx 0.0
    foreach point $fit {
        set index [lsearch -real -exact $currents $point]
        if {$index < 0} {
            error "no signal at [format %g $point] A for the knee's fit"
        }
        set sum_xy [expr {$sum_xy + $point * [lindex $signals $index]}]
        set sum_xx [expr {$sum_xx + $point * $point}]
    }
    set gain [expr {$sum_xy / $sum_xx}]
    if {!($gain > 0)} {
        error [format "the signal does not rise with light at the fit (%.4g V/A)" $gain]
    }
    set previous ""
    foreach current $currents signal $signals {
        set off [expr {abs($signal / ($gain * $current) - 1.0)}]
        if {$off > $departure} {
            if {$previous eq ""} {
                error [format "the signal departs %.1f %% from the fitted line at the first photocurrent, %g A" \
                    [expr {100 * $off}] $current]
            }
            lassign $previous low_current low_signal low_off
            set t [expr {($departure - $low_off) / ($off - $low_off)}]
            set knee [expr {10 ** [Between [expr {log10($low_current)}] [expr {log10($current)}] $t]}]
            return [dict create knee $knee swing [Between $low_signal $signal $t] gain $gain]
        }
        set previous [list $current $signal $off]
    }
    error [format "the signal stays within %g %% of the fitted line up to %g A: no knee" [expr {100 * $departure}] $current]
}

# Secants in V a decade over the points from `from` to `to` A: each neighbouring pair
# (span ""), or each point to the one a decade above (span decade). Returns the least with its
# lower photocurrent, and the list.
proc ::rainlight::linlog::secants {currents signals from to {span ""}} {
    Curve $currents $signals
    set chosen {}
    foreach current $currents signal $signals {
        if {$current >= $from * (1 - 1e-9) && $current <= $to * (1 + 1e-9)} {
            lappend chosen [list $current $signal]
        }
    }
    set list {}
    for {set index 0} {$index < [llength $chosen]} {incr index} {
        lassign [lindex $chosen $index] current signal
        set partner ""
        if {$span eq "decade"} {
            foreach point $chosen {
                if {abs(double([lindex $point 0]) / ($current * 10.0) - 1) < 1e-6} {
                    set partner $point
                }
            }
        } elseif {$index + 1 < [llength $chosen]} {
            set partner [lindex $chosen $index+1]
        }
        if {$partner eq ""} continue
        lassign $partner other value
        lappend list $current [expr {($value - $signal) / log10(double($other) / $current)}]
    }
    if {![llength $list]} {
        error [format "no secant between %g and %g A" $from $to]
    }
    set least ""
    foreach {current secant} $list {
        if {$least eq "" || $secant < [lindex $least 1]} {
            set least [list $current $secant]
        }
    }
    dict create least [lindex $least 1] at [lindex $least 0] list $list
}

# Every frame-bench figure from the bench's printed values
proc ::rainlight::linlog::figures {record values} {
    set currents [currents]
    set signals [signals $record $values [llength $currents]]
    set lit [lrange $currents 1 end]
    set curve [lrange $signals 1 end]
    set result {}
    if {[catch {knee $lit $curve} knee]} {
        dict set result knee_pa ""
        dict set result swing_mv ""
        dict set result knee_note $knee
    } else {
        dict set result knee_pa [expr {[dict get $knee knee] * 1e12}]
        dict set result swing_mv [expr {[dict get $knee swing] * 1e3}]
        dict set result gain_mv_pa [expr {[dict get $knee gain] * 1e-9}]
    }
    set decade [secants $lit $curve 1e-9 1e-6 decade]
    dict set result decade_mv [expr {[dict get $decade least] * 1e3}]
    dict set result decade_at [dict get $decade at]
    set quarter [secants $lit $curve 2e-12 1e-6]
    dict set result quarter_mv [expr {[dict get $quarter least] * 1e3}]
    dict set result quarter_at [dict get $quarter at]
    foreach {label current} {1n 1e-9 10n 1e-8 1u 1e-6} {
        dict set result signal_$label [expr {1e3 * [lindex $curve [lsearch -exact -real $lit $current]]}]
    }
    dict set result col_1u_mv [expr {1e3 * [Value $values end_[expr {[llength $currents] - 1}]]}]
    dict set result col_dark_mv [expr {1e3 * [Value $values end_0]}]
    dict set result signals $signals
    return $result
}

# Lag bench figures: the 1 pA signal at each frame read, its drift from frame 2, and the lag of
# the 10 pA signal after the bright frames against the same signal with a dark history
proc ::rainlight::linlog::lag_figures {record values} {
    variable lag_reads
    variable bright_frames
    set result {}
    set drift 0.0
    foreach frame $lag_reads {
        lassign [signals $record $values 4 _f$frame] dark one ten bright
        dict set result signal_1p_f$frame [expr {1e3 * $one}]
        if {$frame == [lindex $lag_reads 0]} {
            set first $one
        }
        set drift [expr {max($drift, abs($one - $first))}]
        if {$frame == $bright_frames + 1} {
            dict set result lag_mv [expr {1e3 * abs($bright - $ten)}]
        }
    }
    dict set result drift_mv [expr {1e3 * $drift}]
    if {![dict exists $result lag_mv]} {
        error "the lag bench reads no frame right after its bright frames"
    }
    return $result
}

proc ::rainlight::linlog::mean {values} {
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

proc ::rainlight::linlog::sigma {values} {
    if {[llength $values] < 2} {
        error "a spread needs at least two samples"
    }
    set mean [mean $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    expr {sqrt($sum / ([llength $values] - 1))}
}

# The offset at 100 nA in decades: the spread of the samples' raw signals there (no dark frame
# subtracted) over their mean local slope, a quarter decade either side
proc ::rainlight::linlog::offset {record values samples} {
    set below [signals_raw $record $values $samples _p0]
    set centre [signals_raw $record $values $samples _p1]
    set above [signals_raw $record $values $samples _p2]
    set slopes [lmap low $below high $above {expr {($high - $low) / 0.5}}]
    set slope [mean $slopes]
    if {!($slope > 0)} {
        error [format "the signal does not rise with light at 100 nA (%.4g V a decade)" $slope]
    }
    dict create sigma_mv [expr {1e3 * [sigma $centre]}] slope_mv [expr {1e3 * $slope}] \
        offset_dec [expr {[sigma $centre] / $slope}]
}

# Raw signals of every sample at one photocurrent step: against 0 V (dark), or cds less end
proc ::rainlight::linlog::signals_raw {record values samples suffix} {
    set result {}
    for {set index 0} {$index < $samples} {incr index} {
        set end [Value $values end${suffix}_$index]
        if {[dict get $record readout signal] eq "cds"} {
            lappend result [expr {[Value $values sample${suffix}_$index] - $end}]
        } else {
            lappend result [expr {-$end}]
        }
    }
    return $result
}

# Whether a figure holds its proposed limit
proc ::rainlight::linlog::holds {name value} {
    variable proposed
    if {![dict exists $proposed $name]} {
        error "no proposed limit for $name"
    }
    lassign [dict get $proposed $name] sense bound
    if {$value eq "" || ![string is double -strict $value]} {
        return 0
    }
    expr {$sense eq "min" ? $value >= $bound : $value <= $bound}
}

# Yield at low supply: each sample's own curve (its dark step subtracted), judged on the kept
# figures. Returns the count kept, the count, and each sample's figures.
proc ::rainlight::linlog::yield {record values samples} {
    variable kept
    set currents [currents]
    set lit [lrange $currents 1 end]
    set steps {}
    for {set step 0} {$step < [llength $currents]} {incr step} {
        lappend steps [signals_raw $record $values $samples _p$step]
    }
    set rows {}
    set count 0
    for {set index 0} {$index < $samples} {incr index} {
        set curve [lmap step $steps {lindex $step $index}]
        set curve [lmap value $curve {expr {$value - [lindex $curve 0]}}]
        set figures [sample_figures $lit [lrange $curve 1 end]]
        set good 1
        foreach name $kept {
            if {![holds $name [dict get $figures $name]]} {
                set good 0
            }
        }
        incr count $good
        lappend rows [dict set figures keeps $good]
    }
    dict create kept $count samples $samples rows $rows
}

proc ::rainlight::linlog::sample_figures {lit curve} {
    set result [dict create knee_pa "" swing_mv ""]
    if {![catch {knee $lit $curve} knee]} {
        dict set result knee_pa [expr {[dict get $knee knee] * 1e12}]
        dict set result swing_mv [expr {[dict get $knee swing] * 1e3}]
    }
    dict set result decade_mv [expr {1e3 * [dict get [secants $lit $curve 1e-9 1e-6 decade] least]}]
    dict set result quarter_mv [expr {1e3 * [dict get [secants $lit $curve 2e-12 1e-6] least]}]
    return $result
}

# Hand calculation of the linear gain and the log secant

# An op of one pixel with PD held at pd and RST at VM, printing M2's capacitances, FS and COL
proc ::rainlight::linlog::hand_deck {record process temperature vdd pd} {
    set deck [header "rainlight linlog hand [rainlight::tables::corner_name $process $temperature] $vdd V" \
        $record $process $temperature]
    append deck [sources $record $vdd] "vctl ctl 0 0\n"
    append deck [column $record 0 0]
    append deck "vpd pd0 0 $pd\n"
    append deck "\n.control\nset num_threads=1\nop\n"
    foreach quantity {cgg cgs} {
        append deck "let m2_$quantity = @m.xpix0.xm2.msky130_fd_pr__nfet_03v3_nvt\[$quantity\]\n"
        append deck "echo \"m2_$quantity = \$&m2_$quantity\"\n"
    }
    append deck "let fs = v(xpix0.fs)\necho \"fs = \$&fs\"\nlet col = v(col0)\necho \"col = \$&col\"\n"
    append deck ".endc\n.end\n"
    return $deck
}

# PD's capacitance: D1 and M1's source from the photodiode's junction table (by area and
# perimeter), the gate overlaps of M1 to RST and of M2 to VDD whole and to FS bootstrapped, and
# M2's intrinsic gate charge (cgg less the follower's share of cgs, from the op). With the
# follower's gain from the tables it gives the linear gain in mV/pA and the log secant in mV/dec.
proc ::rainlight::linlog::hand {record process temperature vdd pd values} {
    variable overlap
    if {[dict get $record m1 kind] ne "native"} {
        error "the hand calculation takes the native card's overlaps, and M1 is [dict get $record m1 kind]"
    }
    set d1 [rainlight::predict::junction diode_pw2nd_05v5 [dict get $record d1 area] \
        [dict get $record d1 perimeter] $pd $process $temperature]
    set m1 [dict get $record m1]
    set finger [expr {double([dict get $m1 w]) / [dict get $m1 nf]}]
    set ends [expr {[dict get $m1 nf] % 2 ? ([dict get $m1 nf] + 1) / 2 : [dict get $m1 nf] / 2 + 1}]
    set source [rainlight::predict::junction diode_pw2nd_05v5 [expr {$ends * $finger * 0.29}] \
        [expr {2 * $ends * ($finger + 0.29)}] $pd $process $temperature]
    set fs [Value $values fs]
    set current [expr {[dict get $record column current_na] * 1e-9}]
    set m2 [rainlight::predict::device nfet_03v3_nvt [dict get $record m2 w] [dict get $record m2 l] $current \
        $process $temperature [expr {$vdd - $fs}] $fs [dict get $record m2 nf] 0]
    set gain [expr {[dict get $m2 gm] / ([dict get $m2 gm] + [dict get $m2 gmb] + [dict get $m2 gds])}]
    set overlaps [expr {$overlap * ([dict get $record m1 w] + [dict get $record m2 w] * (2 - $gain))}]
    set intrinsic [expr {[Value $values m2_cgg] + $gain * [Value $values m2_cgs]}]
    set cap [expr {[dict get $d1 cap] + [dict get $source cap] + $overlaps + $intrinsic}]
    set time [expr {[dict get $record frame integration_us] * 1e-6 - $rainlight::linlog::edge}]
    set thermal [expr {1.380649e-23 * ($temperature + 273.15) / 1.602176634e-19}]
    dict create d1_ff [expr {1e15 * [dict get $d1 cap]}] m1_source_ff [expr {1e15 * [dict get $source cap]}] \
        overlaps_ff [expr {1e15 * $overlaps}] m2_intrinsic_ff [expr {1e15 * $intrinsic}] cap_ff [expr {1e15 * $cap}] \
        follower_gain $gain gain_mv_pa [expr {1e3 * $gain * $time * 1e-12 / $cap}] \
        secant_mv [expr {1e3 * $thermal * log(10) * $gain}]
}

# The hand calculation at tt 27 C against the frame bench's figures there: the linear gain with
# PD 15 mV under VRST, within the fit's points, and the log secant from 1 to 10 nA with the
# follower at the PD that COL reads at 3.16 nA
proc ::rainlight::linlog::hand_check {record frame folder} {
    set vdd 1.2
    set top [dict get $record reset vrst]
    if {[dict get $record reset drain] eq "supply"} {
        set top $vdd
    }
    set linear_pd [expr {$top - 0.015}]
    set names {m2_cgg m2_cgs fs col}
    set values [rainlight::ngspice::run [file join $folder hand_linear] \
        [hand_deck $record tt 27 $vdd $linear_pd] $names]
    set linear [hand $record tt 27 $vdd $linear_pd $values]

    # COL follows PD with a near-constant drop, so PD at 3.16 nA is COL there plus that drop
    set index [lsearch -exact -real [currents] 3.16228e-09]
    set column [expr {[dict get $frame col_dark_mv] / 1e3 - [lindex [dict get $frame signals] $index]}]
    set log_pd [expr {$column + $linear_pd - [Value $values col]}]
    set values [rainlight::ngspice::run [file join $folder hand_log] [hand_deck $record tt 27 $vdd $log_pd] $names]
    set log [hand $record tt 27 $vdd $log_pd $values]

    dict create linear $linear log $log log_pd $log_pd \
        bench_gain_mv_pa [dict get $frame gain_mv_pa] \
        bench_secant_mv [expr {[dict get $frame signal_10n] - [dict get $frame signal_1n]}]
}

# The study's runs

proc ::rainlight::linlog::conditions {} {
    variable nominal
    variable low
    variable low_supply
    set list {}
    foreach process {tt ss ff sf fs} {
        foreach temperature {-20 27 85} {
            lappend list [list $process $temperature $nominal]
        }
    }
    foreach pair $low_supply {
        lappend list [list {*}$pair $low]
    }
    return $list
}

proc ::rainlight::linlog::label {process temperature vdd} {
    rainlight::check::corner_label $process $temperature $vdd
}

# Runs the frame bench at every condition and the lag bench at tt 27 C and ff 85 C for each
# record, and with mc the Monte Carlo of the offset (tt 27 C) and of the low-supply yield
# (ss -20 C, 1.08 V). Writes NAME.tsv and NAME.signals into out, and returns the figures.
proc ::rainlight::linlog::study {records out parallel {mc {}}} {
    set jobs {}
    set owners {}
    foreach path $records {
        set name [file rootname [file tail $path]]
        set record [read $path]
        dict set loaded $name $record
        foreach condition [conditions] {
            lassign $condition process temperature vdd
            set where [label {*}$condition]
            lappend jobs [dict create folder [file join $out runs $name frame_$where] \
                deck [frame_deck $record $process $temperature $vdd $name] expected [frame_names $record]]
            lappend owners [list $name frame $where]
        }
        foreach condition {{tt 27 1.2} {ff 85 1.2}} {
            set where [label {*}$condition]
            lappend jobs [dict create folder [file join $out runs $name lag_$where] \
                deck [lag_deck $record {*}$condition $name] expected [lag_names $record]]
            lappend owners [list $name lag $where]
        }
        if {$name in $mc} {
            set offset [list [expr {$rainlight::linlog::offset_current / 10 ** 0.25}] \
                $rainlight::linlog::offset_current [expr {$rainlight::linlog::offset_current * 10 ** 0.25}]]
            lappend jobs [dict create folder [file join $out runs $name mc_tt_27] \
                deck [mc_deck $record tt 27 1.2 $offset $name] expected [mc_names $record 3]]
            lappend owners [list $name offset tt_27]
            # The yield's photocurrents in decks of three, which run side by side
            set all [currents]
            for {set first 0} {$first < [llength $all]} {incr first 3} {
                set part [lrange $all $first $first+2]
                lappend jobs [dict create folder [file join $out runs $name mc_ss_m20_1v08_$first] \
                    deck [mc_deck $record ss -20 1.08 $part $name "" $first] \
                    expected [mc_names $record [llength $part] $first]]
                lappend owners [list $name yield ss_m20_1v08]
            }
        }
    }

    set results {}
    set parts {}
    foreach owner $owners values [rainlight::ngspice::run_all $jobs $parallel] {
        lassign $owner name kind where
        set record [dict get $loaded $name]
        switch -- $kind {
            frame {dict set results $name frame $where [figures $record $values]}
            lag {dict set results $name lag $where [lag_figures $record $values]}
            offset {dict set results $name offset [offset $record $values $rainlight::linlog::samples]}
            yield {dict set parts $name [dict merge [expr {[dict exists $parts $name] ? [dict get $parts $name] : {}}] $values]}
        }
    }
    dict for {name values} $parts {
        dict set results $name yield [yield [dict get $loaded $name] $values $rainlight::linlog::samples]
    }
    foreach name $mc {
        if {[dict exists $results $name frame tt_27]} {
            dict set results $name hand [hand_check [dict get $loaded $name] [dict get $results $name frame tt_27] \
                [file join $out runs $name]]
        }
    }
    dict for {name data} $results {
        write_results [file join $out $name] $data
    }
    return $results
}

proc ::rainlight::linlog::write_results {stem data} {
    set names {knee_pa swing_mv gain_mv_pa decade_mv decade_at quarter_mv quarter_at signal_1n signal_10n signal_1u col_1u_mv col_dark_mv}
    set text "condition\t[join $names \t]\n"
    set curves "# condition, then the dark-subtracted signal in mV at [join [currents] {, }] A\n"
    dict for {where figures} [dict get $data frame] {
        set row [list $where]
        foreach name $names {
            set value [expr {[dict exists $figures $name] ? [dict get $figures $name] : ""}]
            lappend row [expr {[string is double -strict $value] && $value ne "" ? [format %.5g $value] : "-"}]
        }
        append text [join $row \t] \n
        append curves "$where [lmap value [dict get $figures signals] {format %.4f [expr {1e3 * $value}]}]\n"
    }
    dict for {where figures} [dict get $data lag] {
        append text "lag $where\t[join [lmap {key value} $figures {format "%s %.4g" $key $value}] \t]\n"
    }
    if {[dict exists $data offset]} {
        append text "offset tt_27\t[join [lmap {key value} [dict get $data offset] {format "%s %.4g" $key $value}] \t]\n"
    }
    if {[dict exists $data yield]} {
        set yield [dict get $data yield]
        append text "yield ss_m20_1v08\tkept [dict get $yield kept] of [dict get $yield samples]\n"
        foreach row [dict get $yield rows] {
            append text "sample\t[join [lmap {key value} $row {format "%s %s" $key [expr {$value eq "" ? "-" : [format %.4g $value]}]}] \t]\n"
        }
    }
    if {[dict exists $data hand]} {
        set hand [dict get $data hand]
        foreach part {linear log} {
            append text "hand $part\t[join [lmap {key value} [dict get $hand $part] {format "%s %.4g" $key $value}] \t]\n"
        }
        append text [format "hand against bench\tgain %.3f mV/pA by hand, %.3f on the bench\tsecant %.2f mV/dec by hand (PD %.3f V), %.2f on the bench\n" \
            [dict get $hand linear gain_mv_pa] [dict get $hand bench_gain_mv_pa] [dict get $hand log secant_mv] \
            [dict get $hand log_pd] [dict get $hand bench_secant_mv]]
    }
    foreach {suffix content} [list .tsv $text .signals $curves] {
        set channel [open $stem$suffix w]
        puts -nonewline $channel $content
        close $channel
    }
}

# One line a record of the study's results in folder: each frame figure's worst over the
# conditions with its condition, the conditions without a knee, and the lag bench's figures
proc ::rainlight::linlog::summary {folder} {
    variable proposed
    set lines {}
    set header "| Record | knee_pa | swing_mv | decade_mv | quarter_mv | COL at 1 uA (mV) | lag, drift (mV) |"
    lappend lines $header "|---|---|---|---|---|---|---|"
    foreach path [lsort [glob -nocomplain -directory $folder *.tsv]] {
        set channel [open $path]
        set rows [split [string trim [::read $channel]] \n]
        close $channel
        set names [lrange [split [lindex $rows 0] \t] 1 end]
        if {[lindex $names 0] ne "knee_pa"} {
            error "$path: not a study table (its header is '[lindex $rows 0]')"
        }
        set worst {}
        set missing {}
        set lag {}
        foreach row [lrange $rows 1 end] {
            set fields [split $row \t]
            set where [lindex $fields 0]
            if {[string match "lag *" $where]} {
                set values [concat {*}[lrange $fields 1 end]]
                lappend lag [format "%.3g, %.3g at %s" [dict get $values lag_mv] [dict get $values drift_mv] [lindex $where 1]]
                continue
            }
            if {[llength $fields] != [llength $names] + 1} continue
            foreach name {knee_pa swing_mv decade_mv quarter_mv col_1u_mv} value [lmap name {knee_pa swing_mv decade_mv quarter_mv col_1u_mv} {
                    lindex $fields [expr {[lsearch -exact $names $name] + 1}]}] {
                if {$value eq "-"} {
                    dict lappend missing $name $where
                    continue
                }
                if {![string is double -strict $value]} {
                    error "$path: $name at $where is '$value', not a number"
                }
                if {![dict exists $worst $name] || $value < [lindex [dict get $worst $name] 0]} {
                    dict set worst $name [list $value $where]
                }
            }
        }
        set cells [list [file rootname [file tail $path]]]
        foreach name {knee_pa swing_mv decade_mv quarter_mv col_1u_mv} {
            set cell [expr {[dict exists $worst $name] ? [format "%.4g at %s" {*}[dict get $worst $name]] : "-"}]
            if {[dict exists $missing $name]} {
                append cell ", none at [llength [dict get $missing $name]] conditions"
            }
            lappend cells $cell
        }
        lappend cells [join $lag "; "]
        lappend lines "| [join $cells { | }] |"
    }
    join $lines \n
}

package provide rainlight::linlog 0.1
