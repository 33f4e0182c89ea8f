package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib rainlight]
package require rainlight::grid
package require rainlight::rules

set kit [file join [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}] sky130A libs.tech]
set tech [file join $kit magic sky130A.tech]
set deck [file join $kit klayout drc sky130A_mr.drc]
set library [file join $kit magic sky130A.tcl]

proc case {name} {
    file join $::root tests cases rules $name
}

# Rules that sky130A.tech gives only in sums or under no name of its own
set unnamed {via.1a via.4a via.5a met2.4 met2.5 nsdm.1}

# The ruleset

test rules-1.1 {a rule outside the set is refused in um} -body {
    rainlight::rules::um met3.1
} -returnCodes error -result {no layout rule met3.1 in the ruleset}

test rules-1.2 {a rule outside the set is refused in counts} -body {
    rainlight::rules::count met3.1
} -returnCodes error -result {no layout rule met3.1 in the ruleset}

test rules-1.3 {rules in counts of the 5 nm grid} -body {
    lmap name {licon.1 licon.11 poly.4 nsdm.1} {rainlight::rules::count $name}
} -result {34 11 15 76}

# Magic's technology file

test rules-2.1 {every rule that the tech file names alone reads back as ours} -body {
    set compared 0
    set differ {}
    foreach name [rainlight::rules::names] {
        if {$name in $unnamed} continue
        if {[catch {rainlight::rules::tech $tech $name} value] || $value != [rainlight::rules::um $name]} {
            lappend differ $name $value
        }
        incr compared
    }
    list [expr {$compared >= 3}] $differ
} -result {1 {}}

test rules-2.2 {the rules given only in sums, or not at all, are refused by name} -body {
    lmap name $unnamed {catch {rainlight::rules::tech $tech $name}}
} -result {1 1 1 1 1 1}

test rules-2.3 {the via1 size with its metal 1 overlap on both sides} -body {
    list [rainlight::rules::tech $tech "via.1a + 2 * via.4a"] \
        [rainlight::grid::um [expr {[rainlight::rules::count via.1a] + 2 * [rainlight::rules::count via.4a]}]]
} -result {0.26 0.26}

test rules-2.4 {metal 1 overlap of via1 in one direction, beyond the other sides} -body {
    list [rainlight::rules::tech $tech "via.5a - via.4a"] \
        [rainlight::grid::um [expr {[rainlight::rules::count via.5a] - [rainlight::rules::count via.4a]}]]
} -result {0.03 0.03}

test rules-2.5 {metal 2 overlap of via1 in one direction, beyond the other sides} -body {
    list [rainlight::rules::tech $tech "met2.5 - met2.4"] \
        [rainlight::grid::um [expr {[rainlight::rules::count met2.5] - [rainlight::rules::count met2.4]}]]
} -result {0.03 0.03}

# The KLayout deck, which writes met2 as m2

test rules-3.1 {the deck's values of the rules that the tech file leaves out} -body {
    lmap {ours theirs} {nsdm.1 nsdm.1 via.4a via.4a via.5a via.5a met2.4 m2.4 met2.5 m2.5} {
        list $ours [rainlight::rules::klayout $deck $theirs] [rainlight::rules::um $ours]
    }
} -result {{nsdm.1 0.38 0.38} {via.4a 0.055 0.055} {via.5a 0.085 0.085} {met2.4 0.055 0.055} {met2.5 0.085 0.085}}

test rules-3.2 {the deck does not know met2 by our name} -body {
    rainlight::rules::klayout $deck met2.4
} -returnCodes error -result "$deck: no rule named met2.4 with a value in um"

# Magic's device generator

test rules-4.1 {every mapped generator entry holds the value of its rule} -body {
    set entries [rainlight::rules::generator $library]
    set differ {}
    foreach {entry name} $rainlight::rules::generator_names {
        if {![dict exists $entries $entry]} {
            lappend differ $entry missing
        } elseif {[dict get $entries $entry] != [rainlight::rules::um $name]} {
            lappend differ $entry [dict get $entries $entry] $name [rainlight::rules::um $name]
        }
    }
    list [dict size $rainlight::rules::generator_names] $differ
} -result {8 {}}

test rules-4.2 {generator entries are read as numbers} -body {
    dict get [rainlight::rules::generator $library] contact_size
} -result 0.17

# Readers refusing what they cannot use

test rules-5.1 {a missing tech file is named} -body {
    rainlight::rules::tech [case no_such.tech] poly.2
} -returnCodes error -result "[case no_such.tech]: Magic technology file not found"

test rules-5.2 {a missing KLayout deck is named} -body {
    rainlight::rules::klayout [case no_such.drc] nsdm.1
} -returnCodes error -result "[case no_such.drc]: KLayout DRC deck not found"

test rules-5.3 {a missing generator library is named} -body {
    rainlight::rules::generator [case no_such.tcl]
} -returnCodes error -result "[case no_such.tcl]: Magic sky130 library not found"

test rules-5.4 {a tech file with no drc section is refused} -body {
    rainlight::rules::tech [case no_drc.tech] poly.2
} -returnCodes error -result "[case no_drc.tech]: no drc section"

test rules-5.5 {a statement continued on the next line is read} -body {
    lmap name {poly.1a poly.2} {rainlight::rules::tech [case short.tech] $name}
} -result {0.15 0.21}

test rules-5.6 {a rule named only after the drc section ends is refused} -body {
    rainlight::rules::tech [case short.tech] licon.1
} -returnCodes error -result "[case short.tech]: no rule named (licon.1)"

test rules-5.7 {a message with no distance before it is refused, quoting the statement} -body {
    rainlight::rules::tech [case no_distance.tech] poly.2
} -returnCodes error -result "[case no_distance.tech]: the rule poly.2 has no distance before its message: spacing allpoly allpoly touching_ok \"poly spacing (poly.2)\""

cleanupTests
