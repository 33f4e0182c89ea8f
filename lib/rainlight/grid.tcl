# Sizes as whole counts of the 5 nm layout grid

namespace eval ::rainlight::grid {
    namespace export count um pm below above

    variable step_pm 5000
}

# A length in um, given as a decimal string, as a count of grid steps
proc ::rainlight::grid::count {value {what size}} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        error "$what '$value' is not a number of um"
    }

    # A value read from a float, such as 0.30000000000000004, is within 1e-6 of a step.
    if {[catch {expr {round(double($value) * 200)}} nearest]} {
        error "$what $value um is out of range"
    }
    set steps [expr {double($value) * 200}]
    if {abs($steps - $nearest) > 1e-6} {
        error "$what $value um is not on the 5 nm grid"
    }
    return $nearest
}

proc ::rainlight::grid::whole {value {what "count of grid steps"}} {
    if {![string is entier -strict $value]} {
        error "'$value' is not a whole $what"
    }
}

# The shortest decimal in um, built from integers so that no float digits creep in
proc ::rainlight::grid::um {count} {
    whole $count
    set sign [expr {$count < 0 ? "-" : ""}]
    set nm [expr {abs($count) * 5}]
    set fraction [string trimright [format %03d [expr {$nm % 1000}]] 0]
    set text $sign[expr {$nm / 1000}]
    if {$fraction ne ""} {
        append text . $fraction
    }
    return $text
}

proc ::rainlight::grid::pm {count} {
    variable step_pm
    whole $count
    expr {$count * $step_pm}
}

# Grid points around a length in pm. Integer division in Tcl rounds down, also below zero.
proc ::rainlight::grid::below {pm} {
    variable step_pm
    whole $pm "number of pm"
    expr {($pm - 1) / $step_pm}
}

proc ::rainlight::grid::above {pm} {
    variable step_pm
    whole $pm "number of pm"
    expr {($pm + $step_pm - 1) / $step_pm}
}

package provide rainlight::grid 0.1
