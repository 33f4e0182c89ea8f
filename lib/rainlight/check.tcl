# check-prediction: predicted device figures against direct ngspice runs of sizes no table holds

package require rainlight::ngspice
package require rainlight::tables
package require rainlight::predict
package require rainlight::montecarlo
package require rainlight::sizing

namespace eval ::rainlight::check {
    namespace export read_cases read_listed verdict main

    # Largest relative error of each checked figure. VGS is held to 10 mV for every transistor
    # case, as the project's own bound.
    variable limits {gm 0.10 sigma 0.25 gds 0.25 gm_gds 0.25 leak 0.10 cap 0.10 g 0.25}
    variable vgs_limit 0.010

    # Keys of a case: required ones, optional ones with their defaults, and those that must be
    # positive numbers or numbers of at least 0
    variable kinds {
        transistor {required {device w l id corner temp vds vsb} optional {nf 1 checks {gm sigma}}
                    positive {w l id vds} nonnegative {vsb}}
        junction   {required {device area perim vr corner temp} optional {checks {leak cap}}
                    positive {area vr} nonnegative {perim}}
        source     {required {device as ps w vr corner temp} optional {checks {leak cap}}
                    positive {as ps w vr} nonnegative {}}
    }
    variable seed_base 5000

    # The pixel rows: slope_mid within 10 %, slope_dev within half a point of percentage, the
    # output sigma within 25 % of the tool's own Monte Carlo of 200 pixels. The shipped record is
    # checked at every row; the records of tests/cases/records at the hot corners only, at both
    # supplies.
    variable pixel_limits {slope_mid 0.10 slope_dev 0.5 sigma 0.25}
    variable slope_corners {{tt 27 1.2} {ss -20 1.2} {ff 85 1.2}}
    variable deviation_corners {{ff 85 1.2} {sf 85 1.2} {ff 85 1.08} {sf 85 1.08}}
    variable sigma_corner {tt 27 1.2}
    variable sigma_currents {100p 100e-12 1n 1e-9 100n 100e-9}
    variable pixel_seed 7000
}

# The cases file is Tcl, read in a safe interpreter where only `case NAME {key value ...}` exists
proc ::rainlight::check::read_cases {path} {
    variable cases
    if {![file readable $path]} {
        error "$path: case file not found"
    }
    set cases {}
    set interp [interp create -safe]
    interp alias $interp case {} ::rainlight::check::collect $path
    try {
        $interp invokehidden source $path
    } on error {message} {
        error "$path: $message"
    } finally {
        interp delete $interp
    }
    if {![dict size $cases]} {
        error "$path: no cases"
    }
    return $cases
}

proc ::rainlight::check::kind {device {body {}}} {
    if {$device in $::rainlight::tables::junctions} {
        return junction
    }
    if {$device in $::rainlight::tables::sources && [dict exists $body as]} {
        return source
    }
    if {$device in [dict keys $::rainlight::tables::devices]} {
        return transistor
    }
    error "'$device' is no tabulated device"
}

proc ::rainlight::check::collect {path name body} {
    variable cases
    variable kinds
    variable limits
    if {[dict exists $cases $name]} {
        error "case $name is given twice"
    }
    if {[catch {dict size $body}]} {
        error "case $name is not a list of keys and values"
    }
    if {![dict exists $body device]} {
        error "case $name: missing key 'device'"
    }
    if {[catch {kind [dict get $body device] $body} kind]} {
        error "case $name: key device: $kind"
    }
    set rules [dict get $kinds $kind]
    dict for {key value} $body {
        if {$key ni [dict get $rules required] && ![dict exists $rules optional $key]} {
            error "case $name: unknown key '$key'"
        }
    }
    foreach key [dict get $rules required] {
        if {![dict exists $body $key]} {
            error "case $name: missing key '$key'"
        }
    }
    set case [dict merge [dict get $rules optional] $body]
    dict set case kind $kind

    if {[dict get $case corner] ni $::rainlight::tables::processes} {
        error "case $name: key corner: '[dict get $case corner]' is no corner of the kit"
    }
    if {[dict get $case temp] ni $::rainlight::tables::temperatures} {
        error "case $name: key temp: '[dict get $case temp]' is no tabulated temperature"
    }
    foreach key [dict get $rules positive] {
        set value [dict get $case $key]
        if {![rainlight::ngspice::number? $value] || !($value > 0)} {
            error "case $name: key $key: '$value' is not a positive number"
        }
    }
    foreach key [dict get $rules nonnegative] {
        set value [dict get $case $key]
        if {![rainlight::ngspice::number? $value] || $value < 0} {
            error "case $name: key $key: '$value' is not a number of at least 0"
        }
    }
    if {[dict exists $case nf] && (![string is integer -strict [dict get $case nf]] || [dict get $case nf] < 1)} {
        error "case $name: key nf: '[dict get $case nf]' is not a whole number of fingers"
    }
    foreach figure [dict get $case checks] {
        if {![dict exists $limits $figure]} {
            error "case $name: key checks: unknown figure '$figure'"
        }
        if {$kind eq "source" && $figure ni {leak cap}} {
            error "case $name: key checks: a source junction is checked on leak and cap only, not '$figure'"
        }
    }
    dict set cases $name $case
    return
}

# Misses that signoff/pending lists as brief:prediction:CASE.FIGURE, with their reasons, and
# the sigma trend as sigma_falls when brief:sigma_falls is listed
proc ::rainlight::check::read_listed {path} {
    if {![file readable $path]} {
        error "$path: pending list not found"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set listed {}
    foreach line $lines {
        if {[regexp {^\s*(#|$)} $line]} continue
        set key [lindex [split [string trim $line]] 0]
        if {$key eq "brief:sigma_falls"} {
            dict set listed sigma_falls [string trim [string range [string trim $line] [string length $key] end]]
        } elseif {[regexp {^brief:prediction:(.+)$} $key -> item]} {
            if {![regexp {^[A-Za-z0-9_]+\.[a-z_]+$} $item]} {
                error "$path: row $key does not name CASE.FIGURE"
            }
            dict set listed $item [string trim [string range [string trim $line] [string length $key] end]]
        }
    }
    return $listed
}

# Source at VSB over the body, drain supply VDS above the source, and the gate solved so that
# the drain current equals id: the gate node's only other path is F, which returns ID.
proc ::rainlight::check::op_deck {name case} {
    set device [dict get $case device]
    set sign [rainlight::tables::sign $device]
    set process [dict get $case corner]
    set temperature [dict get $case temp]
    set deck [rainlight::tables::header "rainlight check-prediction $name" $process $temperature]
    append deck "vs s 0 [expr {$sign * [dict get $case vsb]}]\nvd dd s [expr {$sign * [dict get $case vds]}]\n"
    if {$sign > 0} {
        append deck "vm dd d 0\niset 0 g [dict get $case id]\nffb g 0 vm 1\n"
    } else {
        append deck "vm d dd 0\niset g 0 [dict get $case id]\nffb 0 g vm 1\n"
    }
    append deck "x1 d g s 0 sky130_fd_pr__$device w=[dict get $case w] l=[dict get $case l] nf=[dict get $case nf]\n"
    append deck "[rainlight::tables::control]op\nlet vgs = $sign * (v(g) - v(s))\n"
    append deck "let id = abs([rainlight::tables::vector x1 $device id])\n"
    foreach {figure quantity} {gm gm gds gds gmb gmbs} {
        append deck "let $figure = [rainlight::tables::vector x1 $device $quantity]\n"
    }
    foreach figure {vgs id gm gds gmb} {
        append deck "echo \"$figure = \$&$figure\"\n"
    }
    append deck ".endc\n.end\n"
    return $deck
}

proc ::rainlight::check::mismatch_deck {name case seed} {
    set device [dict get $case device]
    set sign [rainlight::tables::sign $device]
    set process [dict get $case corner]
    set temperature [dict get $case temp]
    set w [dict get $case w]
    set l [dict get $case l]
    set deck [rainlight::tables::header "rainlight check-prediction $name, mismatch" $process $temperature _mm]
    append deck ".option seed=$seed\n"
    append deck [rainlight::tables::servo_supplies $sign [expr {[dict get $case id] * $l / $w}] \
        [dict get $case vds] [dict get $case vsb]]
    append deck [rainlight::tables::servo_group c $device $sign $w $l dd s vref [dict get $case nf]]
    append deck "[rainlight::tables::control]set filetype=ascii\nop\nwrite mismatch.raw\n"
    append deck "echo \"instances = $::rainlight::tables::samples\"\n.endc\n.end\n"
    return $deck
}

# One junction at its reverse bias, less the gmin that ngspice puts across it
proc ::rainlight::check::junction_deck {name case} {
    set device [dict get $case device]
    set vr [dict get $case vr]
    set gmin $::rainlight::tables::gmin
    set deck [rainlight::tables::header "rainlight check-prediction $name" [dict get $case corner] [dict get $case temp]]
    append deck "vr c 0 $vr\nx1 0 c sky130_fd_pr__$device area=[dict get $case area] perim=[dict get $case perim]\n"
    append deck "[rainlight::tables::control]op\nlet leak = -i(vr) - $gmin * $vr\n"
    append deck "let g = @d.x1.dsky130_fd_pr__$device\[gd\] - $gmin\nlet cap = @d.x1.dsky130_fd_pr__$device\[cd\]\n"
    foreach figure {leak g cap} {
        append deck "echo \"$figure = \$&$figure\"\n"
    }
    append deck ".endc\n.end\n"
    return $deck
}

# The source junction of a transistor's own card, the device off with source and drain at the
# reverse bias, less the gmin that BSIM4 puts across it
proc ::rainlight::check::source_deck {name case} {
    set device [dict get $case device]
    set sign [rainlight::tables::sign $device]
    set vr [dict get $case vr]
    set gmin $::rainlight::tables::gmin
    set deck [rainlight::tables::header "rainlight check-prediction $name" [dict get $case corner] [dict get $case temp]]
    append deck "vr c 0 [expr {$sign * $vr}]\n"
    append deck "x1 c 0 c 0 sky130_fd_pr__$device w=[dict get $case w] l=$::rainlight::tables::source_length\
        as=[dict get $case as] ps=[dict get $case ps] ad=0 pd=0\n"
    append deck "[rainlight::tables::control]op\n"
    append deck "let leak = [expr {-$sign}] * [rainlight::tables::vector x1 $device ibs] - $gmin * $vr\n"
    append deck "let g = [rainlight::tables::vector x1 $device gbs] - $gmin\n"
    append deck "let cap = [rainlight::tables::vector x1 $device capbs]\n"
    foreach figure {leak g cap} {
        append deck "echo \"$figure = \$&$figure\"\n"
    }
    append deck ".endc\n.end\n"
    return $deck
}

# The servo must have reached the case's current, or the figures belong to another point
proc ::rainlight::check::servo {id folder figures} {
    set reached [dict get $figures id]
    if {abs($reached / $id - 1.0) > 1e-3} {
        error "$folder: the drain carries $reached A, not $id A"
    }
    return $figures
}

# The spread of the gate voltages of the mismatch run
proc ::rainlight::check::spread {folder figures} {
    set path [file join $folder mismatch.raw]
    set raw [rainlight::ngspice::read_raw $path]
    set gates [rainlight::tables::gate_voltages $raw c $path]
    lassign [rainlight::tables::statistics $gates] mean sigma
    dict set figures sigma $sigma
    return $figures
}

# The verdict of a row: a listed miss does not fail, and a listed row that now holds is stale
proc ::rainlight::check::outcome {miss listed} {
    if {$miss} {
        return [expr {$listed ? "MISS listed" : "MISS"}]
    }
    return [expr {$listed ? "STALE" : "ok"}]
}

# The relative error of a prediction and whether it holds: {error verdict}. A figure that the
# case does not check is printed only.
proc ::rainlight::check::verdict {predicted simulated limit listed} {
    if {!($simulated != 0)} {
        error "the simulated value is zero, so no relative error can be taken"
    }
    set error [expr {$predicted / $simulated - 1.0}]
    if {$limit eq ""} {
        return [list $error printed]
    }
    return [list $error [outcome [expr {abs($error) > $limit}] $listed]]
}

# Keeps, for each figure, the error of largest size and its case
proc ::rainlight::check::larger {worst figure error name} {
    if {![dict exists $worst $figure] || abs($error) > abs([lindex [dict get $worst $figure] 0])} {
        dict set worst $figure [list $error $name]
    }
    return $worst
}

proc ::rainlight::check::figures {case predicted simulated} {
    set result {}
    # A source junction's conductance under reverse bias is at the noise of the gmin taken off
    # it (1e-22 S), so only its leakage and capacitance are shown
    if {[dict get $case kind] in {junction source}} {
        set units [expr {[dict get $case kind] eq "source" ? {leak A cap F} : {leak A g S cap F}}]
        foreach {figure unit} $units {
            dict set result $figure [list [dict get $predicted $figure] [dict get $simulated $figure] $unit]
        }
        return $result
    }
    dict set result vgs [list [dict get $predicted vgs] [dict get $simulated vgs] V]
    dict set result gm [list [dict get $predicted gm] [dict get $simulated gm] S]
    dict set result gds [list [dict get $predicted gds] [dict get $simulated gds] S]
    dict set result gm_gds [list [expr {[dict get $predicted gm] / [dict get $predicted gds]}] \
        [expr {[dict get $simulated gm] / [dict get $simulated gds]}] ""]
    dict set result sigma [list [dict get $predicted sigma_vgs] [dict get $simulated sigma] V]
    return $result
}

# The pixel

proc ::rainlight::check::corner_label {process temperature vdd} {
    set label [rainlight::tables::corner_name $process $temperature]
    if {$vdd != 1.2} {
        append label _[string map {. v} $vdd]
    }
    return $label
}

# One selected pixel with its own column source and reference, every device with the junctions
# that the layout draws, at op points on the dc bench's grid, k = 0 to 16. devices, when given,
# stands in for the pixel's and the column's lines, and before is put after the title.
proc ::rainlight::check::pixel_deck {record process temperature vdd {devices ""} {before ""}} {
    set deck [rainlight::tables::header "rainlight check-prediction pixel [corner_label $process $temperature $vdd]" \
        $process $temperature]
    set deck [after_title $deck $before]
    append deck "vdd vdd 0 $vdd\niphoto pd 0 50p\n"
    append deck [expr {$devices eq "" ? [pixel_devices $record] : $devices}]
    append deck [rainlight::tables::control]
    append deck "let k = 0\nwhile k <= $::rainlight::predict::grid_last\n"
    append deck "  alter iphoto dc = $::rainlight::predict::grid_base * 10^(k / 4)\n  op\n"
    append deck "  echo \"col_\$&k = \$&v(col)\"\n  destroy\n  let k = k + 1\nend\n.endc\n.end\n"
    return $deck
}

# The pixel's devices from D1 to the column source and its reference, fed by the column current
proc ::rainlight::check::pixel_devices {record} {
    set pfet [expr {[rainlight::predict::load $record] eq "pfet_01v8_lvt"}]
    set junctions [expr {$pfet ? [option_junctions $record] : [rainlight::geometry::junctions $record]}]

    set deck ""
    set d1 [dict get $junctions d1]
    append deck "xd1 0 pd sky130_fd_pr__diode_pw2nd_05v5 area=[format %.6g [dict get $d1 area]]\
        perim=[format %.6g [dict get $d1 perimeter]]\n"
    if {$pfet} {
        append deck [pfet_load $record]
    } else {
        set finger [rainlight::grid::um [dict get [rainlight::geometry::m1 $record] finger]]
        set index 0
        foreach diffusions [dict get $junctions m1] {
            append deck "xm1_$index vdd vdd pd 0 sky130_fd_pr__nfet_01v8_lvt w=$finger l=[dict get $record m1 l]\
                [diffusions $diffusions]\n"
            incr index
        }
    }
    append deck "xm2 vdd pd fs 0 sky130_fd_pr__nfet_03v3_nvt w=[dict get $record m2 w] l=[dict get $record m2 l]\
        [diffusions [dict get $junctions m2]]\n"
    append deck "xm3 fs vdd col 0 sky130_fd_pr__nfet_03v3_nvt w=[dict get $record m3 w] l=[dict get $record m3 l]\
        [diffusions [dict get $junctions m3]]\n"
    append deck [column_source $record $junctions]
    return $deck
}

# Row isolation of a column of `length` pixels: the selected pixel at `current` on its column
# source, and the others unselected on the same COL, fed from one photocurrent that goes from
# `current` to dark. Prints col_shift_mv, the move of COL between the two, in mV.
proc ::rainlight::check::isolation_deck {record process temperature vdd {length 256} {current 500e-9}} {
    if {![string is integer -strict $length] || $length < 2} {
        error "a column of $length pixels has no unselected pixel"
    }
    set deck [rainlight::tables::header "rainlight isolation [corner_label $process $temperature $vdd]" \
        $process $temperature]
    append deck "vdd vdd 0 $vdd\niphoto pd 0 [format %.6g $current]\n"
    append deck "iother 0 other [format %.6g $current]\nvother other 0 0\nvunselected unselected 0 0\n"
    set devices [pixel_devices $record]
    append deck $devices
    for {set index 1} {$index < $length} {incr index} {
        append deck [unselected $devices _u$index]
        append deck "fother$index pd_u$index 0 vother 1\n"
    }
    append deck [rainlight::tables::control]
    append deck "setplot new\nset figures = \$curplot\nop\nset lit = \$curplot\nalter iother dc = 0\nop\n"
    append deck "set dark = \$curplot\nsetplot \$figures\n"
    append deck "let col_shift_mv = abs({\$dark}.col - {\$lit}.col) * 1000\nlet col_lit = {\$lit}.col\n"
    append deck "echo \"col_shift_mv = \$&col_shift_mv\"\necho \"col_lit = \$&col_lit\"\n.endc\n.end\n"
    return $deck
}

# The hand estimate of col_shift_mv: one unselected pixel with COL held at `col` (the selected
# output), its switch's current with the pixel at `current` and dark, times the count of
# unselected pixels, over the conductance that the selected pixel and the column source show at
# COL (the follower's source conductance through M3, and M4's output conductance)
proc ::rainlight::check::isolation_hand {record process temperature vdd col folder {length 256} {current 500e-9}} {
    set deck [rainlight::tables::header "rainlight isolation hand [corner_label $process $temperature $vdd]" \
        $process $temperature]
    append deck "vdd vdd 0 $vdd\nvcol col 0 [format %.6g $col]\nvunselected unselected 0 0\n"
    append deck "iphoto pd 0 [format %.6g $current]\n"
    append deck [unselected [pixel_devices $record] ""]
    append deck [rainlight::tables::control]
    append deck "setplot new\nset figures = \$curplot\nop\nset lit = \$curplot\nalter iphoto dc = 0\nop\n"
    append deck "set dark = \$curplot\nsetplot \$figures\n"
    append deck "let leak = {\$dark}.vcol#branch - {\$lit}.vcol#branch\n"
    append deck "echo \"leak = \$&leak\"\n.endc\n.end\n"
    set leak [dict get [rainlight::ngspice::run $folder $deck {leak}] leak]

    set point [rainlight::predict::operating_point $record $current $process $temperature $vdd]
    set conductance [expr {[rainlight::predict::follower_output $point] + [dict get $point m4 gds]}]
    dict create leak $leak conductance $conductance \
        col_shift_mv [expr {abs(($length - 1) * $leak / $conductance) * 1000}]
}

# The pixel's own lines of pixel_devices (no column source) with M3's gate on the node
# unselected, and PD, FS and every instance name given the suffix
proc ::rainlight::check::unselected {devices suffix} {
    set lines ""
    foreach line [split [string trimright $devices \n] \n] {
        set words [split $line " "]
        set name [lindex $words 0]
        if {$name in {iref xref xm4}} continue
        set mapped [list $name$suffix]
        foreach word [lrange $words 1 end] {
            lappend mapped [expr {$word in {pd fs} ? "$word$suffix" : $word}]
        }
        if {$name eq "xm3"} {
            lset mapped 2 unselected
        }
        append lines [join $mapped " "]\n
    }
    return $lines
}

# The column source M4 on COL and its reference, fed by the column current
proc ::rainlight::check::column_source {record junctions} {
    set current [dict get $record column current_na]
    set m4 "w=[dict get $record m4 w] l=[dict get $record m4 l] [diffusions [dict get $junctions m4]]"
    return "iref vdd nb ${current}n\nxref nb nb 0 0 sky130_fd_pr__nfet_01v8 $m4\nxm4 col nb 0 0 sky130_fd_pr__nfet_01v8 $m4\n"
}

# A deck with lines put in after its title line
proc ::rainlight::check::after_title {deck lines} {
    if {$lines eq ""} {
        return $deck
    }
    set end [string first \n $deck]
    return "[string range $deck 0 $end]$lines[string range $deck $end+1 end]"
}

# The pfet load option, one instance a finger with source and body at VDD and gate and drain
# on PD. The layout does not draw it, so it gets no as, ad, ps or pd: the card's default of 0,
# as in the tables.
proc ::rainlight::check::pfet_load {record} {
    set nf [dict get $record m1 nf]
    set count [rainlight::grid::count [dict get $record m1 w] m1.w]
    if {$count % $nf} {
        error "m1.w [dict get $record m1 w] in $nf fingers leaves a finger off the 5 nm grid"
    }
    set finger [rainlight::grid::um [expr {$count / $nf}]]
    set lines ""
    for {set index 0} {$index < $nf} {incr index} {
        append lines "xm1_$index pd pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=$finger l=[dict get $record m1 l]\n"
    }
    return $lines
}

# The junctions of a pixel with the pfet load, which the geometry cannot place: D1 as the record
# gives it, and M2, M3 and M4 as one-finger devices drawn between outer stripes, as in the layout
proc ::rainlight::check::option_junctions {record} {
    set outer [rainlight::geometry::outer_stripe]
    set result [dict create d1 [dict create area [dict get $record d1 area] perimeter [dict get $record d1 perimeter]]]
    foreach device {m2 m3 m4} {
        dict set result $device [rainlight::geometry::stripe_junctions \
            [rainlight::grid::count [dict get $record $device w] $device.w] $outer]
    }
    return $result
}

# A device's as, ad, ps and pd for its instance line
proc ::rainlight::check::diffusions {junctions} {
    join [lmap key {as ad ps pd} {format "%s=%.6g" $key [dict get $junctions $key]}]
}

# slope_mid and slope_dev of the COL voltages on the grid, as the dc bench takes them
proc ::rainlight::check::pixel_slopes {folder figures} {
    set outputs {}
    for {set k 0} {$k <= $::rainlight::predict::grid_last} {incr k} {
        lappend outputs [dict get $figures col_$k]
    }
    set secants {}
    foreach low [lrange $outputs 0 end-1] high [lrange $outputs 1 end] {
        lappend secants [expr {4.0 * ($low - $high)}]
    }
    if {[catch {rainlight::predict::deviation $secants} result]} {
        error "$folder: $result"
    }
    lassign $result slope_mid slope_dev
    dict create slope_mid $slope_mid slope_dev $slope_dev
}

# Predicted and simulated figures of the pixel rows, as {row figure predicted simulated unit}.
# others is a dict of name and record, checked at the deviation corners only.
proc ::rainlight::check::pixel_rows {record netlist runs parallel {others {}}} {
    variable slope_corners
    variable deviation_corners
    variable sigma_corner
    variable sigma_currents
    variable pixel_seed

    # What each record is checked at: {prefix record points}
    set plans [list [list pixel $record [lsort -unique [concat $slope_corners $deviation_corners]]]]
    dict for {name other} $others {
        lappend plans [list $name $other $deviation_corners]
    }

    set predicted {}
    foreach plan $plans {
        lassign $plan prefix subject points
        foreach point $points {
            lassign $point process temperature vdd
            if {[catch {rainlight::predict::pixel_slope $subject $process $temperature $vdd} result]} {
                error "record $prefix at [corner_label {*}$point]: $result"
            }
            dict set predicted $prefix $point $result
        }
    }
    lassign $sigma_corner process temperature vdd
    set sigmas {}
    foreach {label current} $sigma_currents {
        dict set sigmas $label [rainlight::predict::pixel_sigma $record $current $process $temperature $vdd]
    }

    set outputs {}
    for {set k 0} {$k <= $::rainlight::predict::grid_last} {incr k} {
        lappend outputs col_$k
    }
    set jobs {}
    foreach plan $plans {
        lassign $plan prefix subject points
        foreach point $points {
            lappend jobs [dict create folder [file join $runs pixel $prefix [corner_label {*}$point]] \
                deck [pixel_deck $subject {*}$point] expected $outputs after ::rainlight::check::pixel_slopes]
        }
    }
    lappend jobs [rainlight::montecarlo::job $record $process $temperature $pixel_seed \
        [file join $runs pixel montecarlo] $vdd $netlist]
    set results [rainlight::ngspice::run_all $jobs $parallel]
    set montecarlo [lindex $results end]

    set rows {}
    set index 0
    foreach plan $plans {
        lassign $plan prefix subject points
        foreach point $points {
            set simulated [lindex $results $index]
            incr index
            set label [corner_label {*}$point]
            foreach figure {slope_mid slope_dev} corners [list $slope_corners $deviation_corners] unit {mV/dec %} {
                if {$point in $corners || $prefix ne "pixel"} {
                    lappend rows [list ${prefix}_$label $figure [dict get $predicted $prefix $point $figure] \
                        [dict get $simulated $figure] $unit]
                }
            }
        }
    }
    foreach {label current} $sigma_currents {
        set direct [dict get $montecarlo $label]
        set prediction [dict get $sigmas $label]
        lappend rows [list sigma_$label sigma [expr {1000 * [dict get $prediction sigma]}] [dict get $direct sigma_mv] mV]
        lappend rows [list sigma_$label decades [dict get $prediction decades] [dict get $direct decades] dec]
    }
    return [dict create rows $rows montecarlo $montecarlo sigmas $sigmas]
}

# The error of one pixel row: slope_dev in points of percentage, the others relative
proc ::rainlight::check::pixel_error {figure predicted simulated} {
    if {$figure eq "slope_dev"} {
        return [expr {$predicted - $simulated}]
    }
    return [lindex [verdict $predicted $simulated "" 0] 0]
}

# The shown error, bound and verdict of one pixel row; decades are printed only
proc ::rainlight::check::pixel_verdict {figure predicted simulated listed} {
    variable pixel_limits
    set error [pixel_error $figure $predicted $simulated]
    if {$figure eq "decades"} {
        return [list [format "%+.1f %%" [expr {100 * $error}]] - printed]
    }
    set limit [dict get $pixel_limits $figure]
    if {$figure eq "slope_dev"} {
        set shown [format "%+.2f pt" $error]
        set bound "$limit pt"
    } else {
        set shown [format "%+.1f %%" [expr {100 * $error}]]
        set bound "[expr {round(100 * $limit)}] %"
    }
    list $shown $bound [outcome [expr {abs($error) > $limit}] $listed]
}

# The simulated sigma in mV must fall from each photocurrent to the next
proc ::rainlight::check::sigma_falls {values} {
    foreach low [lrange $values 0 end-1] high [lrange $values 1 end] {
        if {!($high < $low)} {
            return 0
        }
    }
    return 1
}

# The figures of a case that are held to a bound: VGS for every transistor, and its checks
proc ::rainlight::check::bounded {case} {
    set result [dict get $case checks]
    if {[dict get $case kind] eq "transistor"} {
        lappend result vgs
    }
    return $result
}

# The bound of a figure, or "" where it is printed only
proc ::rainlight::check::bound {case figure} {
    variable limits
    variable vgs_limit
    if {$figure ni [bounded $case]} {
        return ""
    }
    expr {$figure eq "vgs" ? $vgs_limit : [dict get $limits $figure]}
}

# The verdict of a case's figure: VGS by its difference in V, the others relative.
# Returns {error shown verdict}.
proc ::rainlight::check::case_verdict {case figure predicted measured listed} {
    set limit [bound $case $figure]
    if {$figure eq "vgs"} {
        set error [expr {$predicted - $measured}]
        set result [expr {$limit eq "" ? "printed" : [outcome [expr {abs($error) > $limit}] $listed]}]
        return [list $error [format "%+.1f mV" [expr {1000 * $error}]] $result]
    }
    lassign [verdict $predicted $measured $limit $listed] error result
    list $error [format "%+.1f %%" [expr {100 * $error}]] $result
}

# The record of a pixel row named RECORD_CORNER (tt_27, ss_m20, ff_85_1v08), among the names
# given, or "" where it is none of theirs
proc ::rainlight::check::row_owner {row names} {
    if {![regexp {^(.+)_[a-z]+_m?[0-9]+(_[0-9]+v[0-9]+)?$} $row -> owner] || $owner ni $names} {
        return ""
    }
    return $owner
}

# With pixel_only set, only the shipped record's pixel rows run: the cases and the other records
# are read and the pending rows are checked against them, but none of them is simulated.
proc ::rainlight::check::main {path runs pending parallel {sizing ""} {netlist ""} {records {}} {pixel_only 0}} {
    variable limits
    variable seed_base
    set cases [read_cases $path]
    set listed [read_listed $pending]
    if {$pixel_only && $sizing eq ""} {
        error "only the pixel rows were asked for, and no sizing record was given"
    }
    dict for {item reason} $listed {
        lassign [split $item .] name figure
        if {$item eq "sigma_falls"} {
            continue
        }
        if {[dict exists $cases $name]} {
            if {$figure ni [bounded [dict get $cases $name]]} {
                error "$pending: brief:prediction:$item names no checked figure of $path"
            }
        } elseif {$sizing eq ""} {
            error "$pending: brief:prediction:$item names no checked figure of $path"
        }
    }
    if {$parallel eq ""} {
        set parallel [expr {[catch {exec nproc} count] ? 1 : $count}]
    }
    set others {}
    foreach other $records {
        dict set others [file rootname [file tail $other]] [rainlight::sizing::read $other]
    }
    set checked_cases $cases
    if {$pixel_only} {
        set cases {}
        set unchecked [dict keys $others]
        set others {}
    }

    # Predictions first, so that a case or record off the tables stops before any run
    set predictions {}
    dict for {name case} $cases {
        if {[catch {
            switch -- [dict get $case kind] {
                junction {
                    rainlight::predict::junction [dict get $case device] [dict get $case area] [dict get $case perim] \
                        [dict get $case vr] [dict get $case corner] [dict get $case temp]
                }
                source {
                    rainlight::predict::source [dict get $case device] [dict get $case as] [dict get $case ps] \
                        [dict get $case w] [dict get $case vr] [dict get $case corner] [dict get $case temp]
                }
                default {
                    rainlight::predict::device [dict get $case device] [dict get $case w] [dict get $case l] \
                        [dict get $case id] [dict get $case corner] [dict get $case temp] \
                        [dict get $case vds] [dict get $case vsb] [dict get $case nf]
                }
            }
        } result]} {
            error "case $name: $result"
        }
        dict set predictions $name $result
    }

    # The seed follows the case's place in the file
    set jobs {}
    set owners {}
    set index 0
    dict for {name case} $cases {
        switch -- [dict get $case kind] {
            junction {
                lappend jobs [dict create folder [file join $runs $name] deck [junction_deck $name $case] \
                    expected {leak g cap}]
                lappend owners $name
            }
            source {
                lappend jobs [dict create folder [file join $runs $name] deck [source_deck $name $case] \
                    expected {leak g cap}]
                lappend owners $name
            }
            default {
                lappend jobs [dict create folder [file join $runs $name] deck [op_deck $name $case] \
                    expected {vgs id gm gds gmb} after [list ::rainlight::check::servo [dict get $case id]]]
                lappend jobs [dict create folder [file join $runs $name.mismatch] \
                    deck [mismatch_deck $name $case [expr {$seed_base + $index}]] expected {instances} \
                    after ::rainlight::check::spread]
                lappend owners $name $name
            }
        }
        incr index
    }
    set simulations {}
    foreach owner $owners result [rainlight::ngspice::run_all $jobs $parallel] {
        dict set simulations $owner [dict merge [expr {[dict exists $simulations $owner] ? [dict get $simulations $owner] : {}}] $result]
    }

    puts [format "%-14s %-14s %-7s %-12s %-12s %-9s %-6s %s" case device figure predicted simulated error bound verdict]
    set failed 0
    set worst {}
    dict for {name case} $cases {
        set simulated [dict get $simulations $name]
        dict for {figure values} [figures $case [dict get $predictions $name] $simulated] {
            lassign $values predicted measured unit
            set limit [bound $case $figure]
            lassign [case_verdict $case $figure $predicted $measured [dict exists $listed $name.$figure]] error shown result
            if {$limit eq ""} {
                set shown_limit -
            } elseif {$figure eq "vgs"} {
                set shown_limit "[expr {round(1000 * $limit)}] mV"
            } else {
                set shown_limit "[expr {round(100 * $limit)}] %"
            }
            puts [format "%-14s %-14s %-7s %-12.5g %-12.5g %-9s %-6s %s" $name [dict get $case device] \
                $figure $predicted $measured $shown $shown_limit $result]
            if {$result in {MISS STALE}} {
                set failed 1
            }
            if {$limit ne ""} {
                set worst [larger $worst $figure $error $name]
            }
        }
    }
    if {$sizing ne ""} {
        set record [rainlight::sizing::read $sizing]
        set pixel [pixel_rows $record $netlist $runs $parallel $others]
        puts ""
        puts [format "%-16s %-10s %-12s %-12s %-9s %-8s %s" row figure predicted simulated error bound verdict]
        set names {}
        set misses {}
        set largest {}
        foreach row [dict get $pixel rows] {
            lassign $row name figure predicted simulated unit
            lappend names $name.$figure
            lassign [pixel_verdict $figure $predicted $simulated [dict exists $listed $name.$figure]] shown bound result
            puts [format "%-16s %-10s %-12.5g %-12.5g %-9s %-8s %s" $name $figure $predicted $simulated $shown $bound $result]
            if {$result in {MISS STALE}} {
                lappend misses "$result $name.$figure"
                set failed 1
            }
            if {$figure ne "decades"} {
                set largest [larger $largest $figure [pixel_error $figure $predicted $simulated] $name]
            }
        }
        foreach item [dict keys $listed] {
            set row [lindex [split $item .] 0]
            if {$item eq "sigma_falls" || [dict exists $checked_cases $row] || $item in $names} {
                continue
            }
            if {$pixel_only && [row_owner $row $unchecked] ne ""} {
                continue
            }
            error "$pending: brief:prediction:$item names no pixel row"
        }

        # The trend of the simulated sigma over the three photocurrents
        set millivolts [lmap {label current} $::rainlight::check::sigma_currents {
            dict get $pixel montecarlo $label sigma_mv}]
        set decades [lmap {label current} $::rainlight::check::sigma_currents {
            dict get $pixel montecarlo $label decades}]
        set predicted_decades [lmap {label current} $::rainlight::check::sigma_currents {
            dict get $pixel sigmas $label decades}]
        set falls [sigma_falls $millivolts]
        set result [outcome [expr {!$falls}] [dict exists $listed sigma_falls]]
        puts [format "sigma_falls: simulated %s mV at 100 pA, 1 nA and 100 nA: %s" \
            [join [lmap value $millivolts {format %.3f $value}] ", "] $result]
        puts [format "  in decades, simulated %s, predicted %s" [join [lmap value $decades {format %.4f $value}] ", "] \
            [join [lmap value $predicted_decades {format %.4f $value}] ", "]]
        if {$result in {MISS STALE}} {
            lappend misses "$result sigma_falls"
            set failed 1
        }
        foreach miss $misses {
            puts "check-prediction: $miss"
        }
        dict for {figure entry} $largest {
            lassign $entry error name
            if {$figure eq "slope_dev"} {
                puts [format "largest pixel %s error: %+.2f points (%s)" $figure $error $name]
            } else {
                puts [format "largest pixel %s error: %+.1f %% (%s)" $figure [expr {100 * $error}] $name]
            }
        }
    }

    puts ""
    dict for {figure entry} $worst {
        lassign $entry error name
        if {$figure eq "vgs"} {
            puts [format "largest %s error: %+.1f mV (%s)" $figure [expr {1000 * $error}] $name]
        } else {
            puts [format "largest %s error: %+.1f %% (%s)" $figure [expr {100 * $error}] $name]
        }
    }
    dict for {item reason} $listed {
        puts "listed miss [expr {$item eq "sigma_falls" ? "brief:sigma_falls" : "brief:prediction:$item"}]: $reason"
    }
    if {$failed} {
        puts "check-prediction: MISS or STALE rows above"
        return 1
    }
    return 0
}

# The predictor's speed against ngspice: slope_mid and slope_dev of one record at every corner,
# first predicted from a cold start on the store, then by the direct dc sweep, one ngspice run
# after another on one core. Returns the rows and the two times.
proc ::rainlight::check::bench {record runs corners} {
    set start [clock microseconds]
    rainlight::predict::use $rainlight::predict::tables
    set predicted {}
    foreach point $corners {
        dict set predicted $point [rainlight::predict::pixel_slope $record {*}$point]
    }
    set predict_time [expr {([clock microseconds] - $start) / 1e6}]

    set outputs {}
    for {set k 0} {$k <= $::rainlight::predict::grid_last} {incr k} {
        lappend outputs col_$k
    }
    set start [clock microseconds]
    set simulated {}
    foreach point $corners {
        set folder [file join $runs [corner_label {*}$point]]
        set figures [rainlight::ngspice::run $folder [pixel_deck $record {*}$point] $outputs]
        dict set simulated $point [pixel_slopes $folder $figures]
    }
    set direct_time [expr {([clock microseconds] - $start) / 1e6}]

    set rows {}
    foreach point $corners {
        lappend rows [list [corner_label {*}$point] \
            [dict get $predicted $point slope_mid] [dict get $simulated $point slope_mid] \
            [dict get $predicted $point slope_dev] [dict get $simulated $point slope_dev]]
    }
    dict create rows $rows predict_s $predict_time direct_s $direct_time ratio [expr {$direct_time / $predict_time}]
}

package provide rainlight::check 0.1
