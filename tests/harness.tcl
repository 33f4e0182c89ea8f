# Runs a bench deck on a stand-in tile the way signoff does, and reads what it prints

lappend auto_path [file join $root lib rainlight]
package require rainlight::sizing
package require rainlight::spec
package require rainlight::benches

# Decks of the bench record in tests/cases, with the specification's limits
proc bench_decks {} {
    global root
    set record [rainlight::sizing::read [file join $root tests cases benches bench.sizing]]
    set config [rainlight::spec::read [file join $root signoff logpixel.limits.toml]]
    set limits [list [rainlight::spec::limit $config slope_mid min] \
        [rainlight::spec::limit $config log_range max]]
    rainlight::benches::decks $record $limits "the bench tests"
}

# The deck in the order signoff gives it, less the models: title, vdd, the cell, then the bench
# without its title. tile is the stand-in's text; parameters are .param pairs.
proc run_deck {folder bench tile parameters} {
    file delete -force $folder
    file mkdir $folder
    set deck [list "* $bench bench on a stand-in tile" ".param vdd=1.2"]
    foreach {parameter value} $parameters {
        lappend deck ".param $parameter=$value"
    }
    lappend deck $tile {*}[lrange [split [dict get [bench_decks] $bench.sp] \n] 1 end]
    set channel [open [file join $folder deck.sp] w]
    puts $channel [join $deck \n]
    close $channel

    # signoff runs ngspice in its HSPICE-compatible mode, printing ten digits
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set ngbehavior=hsa\nset numdgt=10"
    close $channel

    set here [pwd]
    set saved [array get ::env SPICE_USERINIT_DIR]
    set ::env(SPICE_USERINIT_DIR) $folder
    cd $folder
    try {
        set code 0
        if {[catch {exec ngspice -b deck.sp 2>@1} log options]} {
            lassign [dict get $options -errorcode] kind process status
            if {$kind ne "CHILDSTATUS"} {
                return -options $options $log
            }
            set code $status
        }
    } finally {
        cd $here
        unset ::env(SPICE_USERINIT_DIR)
        array set ::env $saved
    }
    set channel [open [file join $folder run.log] w]
    puts $channel $log
    close $channel

    set figures {}
    set errors {}
    foreach line [split $log \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> figure value]} {
            dict set figures $figure $value
        } elseif {[regexp {^\s*Error\M} $line]} {
            lappend errors [string trim $line]
        }
    }
    dict create code $code figures $figures errors $errors
}

# A stand-in tile from tests/cases, with one line swapped for another where a case asks
proc stand_in {name {line ""} {replacement ""}} {
    global root
    set text [tcltest::viewFile $name [file join $root tests cases benches]]
    if {$line ne ""} {
        if {[string first $line $text] < 0} {
            error "$name has no line '$line'"
        }
        set text [string map [list $line $replacement] $text]
    }
    return $text
}

# "ok", or what is missing or off: expected is figure {value tolerance}
proc check_figures {result expected} {
    if {[dict get $result code] != 0 || [llength [dict get $result errors]] > 0} {
        return "exit [dict get $result code]: [join [dict get $result errors] {; }]"
    }
    set wrong {}
    dict for {figure target} $expected {
        lassign $target value tolerance
        if {![dict exists $result figures $figure]} {
            lappend wrong "$figure missing"
            continue
        }
        set printed [dict get $result figures $figure]
        if {![regexp -nocase {^[-+]?[0-9.]+(e[-+]?[0-9]+)?$} $printed]
                || $printed < $value - $tolerance || $printed > $value + $tolerance} {
            lappend wrong "$figure = $printed, not $value"
        }
    }
    expr {$wrong eq {} ? "ok" : [join $wrong {; }]}
}

# What a failed run must look like to signoff: no figures, an error line and a non-zero exit
proc failure {result bench} {
    list figures [dict keys [dict get $result figures]] \
        exit [expr {[dict get $result code] != 0}] \
        error [lsearch -inline -glob [dict get $result errors] "Error: $bench:*"]
}
