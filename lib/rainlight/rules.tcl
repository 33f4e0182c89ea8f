# The kit's layout rules that the pixel geometry uses, by the names that Magic's sky130A.tech
# gives them (nsdm.1, which it does not name, by the name of the kit's KLayout deck)

package require rainlight::grid

namespace eval ::rainlight::rules {
    namespace export um count names about tech klayout generator

    # Name, value in um, and what it limits
    variable rules {
        diff/tap.1   0.15  "diffusion width"
        diff/tap.2   0.42  "transistor width"
        diff/tap.3   0.27  "diffusion spacing, also LV to MV diffusion"
        diff/tap.14  0.29  "MV diffusion width"
        diff/tap.15a 0.30  "MV diffusion spacing"
        poly.1a      0.15  "poly width"
        poly.2       0.21  "poly spacing"
        poly.4       0.075 "poly on field to diffusion"
        poly.5       0.055 "poly on field to tap"
        poly.7       0.25  "diffusion extension beyond a gate"
        poly.8       0.13  "poly extension beyond a gate"
        licon.1      0.17  "contact size"
        licon.2      0.17  "contact spacing"
        licon.5c     0.06  "diffusion overlap of a contact in one direction"
        licon.7      0.12  "tap overlap of a tap contact in one direction"
        licon.8a     0.08  "poly overlap of a poly contact in one direction"
        licon.11     0.055 "diffusion contact to gate"
        licon.14     0.19  "poly contact to diffusion"
        li.1         0.17  "li width"
        li.3         0.17  "li spacing"
        li.5         0.08  "li overlap of a contact in one direction"
        mcon.1       0.17  "mcon size"
        mcon.2       0.19  "mcon spacing"
        met1.1       0.14  "metal 1 width"
        met1.2       0.14  "metal 1 spacing"
        met1.4       0.03  "metal 1 overlap of mcon"
        met1.5       0.06  "metal 1 overlap of mcon in one direction"
        met1.6       0.083 "metal 1 area (um2)"
        via.1a       0.15  "via1 size"
        via.4a       0.055 "metal 1 overlap of via1"
        via.5a       0.085 "metal 1 overlap of via1 in one direction"
        met2.1       0.14  "metal 2 width"
        met2.2       0.14  "metal 2 spacing"
        met2.4       0.055 "metal 2 overlap of via1"
        met2.5       0.085 "metal 2 overlap of via1 in one direction"
        nsd.5a       0.125 "N+ implant enclosure of diffusion"
        psd.5a       0.125 "P+ implant enclosure of diffusion"
        nsdm.1       0.38  "N+ implant spacing"
    }

    # Entries of Magic's sky130 device generator (sky130::ruleset in sky130A.tcl) that hold
    # the same quantity as one of the rules above
    variable generator_names {
        poly_spacing    poly.2
        diff_poly_space poly.4
        gate_extension  poly.8
        contact_size    licon.1
        diff_surround   licon.5c
        poly_surround   licon.8a
        metal_surround  li.5
        mmetal_spacing  met1.2
    }
}

proc ::rainlight::rules::names {} {
    variable rules
    set names {}
    foreach {name value about} $rules {
        lappend names $name
    }
    return $names
}

# A rule's value (um) and what it limits
proc ::rainlight::rules::entry {name} {
    variable rules
    foreach {rule value about} $rules {
        if {$rule eq $name} {
            return [list $value $about]
        }
    }
    error "no layout rule $name in the ruleset"
}

proc ::rainlight::rules::um {name} {
    lindex [entry $name] 0
}

proc ::rainlight::rules::about {name} {
    lindex [entry $name] 1
}

# A rule in counts of the 5 nm grid, kept once worked out because the predictor asks often
proc ::rainlight::rules::count {name} {
    variable counts
    if {![info exists counts($name)]} {
        set counts($name) [rainlight::grid::count [um $name] "rule $name"]
    }
    return $counts($name)
}

proc ::rainlight::rules::slurp {path what} {
    if {![file readable $path]} {
        error "$path: $what not found"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# The value that the drc section of a Magic technology file gives the rule NAME, from the
# first statement whose message names that rule alone, such as "poly spacing < %d (poly.2)".
# The distance is the statement's first whole number, in nm (an area rule's in nm2), and is
# returned in um (um2).
proc ::rainlight::rules::tech {path name} {
    set text [string map [list "\\\n" " "] [slurp $path "Magic technology file"]]
    set lines [split $text \n]
    set first [lsearch -regexp $lines {^drc\s*$}]
    if {$first < 0} {
        error "$path: no drc section"
    }
    foreach line [lrange $lines [expr {$first + 1}] end] {
        if {[regexp {^end\s*$} $line]} break
        if {[regexp {^\s*#} $line]} continue
        set marker [string first "($name)\"" $line]
        if {$marker < 0} continue
        set quote [string last \" [string range $line 0 [expr {$marker - 1}]]]
        set words [string range $line 0 [expr {$quote - 1}]]
        set keyword [lindex $words 0]
        set number [lsearch -inline -regexp [lrange $words 1 end] {^[0-9]+$}]
        if {$number eq ""} {
            error "$path: the rule $name has no distance before its message: [string trim $line]"
        }
        if {$keyword eq "area"} {
            return [expr {$number / 1e6}]
        }
        return [rainlight::grid::um [expr {$number / 5}]]
    }
    error "$path: no rule named ($name)"
}

# The value (um) that the kit's KLayout deck gives the rule NAME in its message, such as
# "nsdm.1 : min. nsdm spacing in periphery : 0.38um"
proc ::rainlight::rules::klayout {path name} {
    set text [slurp $path "KLayout DRC deck"]
    set pattern "\"[string map {. \\.} $name] :\[^\"\]*: (\[0-9.\]+)um\""
    if {![regexp $pattern $text -> value]} {
        error "$path: no rule named $name with a value in um"
    }
    return $value
}

# The entries of sky130::ruleset in Magic's sky130 Tcl library, as a dict of um
proc ::rainlight::rules::generator {path} {
    set text [slurp $path "Magic sky130 library"]
    set entries {}
    foreach {-> name value} [regexp -all -inline {(?n)^\s*dict set ruleset\s+(\w+)\s+(\S+)} $text] {
        if {![string is double -strict $value]} {
            error "$path: ruleset entry $name is not a number: $value"
        }
        dict set entries $name $value
    }
    if {![dict size $entries]} {
        error "$path: no sky130::ruleset entries"
    }
    return $entries
}

package provide rainlight::rules 0.1
