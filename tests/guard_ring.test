package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib rainlight]
package require rainlight::guard
package require rainlight::rules

set work [file join $root build runs tests guard_ring]
file delete -force $work
file mkdir $work
set deck [file join $root rules guard_ring.drc]
set cases [file join $root tests cases guard_ring]

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc spit {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# The small layouts, drawn once by KLayout into the run folder
set drawn [catch {exec klayout -b -r [file join $cases draw.rb] -rd out=$work 2>@1} message]

# The rules that fail on one small layout, in the deck's order
proc failing {name} {
    global deck work
    set found [rainlight::guard::run $deck [file join $work $name.gds] ring_case [file join $work $name.lyrdb]]
    lindex [rainlight::guard::verdict $found ring_case] 1
}

proc markers {name rule} {
    global deck work
    dict get [rainlight::guard::run $deck [file join $work $name.gds] ring_case [file join $work $name.lyrdb]] $rule
}

# The deck on drawn rings

test guard-1.0 {the small layouts are drawn} -body {
    list $drawn [lsort [glob -nocomplain -tails -directory $work *.gds]]
} -result {0 {closed.gds closed_ring_last.gds device_on_edge.gds device_outside.gds gap.gds licon_spread.gds missing_contact.gds no_ring.gds untied.gds}}

test guard-1.1 {a closed, contacted and tied ring around its devices passes every rule} -body {
    failing closed
} -result {}

test guard-1.2 {the ring is found when it is written after the devices} -body {
    failing closed_ring_last
} -result {}

test guard-1.3 {a gap of one grid step in the tap fails closed alone} -body {
    failing gap
} -result {closed}

test guard-1.4 {a contact group left out fails both contact rules} -body {
    failing missing_contact
} -result {contacted strapped}

test guard-1.5 {licons one grid step further apart than licon.2 fail contacted alone} -body {
    failing licon_spread
} -result {contacted}

test guard-1.6 {a diffusion whose edge lies on the inner edge of the ring passes} -body {
    failing device_on_edge
} -result {}

test guard-1.7 {a diffusion one grid step outside fails encloses alone} -body {
    failing device_outside
} -result {encloses}

test guard-1.8 {the marker lies on the part outside, on the ring's side of the inner edge} -body {
    markers device_outside encloses
} -result {{-0.005 2 0 3}}

test guard-1.9 {a ring whose metal carries no VSS label fails tied alone} -body {
    failing untied
} -result {tied}

test guard-1.10 {a file with no ring fails every rule} -body {
    failing no_ring
} -result {closed contacted strapped tied encloses}

test guard-1.11 {a cell that the file does not hold is an error} -body {
    rainlight::guard::run $deck [file join $work closed.gds] rl_tile [file join $work other.lyrdb]
} -returnCodes error -match glob -result {klayout * not found in input layout*}

test guard-1.12 {a missing GDS file is an error naming it} -body {
    rainlight::guard::run $deck [file join $work none.gds] ring_case [file join $work none.lyrdb]
} -returnCodes error -match glob -result {*none.gds: GDS file not found}

test guard-1.13 {a missing deck is an error naming it} -body {
    rainlight::guard::run [file join $work none.drc] [file join $work closed.gds] ring_case [file join $work none.lyrdb]
} -returnCodes error -match glob -result {*none.drc: guard ring deck not found}

# The deck's contact rules are the kit's rules that the geometry draws with

test guard-2.1 {the deck's contact sizes and spacings are the kit's} -body {
    set text [slurp $deck]
    set differ {}
    foreach {name rule} {LICON_SIZE licon.1 LICON_SPACE licon.2 MCON_SIZE mcon.1 MCON_SPACE mcon.2} {
        if {![regexp -line "^$name = (\\S+)" $text -> value]} {
            lappend differ "$name missing"
        } elseif {$value != [rainlight::rules::um $rule]} {
            lappend differ "$name $value, $rule [rainlight::rules::um $rule]"
        }
    }
    set differ
} -result {}

# The report reader, on a report of the deck with one marker and on spoiled copies of it

set good [slurp [file join $cases device_outside.lyrdb]]

proc spoiled {name from to} {
    global good work
    set text [string map [list $from $to] $good]
    if {$text eq $good} {
        error "the copy $name is not spoiled: '$from' is not in the report"
    }
    spit [file join $work $name.lyrdb] $text
}

test guard-3.1 {the reader returns every rule, with the marker's box in um} -body {
    rainlight::guard::read [file join $cases device_outside.lyrdb] ring_case
} -result {closed {} contacted {} strapped {} tied {} encloses {{-0.005 2 0 3}}}

test guard-3.2 {a missing report is an error} -body {
    rainlight::guard::read [file join $work none.lyrdb] ring_case
} -returnCodes error -match glob -result {*none.lyrdb: report not found}

test guard-3.3 {a report cut short is an error} -body {
    rainlight::guard::read [spit [file join $work short.lyrdb] [string range $good 0 400]] ring_case
} -returnCodes error -match glob -result {*short.lyrdb: not a report database*}

test guard-3.4 {a report on another cell is an error} -body {
    rainlight::guard::read [spoiled other_cell <top-cell>ring_case <top-cell>rl_pixel] ring_case
} -returnCodes error -match glob -result {*a report on cell 'rl_pixel', not on ring_case}

test guard-3.5 {a report without one of the rules is an error naming it} -body {
    rainlight::guard::read [spoiled no_tied <name>tied</name> <name>latchup</name>] ring_case
} -returnCodes error -match glob -result {*the report has no rule 'tied'}

test guard-3.6 {a report with a rule the deck does not have is an error} -body {
    set text [string map {<name>closed</name> <name>closed</name></category><category><name>latchup</name>} $good]
    rainlight::guard::read [spit [file join $work extra.lyrdb] $text] ring_case
} -returnCodes error -match glob -result {*a rule 'latchup' that is not one of*}

test guard-3.7 {a marker under no rule of the report is an error} -body {
    rainlight::guard::read [spoiled stray <category>encloses</category> <category>spacing</category>] ring_case
} -returnCodes error -match glob -result {*a marker under 'spacing', which is no rule of the report}

test guard-3.8 {a marker whose shape can't be read is an error} -body {
    rainlight::guard::read [spoiled shape (-0.005,2\;-0.005,3\;0,3\;0,2) (a,b)] ring_case
} -returnCodes error -match glob -result {*a marker under 'encloses' with no shape that can be read*}

test guard-3.9 {a report without its list of items is an error} -body {
    set text [regsub {<items>.*</items>} $good {}]
    rainlight::guard::read [spit [file join $work no_items.lyrdb] $text] ring_case
} -returnCodes error -match glob -result {*the report has no list of items}

test guard-3.10 {a rule named twice is an error} -body {
    rainlight::guard::read [spoiled twice <name>strapped</name> <name>closed</name>] ring_case
} -returnCodes error -match glob -result {*named twice ('closed')}

# The verdict

test guard-4.1 {the verdict passes when no rule has a marker} -body {
    lindex [rainlight::guard::verdict {closed {} contacted {} strapped {} tied {} encloses {}} rl_tile] 0 end
} -result {guard_ring on rl_tile: all 5 rules passed.}

test guard-4.2 {the verdict names each failed rule in the deck's order, whichever fails first} -body {
    list [lindex [rainlight::guard::verdict {closed {{0 0 1 1}} contacted {} strapped {} tied {} encloses {{2 2 3 3}}} x] 0 end] \
        [lindex [rainlight::guard::verdict {closed {} contacted {} strapped {} tied {{0 0 1 1}} encloses {}} x] 0 end]
} -result {{guard_ring on x: 2 of 5 rules failed: closed, encloses.} {guard_ring on x: 1 of 5 rules failed: tied.}}

test guard-4.3 {a failed rule's line gives the count and the first marker} -body {
    lindex [rainlight::guard::verdict {closed {} contacted {{0 0 1 1} {4 4 5 5}} strapped {} tied {} encloses {}} x] 0 1
} -result {own/guard_ring/contacted   FAIL 2 markers, the first over (0, 0) to (1, 1) um}

cleanupTests
