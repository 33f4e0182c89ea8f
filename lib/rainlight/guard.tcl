# The guard ring rule (rules/guard_ring.drc) run by KLayout on a GDS, and its report read back

package require tdom

namespace eval ::rainlight::guard {
    namespace export run read verdict

    # Every rule that the deck must report, in the order printed
    variable rules {closed contacted strapped tied encloses}
}

# Run the deck on CELL of GDS into the report REPORT, and read it back. KLayout exits 0 even
# when the script stops on an error, so only a report that can be read counts.
proc ::rainlight::guard::run {deck gds cell report} {
    foreach {path what} [list $deck "guard ring deck" $gds "GDS file"] {
        if {![file readable $path]} {
            error "$path: $what not found"
        }
    }
    file mkdir [file dirname $report]
    file delete -force $report
    set command [list klayout -b -r [file normalize $deck] -rd input=[file normalize $gds] \
        -rd top_cell=$cell -rd report=[file normalize $report]]
    if {[catch {exec {*}$command 2>@1} output]} {
        error "klayout failed on $gds: [string range $output 0 2000]"
    }
    if {![file exists $report]} {
        error "klayout left no report $report: [string range $output 0 2000]"
    }
    read $report $cell
}

# {rule {markers {{x1 y1 x2 y2} ...}} ...} from a KLayout report database on CELL, with each of
# the deck's rules present
proc ::rainlight::guard::read {path cell} {
    variable rules
    if {![file readable $path]} {
        error "$path: report not found"
    }
    set channel [open $path r]
    fconfigure $channel -encoding utf-8
    set text [::read $channel]
    close $channel
    if {[catch {dom parse $text} document]} {
        error "$path: not a report database: $document"
    }
    set top [$document documentElement]
    if {[$top nodeName] ne "report-database"} {
        error "$path: not a report database (its root is [$top nodeName])"
    }
    set named [$top selectNodes {string(top-cell)}]
    if {$named ne $cell} {
        error "$path: a report on cell '$named', not on $cell"
    }
    if {[llength [$top selectNodes items]] != 1} {
        error "$path: the report has no list of items"
    }

    set found {}
    foreach category [$top selectNodes categories/category] {
        set name [string trim [$category selectNodes {string(name)}]]
        if {$name eq "" || [dict exists $found $name]} {
            error "$path: a rule without a name, or named twice ('$name')"
        }
        dict set found $name {}
    }
    foreach rule $rules {
        if {![dict exists $found $rule]} {
            error "$path: the report has no rule '$rule'"
        }
    }
    foreach rule [dict keys $found] {
        if {$rule ni $rules} {
            error "$path: the report has a rule '$rule' that is not one of $rules"
        }
    }

    foreach item [$top selectNodes items/item] {
        set rule [string trim [$item selectNodes {string(category)}] "'\""]
        if {![dict exists $found $rule]} {
            error "$path: a marker under '$rule', which is no rule of the report"
        }
        set values [join [lmap value [$item selectNodes values/value] {$value text}]]
        set points [regexp -all -inline {(-?[0-9][0-9.e+-]*),(-?[0-9][0-9.e+-]*)} $values]
        if {![llength $points]} {
            error "$path: a marker under '$rule' with no shape that can be read: $values"
        }
        set xs {}
        set ys {}
        foreach {all x y} $points {
            if {![string is double -strict $x] || ![string is double -strict $y]} {
                error "$path: a marker under '$rule' with a point that is no number: $all"
            }
            lappend xs $x
            lappend ys $y
        }
        dict lappend found $rule [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
            [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
    }
    $document delete

    set result {}
    foreach rule $rules {
        dict set result $rule [dict get $found $rule]
    }
    return $result
}

# Lines to print and the rules that failed: {lines failed}
proc ::rainlight::guard::verdict {found cell} {
    set lines {}
    set failed {}
    dict for {rule markers} $found {
        set item own/guard_ring/$rule
        if {![llength $markers]} {
            lappend lines [format "%-26s pass" $item]
            continue
        }
        lappend failed $rule
        lassign [lindex $markers 0] x1 y1 x2 y2
        lappend lines [format "%-26s FAIL %d marker%s, the first over (%g, %g) to (%g, %g) um" \
            $item [llength $markers] [expr {[llength $markers] == 1 ? "" : "s"}] $x1 $y1 $x2 $y2]
    }
    if {[llength $failed]} {
        lappend lines "guard_ring on $cell: [llength $failed] of [dict size $found] rules failed: [join $failed {, }]."
    } else {
        lappend lines "guard_ring on $cell: all [dict size $found] rules passed."
    }
    list $lines $failed
}

package provide rainlight::guard 0.1
