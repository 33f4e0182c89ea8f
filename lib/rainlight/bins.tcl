# The size bins of the kit's BSIM4 model cards, and the card ngspice picks for a size

package require rainlight::grid

namespace eval ::rainlight::bins {
    namespace export library read select edges nodes holds

    # Parsed model files by path, and bins by path and device
    variable files {}
    variable devices {}

    variable limits {lmin lmax wmin wmax}
}

proc ::rainlight::bins::library {} {
    set root [expr {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne "" ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set pdk [expr {[info exists ::env(PDK)] && $::env(PDK) ne "" ? $::env(PDK) : "sky130A"}]
    set path [file join $root $pdk libs.tech combined continuous models_fet.spice]
    if {![file readable $path]} {
        error "PDK_ROOT: no FET models at $path"
    }
    return $path
}

# Subcircuits and model cards of a file, by lower-case name. The limits are checked only when
# a device is read, so that a flaw in another device's cards cannot stop this one.
proc ::rainlight::bins::parse {path} {
    if {![file readable $path]} {
        error "$path: model file not found"
    }
    set channel [open $path]
    set text [::read $channel]
    close $channel

    set subcircuits {}
    set cards {}
    set scope ""
    set card ""
    set number 0
    foreach line [split $text \n] {
        incr number
        set first [string index $line 0]

        # Card parameters
        if {$card ne ""} {
            if {$first eq "+"} {
                dict append card text " " [string range $line 1 end]
                continue
            }
            if {$first eq "*" || [string trim $line] eq ""} {
                continue
            }
            dict lappend cards [dict get $card key] $card
            set card ""
        }

        if {$first eq "."} {
            set words [regexp -all -inline {\S+} $line]
            switch -- [string tolower [lindex $words 0]] {
                .subckt {
                    set scope [string tolower [lindex $words 1]]
                    dict lappend subcircuits $scope [dict create line $number model "" model_line 0]
                }
                .ends {
                    set scope ""
                }
                .model {
                    set name [lindex $words 1]
                    set key [string tolower $name]
                    set bin ""
                    regexp {^(.*)\.([0-9]+)$} $key -> key bin
                    set card [dict create key $key name $name bin $bin line $number scope $scope \
                        text [join [lrange $words 3 end]]]
                }
            }
        } elseif {($first eq "M" || $first eq "m") && $scope ne ""} {
            set entry [lindex [dict get $subcircuits $scope] end]
            if {[dict get $entry model_line] == 0} {
                dict set entry model [lindex [regexp -all -inline {\S+} $line] 5]
                dict set entry model_line $number
                dict set subcircuits $scope [lreplace [dict get $subcircuits $scope] end end $entry]
            }
        }
    }
    if {$card ne ""} {
        dict lappend cards [dict get $card key] $card
    }
    dict create subcircuits $subcircuits cards $cards
}

# The name and value pairs of a card's text. A name whose value is missing, as in
# "wmin = wmax = 1e-4", gets an empty value.
proc ::rainlight::bins::pairs {text} {
    set tokens [regexp -all -inline {[^\s=()]+|=} $text]
    set result {}
    set count [llength $tokens]
    for {set index 0} {$index < $count} {incr index} {
        set name [lindex $tokens $index]
        if {$name eq "=" || [lindex $tokens $index+1] ne "="} continue
        set value [lindex $tokens $index+2]
        if {$value eq "=" || [lindex $tokens $index+3] eq "="} {
            set value ""
            incr index
        } else {
            incr index 2
        }
        lappend result $name $value
    }
    return $result
}

# The bins of one device (nfet_03v3_nvt) in card order, with their limits in pm
proc ::rainlight::bins::read {path device} {
    variable files
    variable devices
    set path [file normalize $path]
    if {![dict exists $devices $path $device]} {
        if {![dict exists $files $path]} {
            dict set files $path [parse $path]
        }
        dict set devices $path $device [device_bins $path [dict get $files $path] $device]
    }
    dict get $devices $path $device
}

proc ::rainlight::bins::device_bins {path parsed device} {
    variable limits

    # The subcircuit and its model
    set subcircuit sky130_fd_pr__$device
    set key [string tolower $subcircuit]
    if {![dict exists $parsed subcircuits $key]} {
        error "$path: no subcircuit $subcircuit"
    }
    set entries [dict get $parsed subcircuits $key]
    if {[llength $entries] > 1} {
        error "$path: subcircuit $subcircuit is defined [llength $entries] times, at lines\
            [join [lmap entry $entries {dict get $entry line}] ", "]"
    }
    set entry [lindex $entries 0]
    if {[dict get $entry model_line] == 0} {
        error "$path: line [dict get $entry line]: subcircuit $subcircuit has no M line"
    }
    set model [dict get $entry model]
    if {$model eq ""} {
        error "$path: line [dict get $entry model_line]: the M line of $subcircuit names no model"
    }

    # ngspice looks for a card in the subcircuit first, then at the top level. The kit keeps
    # every device's cards inside its subcircuit, and its 20 V devices each define a card
    # sky130_fd_pr__nfet_20v0_base.0 of their own, and not all with the same widths.
    set found {}
    if {[dict exists $parsed cards [string tolower $model]]} {
        set found [dict get $parsed cards [string tolower $model]]
    }
    set scoped {}
    foreach scope [list $key ""] {
        foreach card $found {
            if {[dict get $card scope] eq $scope} {
                lappend scoped $card
            }
        }
        if {[llength $scoped] > 0} break
    }
    if {[llength $scoped] == 0} {
        error "$path: no .model card $model for $subcircuit"
    }

    set bins {}
    foreach card $scoped {
        set name [dict get $card name]
        set where "$path: line [dict get $card line]: card $name"
        if {[dict get $card bin] eq ""} {
            error "$where has no bins: its name has no .N suffix"
        }
        set bin [dict create name $name]
        set values {}
        foreach {limit value} [pairs [dict get $card text]] {
            set limit [string tolower $limit]
            if {$limit ni $limits} continue
            if {[dict exists $values $limit]} {
                error "$where gives $limit twice"
            }
            dict set values $limit $value
        }
        foreach limit $limits {
            if {![dict exists $values $limit]} {
                error "$where has no bins: $limit is missing"
            }
            set value [dict get $values $limit]
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
                error "$where: $limit '$value' is not a number"
            }
            dict set bin $limit [expr {round(double($value) * 1e12)}]
        }
        foreach axis {l w} {
            if {[dict get $bin ${axis}min] >= [dict get $bin ${axis}max]} {
                error "$where: ${axis}min [dict get $values ${axis}min] is not below\
                    ${axis}max [dict get $values ${axis}max]"
            }
        }
        lappend bins $bin
    }
    return $bins
}

# The bin that holds W and L (grid counts) with nf fingers. The kit's spinit sets
# ngbehavior=hsa, under which ngspice bins on the width of one finger. Both limits are
# compared as min <= value < max, so a size exactly on a max belongs to the next bin.
proc ::rainlight::bins::select {bins w l {nf 1}} {
    foreach {value what} [list $w W $l L] {
        if {![string is entier -strict $value] || $value <= 0} {
            error "$what '$value' is not a positive count of grid steps"
        }
    }
    if {![string is entier -strict $nf] || $nf < 1} {
        error "nf '$nf' is not a whole number of fingers"
    }
    if {[llength $bins] == 0} {
        error "no bins to select from"
    }

    set w_pm [rainlight::grid::pm $w]
    set l_pm [rainlight::grid::pm $l]
    set held {}
    foreach bin $bins {
        if {$l_pm >= [dict get $bin lmin] && $l_pm < [dict get $bin lmax]
                && $w_pm >= [dict get $bin wmin] * $nf && $w_pm < [dict get $bin wmax] * $nf} {
            lappend held $bin
        }
    }

    if {[llength $held] == 1} {
        return [lindex $held 0]
    }
    set model [regsub {\.[0-9]+$} [dict get [lindex $bins 0] name] ""]
    set finger [expr {$w % $nf == 0 ? [rainlight::grid::um [expr {$w / $nf}]]
        : [format %.6g [expr {$w * 0.005 / $nf}]]}]
    set size "W [rainlight::grid::um $w] um ($finger um a finger) and L [rainlight::grid::um $l] um"
    if {[llength $held] == 0} {
        error "no bin of $model holds $size"
    }
    error "more than one bin holds $size: [join [lmap bin $held {dict get $bin name}] {, }]"
}

proc ::rainlight::bins::axis_check {axis} {
    if {$axis ni {l w}} {
        error "axis '$axis' is neither l nor w"
    }
}

# Distinct limits of one axis in pm
proc ::rainlight::bins::edges {bins axis} {
    axis_check $axis
    set found {}
    foreach bin $bins {
        lappend found [dict get $bin ${axis}min] [dict get $bin ${axis}max]
    }
    lsort -integer -unique $found
}

# A table's nodes on one axis (grid counts) with the grid points on either side of every edge
# added, so that no interpolation reaches across a bin edge
proc ::rainlight::bins::nodes {given bins axis} {
    axis_check $axis
    if {[llength $given] == 0} {
        error "no nodes given"
    }
    foreach node $given {
        rainlight::grid::whole $node
    }
    set given [lsort -integer -unique $given]
    set low [lindex $given 0]
    set high [lindex $given end]

    set result $given
    foreach edge [edges $bins $axis] {
        foreach point [list [rainlight::grid::below $edge] [rainlight::grid::above $edge]] {
            if {$point >= $low && $point <= $high} {
                lappend result $point
            }
        }
    }
    lsort -integer -unique $result
}

proc ::rainlight::bins::holds {bin axis count} {
    axis_check $axis
    rainlight::grid::whole $count
    set value [rainlight::grid::pm $count]
    expr {$value >= [dict get $bin ${axis}min] && $value < [dict get $bin ${axis}max]}
}

package provide rainlight::bins 0.1
