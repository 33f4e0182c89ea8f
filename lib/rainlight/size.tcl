# Sizing of the pixel from spec/pixel.spec against the rows that signoff holds

package require rainlight::spec
package require rainlight::sizing
package require rainlight::grid
package require rainlight::predict
package require rainlight::geometry
package require rainlight::settle
package require rainlight::benches

namespace eval ::rainlight::size {
    # Keys of a sizing spec and the kind of value each takes
    variable keys {
        configuration file
        pending file
        column dict
        margins dict
        pursue list
        objective dict
        rules dict
        fixed dict
        start dict
        search dict
        candidates count
        direct count
        pfet dict
    }

    # The sizes a search may move, in the order the descent takes them
    variable axes {m1.w m1.l m1.nf d1.side m2.w m2.l m4.w m4.l column.current_na}

    # What the sizer predicts for each figure of the specification
    variable figures {
        dc.slope_mid slope_mid
        dc.slope_dev slope_dev
        mc.offset_dec_1n offset
        mc_low.keeps keeps
        step.settle_us settle
        rl_pixel.width_um width
        rl_pixel.height_um height
        fill.fill_pct fill
        isolation.col_shift_mv isolation
    }

    # Kinds that the predictor cannot give, held by the direct check alone
    variable direct_kinds {isolation}

    variable rule_keys {
        follower {headroom_ut photocurrent_pa corners}
        column_source {photocurrent_na margin_mv}
        column_offset {share}
    }

    # Each rule's bound: the field that holds it, its sense and unit
    variable rule_bounds {
        follower {headroom_ut min UT}
        column_source {margin_mv min mV}
        column_offset {share max {}}
    }

    # The order of evaluation, cheap figures first
    variable order {{width height fill} rules {slope_mid slope_dev keeps} {offset settle}}

    # The front end, which starts the workers
    variable command [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] bin rainlight]
}

# Reading the spec

proc ::rainlight::size::Fail {source message} {
    error "$source: $message" {} [list RAINLIGHT SIZE]
}

proc ::rainlight::size::Number {source key value {least 0} {strict 1}} {
    if {![string is double -strict $value] || [string match -nocase *n* $value] || $value == Inf} {
        Fail $source "key $key must be a number, not '$value'"
    }
    if {$strict ? !($value > $least) : !($value >= $least)} {
        Fail $source "key $key must be [expr {$strict ? {greater than} : {at least}}] $least, not $value"
    }
    return $value
}

proc ::rainlight::size::Whole {source key value {least 1}} {
    if {![string is entier -strict $value] || $value < $least} {
        Fail $source "key $key must be a whole number of at least $least, not '$value'"
    }
    return $value
}

proc ::rainlight::size::Dict {source key value} {
    if {[catch {dict size $value}]} {
        Fail $source "key $key is not a dict of keys and values"
    }
    return $value
}

# Every key of a dict must be among the known ones, and every required one present
proc ::rainlight::size::Fields {source key value known {required {}}} {
    Dict $source $key $value
    foreach field [dict keys $value] {
        if {$field ni $known} {
            Fail $source "unknown key $key.$field"
        }
    }
    foreach field $required {
        if {![dict exists $value $field]} {
            Fail $source "missing key $key.$field"
        }
    }
}

proc ::rainlight::size::Length {source key value} {
    if {[catch {rainlight::grid::count $value} count]} {
        Fail $source "key $key must be a length in um on the 5 nm grid, not '$value'"
    }
    if {$count <= 0} {
        Fail $source "key $key must be greater than 0, not $value"
    }
    return $count
}

# A margin is relative (per cent of the figure) or absolute (in the row's unit), with the
# error it covers
proc ::rainlight::size::Margin {source row margin} {
    set key margins.$row
    Fields $source $key $margin {relative absolute covers} {covers}
    set kinds [lmap kind {relative absolute} {expr {[dict exists $margin $kind] ? $kind : [continue]}}]
    if {[llength $kinds] != 1} {
        Fail $source "key $key needs exactly one of relative and absolute"
    }
    set kind [lindex $kinds 0]
    Number $source $key.$kind [dict get $margin $kind] 0 0
    if {[string trim [dict get $margin covers]] eq ""} {
        Fail $source "key $key.covers must say which error the margin covers"
    }
    dict create kind $kind value [dict get $margin $kind] covers [dict get $margin covers]
}

# An axis of the search: its values as whole counts (grid steps for lengths)
proc ::rainlight::size::Axis {source axis range} {
    if {[llength $range] != 3} {
        Fail $source "key search.$axis must be {low high step}, not '$range'"
    }
    lassign $range low high step
    if {$axis in {m1.nf column.current_na}} {
        set counts [lmap value $range {Whole $source search.$axis $value}]
    } else {
        set counts [lmap value $range {Length $source search.$axis $value}]
    }
    lassign $counts low high step
    if {$high < $low} {
        Fail $source "key search.$axis runs from $low to $high, downward"
    }
    set values {}
    for {set value $low} {$value <= $high} {incr value $step} {
        lappend values $value
    }
    return $values
}

proc ::rainlight::size::parse {text {source spec}} {
    variable keys
    variable axes
    variable rule_keys

    if {[catch {rainlight::sizing::body $text $source} body]} {
        error $body {} [list RAINLIGHT SIZE]
    }
    foreach key [dict keys $body] {
        if {$key in {limits corners supplies}} {
            set named "the signoff configuration that key configuration names"
            if {[dict exists $body configuration]} {
                set named "[dict get $body configuration], the signoff configuration that key configuration names"
            }
            Fail $source "unknown key $key: the $key come from $named"
        }
        if {![dict exists $keys $key]} {
            Fail $source "unknown key $key"
        }
    }
    dict for {key kind} $keys {
        if {![dict exists $body $key]} {
            Fail $source "missing key $key"
        }
        set value [dict get $body $key]
        switch -- $kind {
            dict { Dict $source $key $value }
            count { Whole $source $key $value }
            list {
                if {[catch {llength $value}]} {
                    Fail $source "key $key is not a list"
                }
            }
            file {
                if {[llength $value] != 1 || $value eq ""} {
                    Fail $source "key $key must name one file, not '$value'"
                }
            }
        }
    }
    set spec [dict create source $source]
    foreach key {configuration pending pursue candidates direct} {
        dict set spec $key [dict get $body $key]
    }

    Fields $source column [dict get $body column] {cap_pf} {cap_pf}
    dict set spec cap_pf [Number $source column.cap_pf [dict get $body column cap_pf]]

    dict set spec margins {}
    dict for {row margin} [dict get $body margins] {
        dict set spec margins $row [Margin $source $row $margin]
    }

    dict set spec objective {}
    dict for {row weight} [dict get $body objective] {
        Fields $source objective.$row $weight {relative absolute}
        if {[dict size $weight] != 1} {
            Fail $source "key objective.$row needs exactly one of relative and absolute"
        }
        dict for {kind per} $weight {
            Number $source objective.$row.$kind $per
        }
        dict set spec objective $row [dict create kind $kind per $per]
    }
    if {[dict size [dict get $spec objective]] == 0} {
        Fail $source "key objective names no row"
    }

    set rules [dict get $body rules]
    Fields $source rules $rules [dict keys $rule_keys] [dict keys $rule_keys]
    dict for {rule fields} $rule_keys {
        Fields $source rules.$rule [dict get $rules $rule] $fields $fields
        dict for {field value} [dict get $rules $rule] {
            if {$field ne "corners"} {
                Number $source rules.$rule.$field $value
            } elseif {[llength $value] == 0} {
                Fail $source "key rules.$rule.corners names no corner"
            }
        }
    }
    dict set spec rules $rules

    # The record: the fixed devices, then the start of every device the search may move
    set record {}
    dict for {group sizes} [dict get $body fixed] {
        Fields $source fixed.$group $sizes {w l nf} {w l nf}
        if {$group ni {m1 m2 m3 m4}} {
            Fail $source "unknown key fixed.$group"
        }
        Length $source fixed.$group.w [dict get $sizes w]
        Length $source fixed.$group.l [dict get $sizes l]
        Whole $source fixed.$group.nf [dict get $sizes nf]
        dict set record $group $sizes
    }
    set start {}
    set free {m1 {w l nf} m2 {w l nf} m3 {w l nf} m4 {w l nf} d1 {side} column {current_na}}
    Dict $source start [dict get $body start]
    foreach group [dict keys [dict get $body start]] {
        if {![dict exists $free $group] || [dict exists $record $group]} {
            Fail $source "unknown key start.$group"
        }
    }
    dict for {group fields} $free {
        if {[dict exists $record $group]} continue
        if {![dict exists $body start $group]} {
            Fail $source "missing key start.$group"
        }
        set sizes [dict get $body start $group]
        Fields $source start.$group $sizes $fields $fields
        foreach field $fields {
            set value [dict get $sizes $field]
            if {$field in {nf current_na}} {
                dict set start $group.$field [Whole $source start.$group.$field $value]
            } else {
                dict set start $group.$field [Length $source start.$group.$field $value]
            }
        }
    }
    dict set spec fixed $record
    dict set spec start $start

    dict set spec search {}
    Dict $source search [dict get $body search]
    dict for {axis range} [dict get $body search] {
        if {$axis ni $axes} {
            Fail $source "unknown key search.$axis"
        }
        if {![dict exists $start $axis]} {
            Fail $source "key search.$axis moves a size that is fixed"
        }
        set values [Axis $source $axis $range]
        if {[dict get $start $axis] ni $values} {
            Fail $source "key start.$axis is not on the axis of search.$axis"
        }
        dict set spec search $axis $values
    }
    if {[dict size [dict get $spec search]] == 0} {
        Fail $source "key search moves no size"
    }

    set pfet [dict get $body pfet]
    Fields $source pfet $pfet {w l} {w l}
    foreach field {w l} {
        if {[llength [dict get $pfet $field]] == 0} {
            Fail $source "key pfet.$field lists no size"
        }
        foreach value [dict get $pfet $field] {
            Length $source pfet.$field $value
        }
    }
    dict set spec pfet $pfet
    return $spec
}

proc ::rainlight::size::read_spec {path} {
    if {![file readable $path]} {
        error "$path: sizing spec not found" {} [list RAINLIGHT SIZE]
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    parse $text $path
}

# The pending list's keys (first field of every row that is not blank or a comment)
proc ::rainlight::size::pending_keys {path} {
    if {![file readable $path]} {
        error "$path: pending list not found" {} [list RAINLIGHT SIZE]
    }
    set channel [open $path r]
    set keys {}
    foreach line [split [read $channel] \n] {
        if {[regexp {^\s*(#|$)} $line]} continue
        lappend keys [lindex [regexp -inline {^\S+} $line] 0]
    }
    close $channel
    return $keys
}

# A row is listed when a pending key NAME:spec:ROW (with wildcards) or NAME:spec matches it
proc ::rainlight::size::listed {row name keys} {
    foreach key $keys {
        set parts [split $key :]
        if {![string match [lindex $parts 0] $name] || [lindex $parts 1] ne "spec"} continue
        if {[llength $parts] == 2 || [string match [lindex $parts 2] $row]} {
            return $key
        }
    }
    return ""
}

# The plan: every row the sizer holds (constraint) or pursues (objective), with its limit,
# conditions {label process temperature vdd} and margin
proc ::rainlight::size::plan {spec config pending name} {
    variable figures
    set source [dict get $spec source]

    set corners {}
    foreach corner [dict get $config corners] {
        dict set corners [dict get $corner name] [list [dict get $corner process] [dict get $corner temp] \
            [dict get $corner vdd]]
    }

    set rows {}
    set pursued [dict get $spec pursue]
    foreach row [dict get $config specs] {
        set row_name [dict get $row name]
        set bound [expr {[dict exists $row min] ? "min" : ([dict exists $row max] ? "max" : "")}]
        set stretch [expr {[dict exists $row stretch] && [dict get $row stretch]}]
        if {$row_name in $pursued && ($bound eq "" || !$stretch)} {
            Fail $source "key pursue names $row_name, which is not a stretch row with a limit"
        }
        if {$bound eq "" || ($stretch && $row_name ni $pursued)} continue

        set key [listed $row_name $name $pending]
        set reasons {}
        if {$stretch} {
            lappend reasons "a stretch row the spec pursues"
        }
        if {$key ne ""} {
            lappend reasons "listed in the pending list as $key"
        }
        if {[dict exists $row out_of_reach]} {
            lappend reasons "out of reach after [llength [dict get $row out_of_reach]] recorded attempts"
        }
        set kind [expr {[llength $reasons] ? "objective" : "constraint"}]

        set figure [dict get $row figure]
        if {![dict exists $figures $figure]} {
            Fail $source "row $row_name: the sizer has no prediction of $figure"
        }
        if {![dict exists $spec margins $row_name]} {
            Fail $source "missing key margins.$row_name"
        }

        # Figures of the drawn pixel hold at every corner alike
        set conditions {}
        set names [expr {[dict exists $row corners] ? [dict get $row corners] : [dict keys $corners]}]
        if {[dict get $figures $figure] in {width height fill}} {
            set names {}
            lappend conditions [list layout "" "" ""]
        }
        foreach corner $names {
            if {![dict exists $corners $corner]} {
                Fail [dict get $row file] "row $row_name names corner $corner, which is not defined"
            }
            lassign [dict get $corners $corner] process temperature vdd
            set label $corner
            if {[dict exists $row at vdd]} {
                set vdd [dict get $row at vdd]
                append label " at $vdd V"
            }
            lappend conditions [list $label $process $temperature $vdd]
        }
        dict set rows $row_name [dict create name $row_name figure $figure kind [dict get $figures $figure] \
            bound $bound limit [dict get $row $bound] unit [dict get $row unit] role $kind reasons $reasons \
            conditions $conditions margin [dict get $spec margins $row_name] shifted [dict exists $row at vdd]]
    }

    foreach row [dict keys [dict get $spec margins]] {
        if {![dict exists $rows $row]} {
            Fail $source "key margins.$row: no row of that name is held or pursued"
        }
    }
    foreach row $pursued {
        if {![dict exists $rows $row]} {
            Fail $source "key pursue names $row, which is not a row of the specification"
        }
    }
    dict for {row weight} [dict get $spec objective] {
        if {![dict exists $rows $row] || [dict get $rows $row role] ne "constraint"} {
            Fail $source "key objective.$row: the objective weighs only rows that are held"
        }
    }

    # Row 4 keeps the two dc rows of the table, with their margins
    dict for {row_name row} $rows {
        if {[dict get $row kind] ne "keeps"} continue
        foreach kind {slope_mid slope_dev} {
            set found ""
            dict for {other entry} $rows {
                if {[dict get $entry kind] eq $kind && [dict get $entry role] eq "constraint"
                        && ![dict get $entry shifted]} {
                    set found $other
                    break
                }
            }
            if {$found eq ""} {
                Fail $source "row $row_name keeps the $kind row, which the sizer does not hold"
            }
            dict set rows $row_name keeps $kind $found
        }
    }

    set rules [dict get $spec rules]
    set supplies {}
    dict for {row_name row} $rows {
        foreach condition [dict get $row conditions] {
            if {[lindex $condition 3] ne ""} {
                lappend supplies [lindex $condition 3]
            }
        }
    }
    set supplies [lsort -real -unique $supplies]
    set follower {}
    foreach corner [dict get $rules follower corners] {
        if {![dict exists $corners $corner]} {
            Fail $source "key rules.follower.corners names corner $corner, which is not defined"
        }
        lassign [dict get $corners $corner] process temperature
        foreach vdd $supplies {
            lappend follower [list "$corner at $vdd V" $process $temperature $vdd]
        }
    }
    set lowest [lindex $supplies 0]
    set column {}
    dict for {corner entry} $corners {
        lassign $entry process temperature
        lappend column [list "$corner at $lowest V" $process $temperature $lowest]
    }
    set offset {}
    dict for {row_name row} $rows {
        if {[dict get $row kind] eq "offset" && [dict get $row role] eq "constraint"} {
            set offset [dict get $row conditions]
            break
        }
    }
    if {$offset eq ""} {
        Fail $source "key rules.column_offset needs a held offset row, and there is none"
    }
    dict create rows $rows follower $follower column $column offset $offset rules $rules
}

# Candidates

# The sizing record of a point of the search (a dict of axis and whole count)
proc ::rainlight::size::record {spec point} {
    set record [dict get $spec fixed]
    set values [dict merge [dict get $spec start] $point]
    foreach group {m1 m2 m3 m4} {
        if {[dict exists $record $group]} continue
        dict set record $group [dict create w [rainlight::grid::um [dict get $values $group.w]] \
            l [rainlight::grid::um [dict get $values $group.l]] nf [dict get $values $group.nf]]
    }
    set side [dict get $values d1.side]
    set area [expr {$side * $side * 25}]
    set text [expr {$area / 1000000}]
    set fraction [string trimright [format %06d [expr {$area % 1000000}]] 0]
    if {$fraction ne ""} {
        append text . $fraction
    }
    dict set record d1 [dict create area $text \
        perimeter [rainlight::grid::um [expr {4 * $side}]]]
    dict set record column [dict create current_na [dict get $values column.current_na] \
        cap_pf [dict get $spec cap_pf]]
    return $record
}

# The slack of a figure against its row: how far past the limit it lies on the good side,
# in the row's unit, after the margin (with margin 1) or without it (0)
proc ::rainlight::size::slack {row value {with_margin 1}} {
    set limit [dict get $row limit]
    set adjusted $value
    if {$with_margin} {
        set margin [dict get $row margin]
        set size [dict get $margin value]
        if {[dict get $margin kind] eq "relative"} {
            set adjusted [expr {$value * (1 + ([dict get $row bound] eq "min" ? -1 : 1) * $size / 100.0)}]
        } else {
            set adjusted [expr {$value + ([dict get $row bound] eq "min" ? -1 : 1) * $size}]
        }
    }
    expr {[dict get $row bound] eq "min" ? $adjusted - $limit : $limit - $adjusted}
}

# The worst of {label value} pairs against a row's bound; ties keep the first
proc ::rainlight::size::worst {row pairs} {
    set best {}
    foreach pair $pairs {
        lassign $pair label value
        if {$best eq "" || ([dict get $row bound] eq "min" ? $value < [lindex $best 1] : $value > [lindex $best 1])} {
            set best $pair
        }
    }
    if {$best eq ""} {
        error "row [dict get $row name] has no figures"
    }
    return $best
}

# Predicted figures of a record at every condition of the plan's rows and at the rules, as
# {label value} pairs. The cheap ones come first, and the first held row or rule that a record
# misses ends its evaluation, since one miss makes it infeasible. scope dc takes the rows of the
# dc bench alone (the pfet option). A record that does not fit the pixel or leaves the tables
# gets the reason instead.
proc ::rainlight::size::figures {record plan {scope all}} {
    variable order
    set rows [dict get $plan rows]
    if {$scope eq "all" && [catch {rainlight::geometry::pitch $record} pitch]} {
        return [dict create reason "does not fit the pixel: [string map {\n {; }} $pitch]"]
    }

    set result [dict create rows {} rules {}]
    set slopes {}
    set sigmas {}
    set code [catch {
        foreach kinds $order {
            if {$kinds eq "rules"} {
                if {$scope ne "all"} continue
                dict for {name pairs} [rules $record $plan] {
                    dict set result rules $name $pairs
                    if {[dict get [judge_rule $plan $name $pairs] slack] < 0} {
                        return $result
                    }
                }
                continue
            }
            dict for {name row} $rows {
                set kind [dict get $row kind]
                if {$kind ni $kinds || ($scope ne "all" && $kind ni {slope_mid slope_dev keeps})} continue
                set pairs {}
                foreach condition [dict get $row conditions] {
                    lassign $condition label process temperature vdd
                    set key [list $process $temperature $vdd]
                    switch -- $kind {
                        slope_mid - slope_dev - keeps {
                            if {![dict exists $slopes $key]} {
                                dict set slopes $key [rainlight::predict::pixel_slope $record $process $temperature $vdd]
                            }
                            set value [dict filter [dict get $slopes $key] key slope_mid slope_dev]
                            if {$kind ne "keeps"} {
                                set value [dict get $value $kind]
                            }
                        }
                        offset {
                            if {![dict exists $sigmas $key]} {
                                dict set sigmas $key [rainlight::predict::pixel_sigma $record 1e-9 $process $temperature $vdd]
                            }
                            set value [dict get $sigmas $key decades]
                        }
                        settle {
                            set value [dict get [rainlight::settle::estimate $record $process $temperature $vdd] settle_us]
                        }
                        width { set value [dict get $pitch width_um] }
                        height { set value [dict get $pitch height_um] }
                        fill { set value [dict get $pitch fill_pct] }
                    }
                    lappend pairs [list $label $value]
                }
                dict set result rows $name $pairs
                if {$scope eq "all" && [dict get $row role] eq "constraint"
                        && ![dict get [judge_row $plan $name $pairs] held]} {
                    return $result
                }
            }
        }
    } message]
    if {$code == 2} {
        return $message
    }
    if {$code != 0} {
        return [dict create reason "leaves the tables: [string map {\n {; }} $message]"]
    }
    return $result
}

# A keeps row's figure at one condition: 1 when both dc rows it keeps hold there with their
# margins (with_margin 1) or against their limits alone (0)
proc ::rainlight::size::keeps {plan row slopes {with_margin 1}} {
    foreach part {slope_mid slope_dev} {
        set other [dict get $plan rows [dict get $row keeps $part]]
        if {[slack $other [dict get $slopes $part] $with_margin] < 0} {
            return 0
        }
    }
    return 1
}

# A row's worst figure, its condition and slack, with and without the margin
proc ::rainlight::size::judge_row {plan name pairs} {
    set row [dict get $plan rows $name]
    if {[dict get $row kind] eq "keeps"} {
        set pairs [lmap pair $pairs {list [lindex $pair 0] [keeps $plan $row [lindex $pair 1]]}]
    }
    lassign [worst $row $pairs] label value
    set slack [slack $row $value]
    dict create value $value condition $label slack $slack raw [slack $row $value 0] held [expr {$slack >= 0}]
}

# A rule's worst figure against its bound
proc ::rainlight::size::judge_rule {plan name pairs} {
    variable rule_bounds
    lassign [dict get $rule_bounds $name] field bound unit
    set sorted [lsort -real -index 1 [expr {$bound eq "min" ? "-increasing" : "-decreasing"}] $pairs]
    lassign [lindex $sorted 0] label value
    set least [dict get $plan rules $name $field]
    dict create value $value condition $label unit $unit bound $bound limit $least \
        slack [expr {$bound eq "min" ? $value - $least : $least - $value}]
}

# Each row's worst figure with its slack, each rule's worst value, and whether the record
# holds every constraint, with the first one it misses
proc ::rainlight::size::judge {plan figures} {
    if {[dict exists $figures reason]} {
        return [dict create feasible 0 reason [dict get $figures reason] rows {} rules {}]
    }
    set result [dict create feasible 1 reason "" rows {} rules {}]
    dict for {name pairs} [dict get $figures rows] {
        dict set result rows $name [judge_row $plan $name $pairs]
    }
    dict for {name pairs} [dict get $figures rules] {
        dict set result rules $name [judge_rule $plan $name $pairs]
    }

    dict for {name row} [dict get $plan rows] {
        if {[dict exists $result rows $name] && [dict get $row role] eq "constraint"
                && ![dict get $result rows $name held]} {
            dict set result feasible 0
            dict set result reason "misses $name ([figure [dict get $result rows $name value] [dict get $row unit]]\
                [dict get $row unit] at [dict get $result rows $name condition])"
            return $result
        }
    }
    dict for {name rule} [dict get $result rules] {
        if {[dict get $rule slack] < 0} {
            dict set result feasible 0
            set value [string trim "[figure [dict get $rule value] [dict get $rule unit]] [dict get $rule unit]"]
            dict set result reason "breaks the $name rule ($value at [dict get $rule condition])"
            return $result
        }
    }
    return $result
}

proc ::rainlight::size::evaluate {record plan {scope all}} {
    judge $plan [figures $record $plan $scope]
}

# The rules as {label value} pairs: VDD - FS in UT at the dark end of the hot corners at every
# supply; M4's VDS over its saturation voltage in mV at the top of the range at the lowest
# supply, the saturation voltage being 2 ID/gm and never under 4 UT; and the share of the
# column source and its reference in the offset sigma at row 3's condition.
proc ::rainlight::size::rules {record plan} {
    set rules [dict get $plan rules]
    set follower {}
    foreach condition [dict get $plan follower] {
        lassign $condition label process temperature vdd
        set point [rainlight::predict::operating_point $record [expr {[dict get $rules follower photocurrent_pa] * 1e-12}] \
            $process $temperature $vdd]
        lappend follower [list $label [expr {($vdd - [dict get $point fs]) / [rainlight::predict::thermal_voltage $temperature]}]]
    }
    set column {}
    foreach condition [dict get $plan column] {
        lassign $condition label process temperature vdd
        set point [rainlight::predict::operating_point $record [expr {[dict get $rules column_source photocurrent_na] * 1e-9}] \
            $process $temperature $vdd]
        set m4 [dict get $point m4]
        set saturation [expr {max(2.0 * [dict get $m4 id] / [dict get $m4 gm], 4.0 * [rainlight::predict::thermal_voltage $temperature])}]
        lappend column [list $label [expr {1000.0 * ([dict get $point col] - $saturation)}]]
    }
    set offset {}
    foreach condition [dict get $plan offset] {
        lassign $condition label process temperature vdd
        set sigma [rainlight::predict::pixel_sigma $record 1e-9 $process $temperature $vdd]
        set parts [dict get $sigma parts]
        lappend offset [list $label [expr {hypot([dict get $parts m4], [dict get $parts reference]) / [dict get $sigma sigma]}]]
    }
    dict create follower $follower column_source $column column_offset $offset
}

# Ranking

# The objective: the least of the weighted margins of the rows it names, without the spec's
# margins, relative ones in per cent of the limit
proc ::rainlight::size::objective {spec plan result} {
    set least Inf
    dict for {name weight} [dict get $spec objective] {
        set row [dict get $plan rows $name]
        set raw [dict get $result rows $name raw]
        if {[dict get $weight kind] eq "relative"} {
            set raw [expr {100.0 * $raw / abs([dict get $row limit])}]
        }
        set least [expr {min($least, $raw / [dict get $weight per])}]
    }
    return $least
}

# How far an infeasible candidate falls short, summed over the held rows relative to their
# limits; a candidate that could not be predicted falls infinitely short
proc ::rainlight::size::shortfall {plan result} {
    if {[dict size [dict get $result rows]] == 0} {
        return Inf
    }
    set total 0.0
    dict for {name row} [dict get $plan rows] {
        if {[dict get $row role] ne "constraint" || ![dict exists $result rows $name]} continue
        set slack [dict get $result rows $name slack]
        if {$slack < 0} {
            set total [expr {$total - $slack / abs([dict get $row limit])}]
        }
    }
    dict for {name rule} [dict get $result rules] {
        set slack [dict get $rule slack]
        if {$slack < 0} {
            set total [expr {$total - $slack / abs([dict get $rule limit])}]
        }
    }
    return $total
}

# The score a candidate is ranked by: feasible first, then the number of pursued rows met,
# then the objective (infeasible ones by their shortfall)
proc ::rainlight::size::score {spec plan result} {
    if {![dict get $result feasible]} {
        return [list 0 0 [expr {-[shortfall $plan $result]}]]
    }
    set met 0
    dict for {name row} [dict get $plan rows] {
        if {[dict get $row role] eq "objective" && [dict exists $result rows $name]
                && [dict get $result rows $name held]} {
            incr met
        }
    }
    list 1 $met [objective $spec $plan $result]
}

# 1 when score a ranks above score b, 0 when not (a tie is not better)
proc ::rainlight::size::better {a b} {
    foreach x $a y $b {
        if {$x > $y} {
            return 1
        }
        if {$x < $y} {
            return 0
        }
    }
    return 0
}

# Worker pool: each worker is a tclsh of its own in its own run folder, fed one record at a time

proc ::rainlight::size::start_workers {count folder tables plan} {
    variable pool
    set pool [dict create workers {} replies {} waiting 0]
    variable command
    for {set index 0} {$index < $count} {incr index} {
        set run [file join $folder worker_$index]
        file mkdir $run
        set channel [open |[list [info nameofexecutable] $command size-worker $run $tables 2>@ stderr] r+]
        fconfigure $channel -buffering line -translation lf
        # One request a line: newlines in the spec's text are only white space
        puts $channel [string map {\n " "} [list plan $plan]]
        dict set pool workers $index $channel
    }
}

proc ::rainlight::size::stop_workers {} {
    variable pool
    dict for {index channel} [dict get $pool workers] {
        catch {puts $channel quit}
        if {[catch {close $channel} message]} {
            error "size worker $index: $message"
        }
    }
    set pool {}
}

proc ::rainlight::size::Reply {index channel} {
    variable pool
    if {[gets $channel line] < 0} {
        if {[eof $channel]} {
            fileevent $channel readable {}
            dict set pool failed "size worker $index ended without a reply"
            dict incr pool waiting -1
        }
        return
    }
    lassign $line tag result
    dict set pool replies $tag $result
    dict incr pool waiting -1
}

# Evaluates every {tag record scope} job on the pool and returns a dict of tag and result
proc ::rainlight::size::run_jobs {jobs} {
    variable pool
    set workers [dict keys [dict get $pool workers]]
    dict set pool replies {}
    dict set pool failed ""
    set next 0
    set busy {}
    while {$next < [llength $jobs] || [dict get $pool waiting] > 0} {
        foreach index $workers {
            if {$next >= [llength $jobs]} break
            set channel [dict get $pool workers $index]
            if {[dict exists $busy $index] && ![dict exists $pool replies [dict get $busy $index]]} continue
            lassign [lindex $jobs $next] tag record scope
            dict set busy $index $tag
            fileevent $channel readable [list ::rainlight::size::Reply $index $channel]
            puts $channel [string map {\n " "} [list evaluate $tag $record $scope]]
            dict incr pool waiting
            incr next
        }
        if {[dict get $pool waiting] > 0} {
            vwait ::rainlight::size::pool
        }
        if {[dict get $pool failed] ne ""} {
            error [dict get $pool failed]
        }
    }
    return [dict get $pool replies]
}

# The worker's side: read a plan, then answer one evaluation a line
proc ::rainlight::size::worker {folder tables} {
    cd $folder
    rainlight::predict::use $tables
    fconfigure stdout -buffering line -translation lf
    while {[gets stdin line] >= 0} {
        switch -- [lindex $line 0] {
            plan {
                set plan [lindex $line 1]
            }
            evaluate {
                lassign $line - tag record scope
                puts [string map {\n " "} [list $tag [evaluate $record $plan $scope]]]
            }
            quit {
                return
            }
            default {
                error "size worker: unknown request [lindex $line 0]"
            }
        }
    }
}

# The search: coordinate descent from the spec's start, one axis at a time, every value of the
# axis with the other sizes at the best point so far; rounds repeat until a whole round moves
# nothing or the count of candidates is spent

proc ::rainlight::size::point_key {point} {
    join [lmap axis [lsort [dict keys $point]] {format %s=%s $axis [dict get $point $axis]}] " "
}

proc ::rainlight::size::search {spec plan} {
    set cap [dict get $spec candidates]
    set start {}
    dict for {axis values} [dict get $spec search] {
        dict set start $axis [dict get $spec start $axis]
    }
    set evaluated {}
    set order {}
    set current $start

    set evaluate_points {{points} {
        upvar spec spec plan plan evaluated evaluated order order cap cap
        set jobs {}
        foreach point $points {
            set key [rainlight::size::point_key $point]
            if {[dict exists $evaluated $key] || [llength $order] >= $cap} continue
            lappend jobs [list $key [rainlight::size::record $spec $point] all]
            lappend order $key
            dict set evaluated $key point $point
        }
        dict for {key result} [rainlight::size::run_jobs $jobs] {
            dict set evaluated $key result $result
            dict set evaluated $key score [rainlight::size::score $spec $plan $result]
        }
    }}

    apply $evaluate_points [list $start]
    set rounds 0
    while {[llength $order] < $cap} {
        incr rounds
        set moved 0
        dict for {axis values} [dict get $spec search] {
            # The values nearest the current one first, so that a spent count leaves the near ones
            set here [dict get $current $axis]
            set line [lsort -command [list ::rainlight::size::nearer $here] $values]
            apply $evaluate_points [lmap value $line {dict replace $current $axis $value}]

            set best [point_key $current]
            foreach value $values {
                set key [point_key [dict replace $current $axis $value]]
                if {![dict exists $evaluated $key result]} continue
                if {[better [dict get $evaluated $key score] [dict get $evaluated $best score]]} {
                    set best $key
                }
            }
            if {$best ne [point_key $current]} {
                set current [dict get $evaluated $best point]
                set moved 1
            }
        }
        if {!$moved} break
    }
    dict create evaluated $evaluated order $order best [point_key $current] rounds $rounds
}

proc ::rainlight::size::nearer {here a b} {
    set da [expr {abs($a - $here)}]
    set db [expr {abs($b - $here)}]
    if {$da != $db} {
        return [expr {$da < $db ? -1 : 1}]
    }
    expr {$a < $b ? -1 : ($a > $b ? 1 : 0)}
}

# Keys of the evaluated candidates, best first; ties keep the order of evaluation
proc ::rainlight::size::ranked {found} {
    set evaluated [dict get $found evaluated]
    set keys [dict get $found order]
    set sorted {}
    foreach key $keys {
        set score [dict get $evaluated $key score]
        set index 0
        foreach other $sorted {
            if {[better $score [dict get $evaluated $other score]]} break
            incr index
        }
        set sorted [linsert $sorted $index $key]
    }
    return $sorted
}

# The direct check: check-prediction's pixel deck at every condition of the dc rows, each
# device with its junctions as the geometry draws them. A row missed there rejects the record.
proc ::rainlight::size::direct {record plan folder parallel} {
    variable direct_kinds
    package require rainlight::check
    package require rainlight::ngspice
    set rows [dict get $plan rows]
    set points {}
    set isolated {}
    dict for {name row} $rows {
        set kind [dict get $row kind]
        if {$kind ni {slope_mid slope_dev keeps isolation}} continue
        foreach condition [dict get $row conditions] {
            set key [lrange $condition 1 3]
            if {$kind eq "isolation"} {
                if {$key ni $isolated} {
                    lappend isolated $key
                }
            } elseif {$key ni $points} {
                lappend points $key
            }
        }
    }
    set outputs {}
    for {set k 0} {$k <= $::rainlight::predict::grid_last} {incr k} {
        lappend outputs col_$k
    }
    set jobs {}
    foreach point $points {
        lappend jobs [dict create folder [file join $folder [rainlight::check::corner_label {*}$point]] \
            deck [rainlight::check::pixel_deck $record {*}$point] expected $outputs \
            after ::rainlight::check::pixel_slopes]
    }
    foreach point $isolated {
        lappend jobs [dict create folder [file join $folder isolation_[rainlight::check::corner_label {*}$point]] \
            deck [rainlight::check::isolation_deck $record {*}$point] expected {col_shift_mv}]
    }
    set simulated {}
    set shifts {}
    set results [rainlight::ngspice::run_all $jobs $parallel]
    foreach point $points figures [lrange $results 0 [llength $points]-1] {
        dict set simulated $point $figures
    }
    foreach point $isolated figures [lrange $results [llength $points] end] {
        dict set shifts $point [dict get $figures col_shift_mv]
    }

    set result [dict create held 1 rows {}]
    dict for {name row} $rows {
        set kind [dict get $row kind]
        if {$kind ni {slope_mid slope_dev keeps isolation}} continue
        set pairs {}
        foreach condition [dict get $row conditions] {
            lassign $condition label process temperature vdd
            if {$kind eq "isolation"} {
                lappend pairs [list $label [dict get $shifts [list $process $temperature $vdd]]]
                continue
            }
            set figures [dict get $simulated [list $process $temperature $vdd]]
            if {$kind eq "keeps"} {
                set value [keeps $plan $row $figures 0]
            } else {
                set value [dict get $figures $kind]
            }
            lappend pairs [list $label $value]
        }
        lassign [worst $row $pairs] label value
        set held [expr {[slack $row $value [expr {$kind in $direct_kinds}]] >= 0}]
        dict set result rows $name [dict create value $value condition $label held $held]
        if {!$held && [dict get $row role] eq "constraint"} {
            dict set result held 0
        }
    }
    return $result
}

# The quarter-area load of the planted fault, as the fault patch cuts it
proc ::rainlight::size::quarter {record} {
    dict set record m1 [rainlight::benches::quarter_cut [dict get $record m1]]
}

# M1's share of the offset variance and the least share at which the quarter-area fault can be
# caught for a clean ratio S: (S^2/64 - 1)/3, since quartering M1 at most quadruples its share
proc ::rainlight::size::quarter_analysis {record plan} {
    set row [dict get $plan rows sor_1n]
    lassign [lindex [dict get $row conditions] 0] label process temperature vdd
    set clean [rainlight::predict::pixel_sigma $record 1e-9 $process $temperature $vdd]
    set cut [rainlight::predict::pixel_sigma [quarter $record] 1e-9 $process $temperature $vdd]
    set ratio [expr {1.0 / [dict get $clean decades]}]
    set share [expr {([dict get $clean parts m1] / [dict get $clean sigma]) ** 2}]
    set limit [dict get $row limit]
    dict create condition $label ratio $ratio quarter_ratio [expr {1.0 / [dict get $cut decades]}] \
        share $share needed [expr {(($ratio * $limit) ** 2 - 1.0) / 3.0}] \
        quarter [dict get [quarter $record] m1]
}

# The pfet load option, each size of the spec on the chosen record, at the dc rows alone
proc ::rainlight::size::pfet_option {spec plan record} {
    set jobs {}
    foreach w [dict get $spec pfet w] {
        foreach l [dict get $spec pfet l] {
            set option $record
            dict set option m1 [dict create w $w l $l nf 1 device pfet_01v8_lvt]
            lappend jobs [list "w $w l $l" $option dc]
        }
    }
    set replies [run_jobs $jobs]
    set options {}
    foreach job $jobs {
        set tag [lindex $job 0]
        set result [dict get $replies $tag]
        dict set options $tag [dict create result $result shortfall [shortfall $plan $result]]
    }
    set best ""
    foreach job $jobs {
        set tag [lindex $job 0]
        if {$best eq "" || [dict get $options $tag shortfall] < [dict get $options $best shortfall]} {
            set best $tag
        }
    }
    dict create options $options best $best
}

# When no candidate holds every row: the rows that no candidate held, each with its best
# figure, or else what the best-ranked candidate missed
proc ::rainlight::size::unheld {plan found} {
    variable direct_kinds
    set evaluated [dict get $found evaluated]
    set messages {}
    dict for {name row} [dict get $plan rows] {
        if {[dict get $row role] ne "constraint" || [dict get $row kind] in $direct_kinds} continue
        set best ""
        dict for {key entry} $evaluated {
            if {![dict exists $entry result rows $name]} continue
            set values [dict get $entry result rows $name]
            if {$best eq "" || [dict get $values slack] > [dict get $best slack]} {
                set best $values
            }
        }
        if {$best eq ""} {
            lappend messages "row $name could not be predicted for any candidate"
        } elseif {[dict get $best slack] < 0} {
            lappend messages [format "row %s cannot be held: best figure %s %s at %s (limit %s %s, margin %s %s)" \
                $name [figure [dict get $best value] [dict get $row unit]] [dict get $row unit] [dict get $best condition] \
                [expr {[dict get $row bound] eq "min" ? "at least" : "at most"}] [dict get $row limit] \
                [dict get $row margin value] [dict get $row margin kind]]
        }
    }
    if {[llength $messages] == 0} {
        set top [lindex [ranked $found] 0]
        lappend messages "no candidate holds every row together; the best one [dict get $evaluated $top result reason]"
    }
    join $messages \n
}

proc ::rainlight::size::figure {value unit} {
    if {![string is double -strict $value]} {
        return $value
    }
    switch -- $unit {
        dec { format %.4f $value }
        us { format %.3f $value }
        um { format %.3f $value }
        mV { format %.1f $value }
        default { format %.2f $value }
    }
}

proc ::rainlight::size::describe_margin {margin unit} {
    if {[dict get $margin kind] eq "relative"} {
        return "[dict get $margin value] %"
    }
    string trim "[dict get $margin value] [expr {$unit eq "%" ? "pt" : $unit}]"
}

# One line of a candidate's outcome, for the record
proc ::rainlight::size::outcome {spec plan entry} {
    set result [dict get $entry result]
    if {![dict get $result feasible]} {
        return "infeasible, [dict get $result reason]"
    }
    set text [format "objective %.3f" [objective $spec $plan $result]]
    set unmet [lmap {name row} [dict get $plan rows] {
        expr {[dict get $row role] eq "objective" && [dict exists $result rows $name]
            && ![dict get $result rows $name held] ? $name : [continue]}
    }]
    if {[llength $unmet]} {
        append text ", misses [join $unmet {, }]"
    }
    return $text
}

# The text of the record
proc ::rainlight::size::text {spec plan found chosen checks pfet quarter command} {
    set evaluated [dict get $found evaluated]
    set entry [dict get $evaluated $chosen]
    set record [record $spec [dict get $entry point]]
    set result [dict get $entry result]

    set lines [list "# Written by `$command`; `make size` copies it onto design/pixel.sizing"]
    foreach group {m1 m2 m3 m4 d1 column} {
        lappend lines "$group {[dict get $record $group]}"
    }

    lappend lines "#" "# Rows at their worst predicted condition, with the spec's margin (direct: the pixel deck)"
    lappend lines [format "# %-26s %-10s %-12s %-10s %-8s %-10s %-10s %s" row role predicted limit margin slack direct condition]
    set direct [dict get [lindex $checks end] direct]
    dict for {name row} [dict get $plan rows] {
        set unit [dict get $row unit]
        set role [dict get $row role]
        set simulated -
        if {[dict exists $direct rows $name]} {
            set simulated [figure [dict get $direct rows $name value] $unit]
        }
        if {![dict exists $result rows $name]} {
            # Held by the direct check alone
            if {$role eq "objective"} {
                set role [expr {[dict get $direct rows $name held] ? "met" : "unmet"}]
            }
            lappend lines [format "# %-26s %-10s %-12s %-10s %-8s %-10s %-10s %s" $name $role - \
                "[expr {[dict get $row bound] eq "min" ? ">=" : "<="}] [dict get $row limit]" \
                [describe_margin [dict get $row margin] $unit] - \
                "[format %.3g [dict get $direct rows $name value]] $unit" [dict get $direct rows $name condition]]
            continue
        }
        set values [dict get $result rows $name]
        if {$role eq "objective"} {
            set role [expr {[dict get $values held] ? "met" : "unmet"}]
        }
        lappend lines [format "# %-26s %-10s %-12s %-10s %-8s %-10s %-10s %s" $name $role \
            "[figure [dict get $values value] $unit] $unit" \
            "[expr {[dict get $row bound] eq "min" ? ">=" : "<="}] [dict get $row limit]" \
            [describe_margin [dict get $row margin] $unit] [figure [dict get $values slack] $unit] $simulated \
            [dict get $values condition]]
    }
    dict for {name rule} [dict get $result rules] {
        set unit [dict get $rule unit]
        lappend lines [format "# %-26s %-10s %-12s %-10s %-8s %-10s %-10s %s" "rule $name" held \
            [string trim "[figure [dict get $rule value] $unit] $unit"] \
            "[expr {[dict get $rule bound] eq "min" ? ">=" : "<="}] [dict get $rule limit]" - \
            [figure [dict get $rule slack] $unit] - [dict get $rule condition]]
    }
    lappend lines "#" [format "# Objective (least weighted margin of %s): %.3f" \
        [join [dict keys [dict get $spec objective]] " and "] [objective $spec $plan $result]]
    dict for {name row} [dict get $plan rows] {
        if {[dict get $row role] eq "objective"} {
            lappend lines "# $name is pursued as an objective: [join [dict get $row reasons] {, }]"
        }
    }

    lappend lines "#" "# What bounds each size: its neighbours on the axis, the other sizes as chosen"
    set point [dict get $entry point]
    dict for {axis values} [dict get $spec search] {
        set here [lsearch -exact $values [dict get $point $axis]]
        set shown [expr {$axis in {m1.nf column.current_na} ? [dict get $point $axis] : [rainlight::grid::um [dict get $point $axis]]}]
        lappend lines "# $axis $shown"
        foreach index [list [expr {$here - 1}] [expr {$here + 1}]] {
            if {$index < 0 || $index >= [llength $values]} {
                lappend lines "#     end of the axis on this side"
                continue
            }
            set value [lindex $values $index]
            set key [point_key [dict replace $point $axis $value]]
            set label [expr {$axis in {m1.nf column.current_na} ? $value : [rainlight::grid::um $value]}]
            if {![dict exists $evaluated $key result]} {
                lappend lines "#     $label: not evaluated"
            } else {
                lappend lines "#     $label: [outcome $spec $plan [dict get $evaluated $key]]"
            }
        }
    }

    set infeasible {}
    dict for {key candidate} $evaluated {
        if {![dict get $candidate result feasible]} {
            regsub { \(.*} [dict get $candidate result reason] {} reason
            regsub {: .*} $reason {} reason
            dict incr infeasible $reason
        }
    }
    lappend lines "#" "# Search: [llength [dict get $found order]] candidates in [dict get $found rounds] rounds\
        of coordinate descent (at most [dict get $spec candidates]), [tcl::mathop::+ 0 {*}[dict values $infeasible]] infeasible"
    dict for {reason count} $infeasible {
        lappend lines "#     $count $reason"
    }

    lappend lines "#" "# Direct check (pixel deck at every condition of the dc rows, and a pixel-level column of 256 at the isolation rows' conditions)"
    foreach check $checks {
        set candidate [dict get $evaluated [dict get $check key]]
        set sizes [record $spec [dict get $candidate point]]
        set label [join [lmap group {m1 m2 m4 d1 column} {
            list $group [dict remove [dict get $sizes $group] cap_pf perimeter]}] " "]
        if {[dict get $check direct held]} {
            lappend lines "#     kept: $label"
        } else {
            set missed [lmap {name values} [dict get $check direct rows] {
                expr {[dict get $values held] ? [continue] : "$name [figure [dict get $values value] [dict get $plan rows $name unit]]\
                    at [dict get $values condition]"}}]
            lappend lines "#     rejected: $label, misses [join $missed {, }]"
        }
    }

    lappend lines "#" "# pfet load option (M1 an lvt pfet, gate and drain on PD), at the dc rows"
    dict for {tag option} [dict get $pfet options] {
        set outcome [dict get $option result]
        if {[dict get $outcome feasible]} {
            set text "holds the dc rows"
        } elseif {[dict size [dict get $outcome rows]] == 0} {
            set text "rejected, [dict get $outcome reason]"
        } else {
            set missed [lmap {name values} [dict get $outcome rows] {
                set unit [dict get $plan rows $name unit]
                expr {[dict get $values held] ? [continue] : "$name [string trim "[figure [dict get $values value] $unit] $unit"]\
                    at [dict get $values condition]"}}]
            set text "rejected, misses [join $missed {, }]"
        }
        lappend lines "#     $tag[expr {$tag eq [dict get $pfet best] ? " (closest)" : ""}]: $text"
    }

    lappend lines "#" [format "# Quarter-area load (fault quarter_load, M1 w %s l %s) at %s: ratio %.2f against %.2f clean;\
        M1's share of the offset variance %.3f, where %.3f would be needed to catch it" \
        [dict get $quarter quarter w] [dict get $quarter quarter l] [dict get $quarter condition] \
        [dict get $quarter quarter_ratio] [dict get $quarter ratio] [dict get $quarter share] [dict get $quarter needed]]
    return [join $lines \n]\n
}

# Reads every input, searches, checks the best candidates directly and writes the record. Stops
# with the rows and best figures when no candidate holds every row, and then writes nothing.
proc ::rainlight::size::run {path output tables runs parallel command} {
    set spec [read_spec $path]
    set configuration [dict get $spec configuration]
    set config [rainlight::spec::read $configuration]
    set pending [pending_keys [dict get $spec pending]]
    set plan [plan $spec $config $pending [file rootname [file tail $configuration]]]

    rainlight::predict::use $tables
    set folder [file join $runs size]
    file delete -force $folder
    file mkdir $folder
    start_workers $parallel $folder $tables $plan
    set failed [catch {
        set began [clock milliseconds]
        set found [search $spec $plan]
        set searched [expr {([clock milliseconds] - $began) / 1000.0}]
        set ranked [ranked $found]
        set evaluated [dict get $found evaluated]
        if {![dict get $evaluated [lindex $ranked 0] result feasible]} {
            error [unheld $plan $found] {} [list RAINLIGHT SIZE UNHELD]
        }

        set checks {}
        set chosen ""
        set began [clock milliseconds]
        foreach key $ranked {
            if {[llength $checks] >= [dict get $spec direct] || ![dict get $evaluated $key result feasible]} break
            set record [record $spec [dict get $evaluated $key point]]
            set outcome [direct $record $plan [file join $folder direct candidate_[llength $checks]] $parallel]
            lappend checks [dict create key $key direct $outcome]
            if {[dict get $outcome held]} {
                set chosen $key
                break
            }
        }
        set checked [expr {([clock milliseconds] - $began) / 1000.0}]
        if {$chosen eq ""} {
            error "no candidate held the dc rows in the direct check; [llength $checks] tried:\
                [join [lmap check $checks {dict get $check key}] {; }]" {} [list RAINLIGHT SIZE UNHELD]
        }
        set record [record $spec [dict get $evaluated $chosen point]]
        set pfet [pfet_option $spec $plan $record]
    } message options]
    stop_workers
    if {$failed} {
        return -options $options $message
    }

    set quarter [quarter_analysis $record $plan]
    set text [text $spec $plan $found $chosen $checks $pfet $quarter $command]
    rainlight::sizing::parse $text $output

    file mkdir [file dirname $output]
    set channel [open $output.new w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $output.new $output
    dict create candidates [llength [dict get $found order]] rounds [dict get $found rounds] \
        direct [llength $checks] record $record searched $searched checked $checked
}

package provide rainlight::size 0.1
