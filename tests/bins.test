package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib rainlight]
package require rainlight::grid
package require rainlight::bins

set work [file join $root build runs tests bins]
file delete -force $work
file mkdir [file join $work cards]

proc case {name} {
    file join $::root tests cases bins $name
}

# A copy of two_by_two.spice in the work folder, with the first match of each pattern replaced
proc variant {name args} {
    set channel [open [case two_by_two.spice]]
    set text [read $channel]
    close $channel
    foreach {pattern replacement} $args {
        if {![regsub -- $pattern $text $replacement text]} {
            error "two_by_two.spice has no match for '$pattern'"
        }
    }
    set path [file join $::work cards $name.spice]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc names {bins} {
    lmap bin $bins {dict get $bin name}
}

# The card each size gets, or - where none holds it: {W L nf} in um
proc picks {bins sizes} {
    lmap size $sizes {
        lassign $size w l nf
        if {$nf eq ""} {
            set nf 1
        }
        set w [rainlight::grid::count $w W]
        set l [rainlight::grid::count $l L]
        if {[catch {rainlight::bins::select $bins $w $l $nf} bin]} {
            if {![string match "no bin of *" $bin]} {
                error $bin
            }
            set bin {name -}
        }
        dict get $bin name
    }
}

set two [case two_by_two.spice]

# Library

test library-1 {the kit's FET models under PDK_ROOT} -body {
    rainlight::bins::library
} -result [file join $env(PDK_ROOT) $env(PDK) libs.tech combined continuous models_fet.spice]

test library-2 {a kit that is not installed is refused, naming the path} -setup {
    set saved $env(PDK)
    set env(PDK) nokit
} -body {
    rainlight::bins::library
} -cleanup {
    set env(PDK) $saved
} -returnCodes error -result "PDK_ROOT: no FET models at [file join $env(PDK_ROOT) nokit libs.tech combined continuous models_fet.spice]"

# Reading cards

test read-1 {four bins in card order, with limits in picometres} -body {
    rainlight::bins::read $two nfet_03v3_nvt
} -result {{name ntvnative_model.1 lmin 1000000 lmax 2000000 wmin 4000000 wmax 8000000} {name ntvnative_model.2 lmin 500000 lmax 1000000 wmin 4000000 wmax 8000000} {name ntvnative_model.3 lmin 1000000 lmax 2000000 wmin 1000000 wmax 4000000} {name ntvnative_model.4 lmin 500000 lmax 1000000 wmin 1000000 wmax 4000000}}

# Once read, the file can go: its bins and its parse are kept
test read-2 {a file is read once and then served from the cache} -body {
    set path [variant cached]
    set first [rainlight::bins::read $path nfet_03v3_nvt]
    file delete $path
    list [expr {[rainlight::bins::read $path nfet_03v3_nvt] eq $first}] \
        [catch {rainlight::bins::read $path nfet_01v8} message] $message
} -result [list 1 1 "[file join $work cards cached.spice]: no subcircuit sky130_fd_pr__nfet_01v8"]

test read-3 {a missing file is refused, naming it} -body {
    rainlight::bins::read [file join $work cards absent.spice] nfet_03v3_nvt
} -returnCodes error -result "[file join $work cards absent.spice]: model file not found"

test read-4 {a device with no subcircuit is refused} -body {
    rainlight::bins::read $two nokit_fet
} -returnCodes error -result "$two: no subcircuit sky130_fd_pr__nokit_fet"

test read-5 {a subcircuit with no M line is refused, naming its line} -body {
    rainlight::bins::read [variant no_m_line {\nMsky130} "\n*Msky130"] nfet_03v3_nvt
} -returnCodes error -result "[file join $work cards no_m_line.spice]: line 3: subcircuit sky130_fd_pr__nfet_03v3_nvt has no M line"

test read-6 {an M line without a model is refused} -body {
    rainlight::bins::read [variant no_model {d g s b ntvnative_model l = .*?\n} "d g s b\n"] nfet_03v3_nvt
} -returnCodes error -result "[file join $work cards no_model.spice]: line 8: the M line of sky130_fd_pr__nfet_03v3_nvt names no model"

test read-7 {a model with no card is refused} -body {
    rainlight::bins::read [variant no_card {b ntvnative_model l} {b nother_model l}] nfet_03v3_nvt
} -returnCodes error -result "[file join $work cards no_card.spice]: no .model card nother_model for sky130_fd_pr__nfet_03v3_nvt"

test read-8 {a card without a bin suffix has no bins} -body {
    rainlight::bins::read [case no_bins.spice] nfet_03v3_nvt
} -returnCodes error -result "[case no_bins.spice]: line 8: card ntvnative_model has no bins: its name has no .N suffix"

test read-9 {a card without one of its four limits has no bins} -body {
    rainlight::bins::read [variant no_wmax {\+ wmax = 8E-6 } {+ }] nfet_03v3_nvt
} -returnCodes error -result "[file join $work cards no_wmax.spice]: line 13: card ntvnative_model.1 has no bins: wmax is missing"

test read-10 {a limit that is not a number is refused, naming the card} -body {
    rainlight::bins::read [case garbled.spice] nfet_03v3_nvt
} -returnCodes error -result "[case garbled.spice]: line 12: card ntvnative_model.2: lmax '6E-7x' is not a number"

test read-11 {a limit with no value is refused} -body {
    rainlight::bins::read [variant empty {wmin = 4E-6\n} "wmin =\n"] nfet_03v3_nvt
} -returnCodes error -result "[file join $work cards empty.spice]: line 13: card ntvnative_model.1: wmin '' is not a number"

test read-12 {lmin is compared with lmax after rounding to picometres} -body {
    rainlight::bins::read [variant equal {lmin = 1E-6} {lmin = 2E-6}] nfet_03v3_nvt
} -returnCodes error -result "[file join $work cards equal.spice]: line 13: card ntvnative_model.1: lmin 2E-6 is not below lmax 1.9999999999999998E-6"

test read-13 {wmin above wmax is refused} -body {
    rainlight::bins::read [variant upside {wmin = 4E-6} {wmin = 9E-6}] nfet_03v3_nvt
} -returnCodes error -result "[file join $work cards upside.spice]: line 13: card ntvnative_model.1: wmin 9E-6 is not below wmax 8E-6"

test read-14 {a limit given twice is refused} -body {
    rainlight::bins::read [variant twice {version = 4.5} {version = 4.5 lmax = 3E-6}] nfet_03v3_nvt
} -returnCodes error -result "[file join $work cards twice.spice]: line 13: card ntvnative_model.1 gives lmax twice"

test read-15 {parameters that end in a limit's name are not limits} -body {
    rainlight::bins::read [variant lookalike {rdswmin = 0} {rdswmin = 1E-3 xlmax = abc}] nfet_03v3_nvt
    lindex [rainlight::bins::read [variant lookalike_first {rdswmin = 0} {rdswmin = 1E-3}] nfet_03v3_nvt] 0
} -result {name ntvnative_model.1 lmin 1000000 lmax 2000000 wmin 4000000 wmax 8000000}

test read-16 {a subcircuit given twice is refused} -body {
    set path [variant repeated {\.ends sky130_fd_pr__nfet_03v3_nvt\n} ".ends\n.subckt sky130_fd_pr__nfet_03v3_nvt d g s b\n.ends\n"]
    rainlight::bins::read $path nfet_03v3_nvt
} -returnCodes error -result "[file join $work cards repeated.spice]: subcircuit sky130_fd_pr__nfet_03v3_nvt is defined 2 times, at lines 3, 42"

# A card inside a subcircuit belongs to it alone, and ngspice falls back to cards at the top level
test read-17 {cards inside the device's subcircuit come before those elsewhere} -body {
    set path [variant scoped {\.ends sky130_fd_pr__nfet_03v3_nvt\n} [join {
        .ends
        ".subckt sky130_fd_pr__nfet_01v8 d g s b"
        "Mn d g s b ntvnative_model l = {l} w = {w}"
        ".model ntvnative_model.7 nmos"
        "+ lmin = 1.5E-7 lmax = 1E-6 wmin = 4.2E-7 wmax = 1E-4"
        .ends
        ".subckt sky130_fd_pr__pfet_01v8 d g s b"
        "Mp d g s b pshort_model l = {l} w = {w}"
        .ends
        ".subckt sky130_fd_pr__pfet_01v8_lvt d g s b"
        "Mp d g s b ntvnative_model l = {l} w = {w}"
        .ends
        ".model pshort_model.3 pmos"
        "+ lmin = 1.5E-7 lmax = 1E-6 wmin = 4.2E-7 wmax = 1E-4"
        ""
    } \n]]
    list [names [rainlight::bins::read $path nfet_03v3_nvt]] [names [rainlight::bins::read $path nfet_01v8]] \
        [names [rainlight::bins::read $path pfet_01v8]] \
        [catch {rainlight::bins::read $path pfet_01v8_lvt} message] $message
} -result [list {ntvnative_model.1 ntvnative_model.2 ntvnative_model.3 ntvnative_model.4} ntvnative_model.7 pshort_model.3 \
    1 "[file join $work cards scoped.spice]: no .model card ntvnative_model for sky130_fd_pr__pfet_01v8_lvt"]

# Selecting a bin: one grid step either side of every edge and exactly on it

test select-1 {lengths across the edges of the narrow bins} -body {
    picks [rainlight::bins::read $two nfet_03v3_nvt] {
        {2 0.495} {2 0.5} {2 0.505} {2 0.995} {2 1} {2 1.005} {2 1.995} {2 2}
    }
} -result {- ntvnative_model.4 ntvnative_model.4 ntvnative_model.4 ntvnative_model.3 ntvnative_model.3 ntvnative_model.3 -}

test select-2 {lengths across the edges of the wide bins} -body {
    picks [rainlight::bins::read $two nfet_03v3_nvt] {
        {6 0.495} {6 0.5} {6 0.505} {6 0.995} {6 1} {6 1.005} {6 1.995} {6 2}
    }
} -result {- ntvnative_model.2 ntvnative_model.2 ntvnative_model.2 ntvnative_model.1 ntvnative_model.1 ntvnative_model.1 -}

test select-3 {widths across the edges of the short bins} -body {
    picks [rainlight::bins::read $two nfet_03v3_nvt] {
        {0.995 0.75} {1 0.75} {1.005 0.75} {3.995 0.75} {4 0.75} {4.005 0.75} {7.995 0.75} {8 0.75}
    }
} -result {- ntvnative_model.4 ntvnative_model.4 ntvnative_model.4 ntvnative_model.2 ntvnative_model.2 ntvnative_model.2 -}

test select-4 {widths across the edges of the long bins} -body {
    picks [rainlight::bins::read $two nfet_03v3_nvt] {
        {0.995 1.5} {1 1.5} {1.005 1.5} {3.995 1.5} {4 1.5} {4.005 1.5} {7.995 1.5} {8 1.5}
    }
} -result {- ntvnative_model.3 ntvnative_model.3 ntvnative_model.3 ntvnative_model.1 ntvnative_model.1 ntvnative_model.1 -}

test select-5 {with fingers the width of one finger is binned, without rounding} -body {
    picks [rainlight::bins::read $two nfet_03v3_nvt] {
        {8 1.5 2} {7.995 1.5 2} {2 1.5 2} {1.995 1.5 2} {15.995 1.5 2} {16 1.5 2}
        {12 1.5 3} {11.995 1.5 3}
    }
} -result {ntvnative_model.1 ntvnative_model.3 ntvnative_model.3 - ntvnative_model.1 - ntvnative_model.1 ntvnative_model.3}

test select-6 {a size outside every bin is refused with W, W a finger and L} -body {
    rainlight::bins::select [rainlight::bins::read $two nfet_03v3_nvt] 399 300 2
} -returnCodes error -result {no bin of ntvnative_model holds W 1.995 um (0.9975 um a finger) and L 1.5 um}

test select-7 {overlapping cards are refused, naming them} -body {
    set bins [rainlight::bins::read $two nfet_03v3_nvt]
    rainlight::bins::select [linsert $bins end [lindex $bins 0]] 1000 300
} -returnCodes error -result {more than one bin holds W 5 um (5 um a finger) and L 1.5 um: ntvnative_model.1, ntvnative_model.1}

test select-8 {sizes and fingers must be whole numbers} -body {
    set bins [rainlight::bins::read $two nfet_03v3_nvt]
    lmap arguments {{1.5 300 1} {400 0 1} {400 300 0} {400 300 1.5}} {
        catch {rainlight::bins::select $bins {*}$arguments} message
        set message
    }
} -result {{W '1.5' is not a positive count of grid steps} {L '0' is not a positive count of grid steps} {nf '0' is not a whole number of fingers} {nf '1.5' is not a whole number of fingers}}

test select-9 {an empty list of bins is refused} -body {
    rainlight::bins::select {} 400 300
} -returnCodes error -result {no bins to select from}

# Edges, nodes and holding

test edges-1 {the distinct limits of each axis} -body {
    set bins [rainlight::bins::read $two nfet_03v3_nvt]
    list [rainlight::bins::edges $bins l] [rainlight::bins::edges $bins w]
} -result {{500000 1000000 2000000} {1000000 4000000 8000000}}

test edges-2 {an axis other than l or w is refused} -body {
    rainlight::bins::edges [rainlight::bins::read $two nfet_03v3_nvt] vds
} -returnCodes error -result {axis 'vds' is neither l nor w}

test nodes-1 {grid points on both sides of each inner edge are added} -body {
    set bins [rainlight::bins::read $two nfet_03v3_nvt]
    list [rainlight::bins::nodes {100 150 300 399} $bins l] [rainlight::bins::nodes {300 1000} $bins w] \
        [rainlight::bins::nodes {120} $bins l] [rainlight::bins::nodes {200 100} $bins l]
} -result {{100 150 199 200 300 399} {300 799 800 1000} 120 {100 199 200}}

test nodes-2 {a node that is not a grid count is refused} -body {
    rainlight::bins::nodes {100 0.5} [rainlight::bins::read $two nfet_03v3_nvt] l
} -returnCodes error -result {'0.5' is not a whole count of grid steps}

test nodes-3 {an empty list of nodes is refused} -body {
    rainlight::bins::nodes {} [rainlight::bins::read $two nfet_03v3_nvt] l
} -returnCodes error -result {no nodes given}

test holds-1 {a bin holds its min and not its max} -body {
    set bin [lindex [rainlight::bins::read $two nfet_03v3_nvt] 3]
    list [rainlight::bins::holds $bin l 99] [rainlight::bins::holds $bin l 100] [rainlight::bins::holds $bin l 199] \
        [rainlight::bins::holds $bin l 200] [rainlight::bins::holds $bin w 200] [rainlight::bins::holds $bin w 800]
} -result {0 1 1 0 1 0}

# The kit's own cards

test kit-1 {the native device's edges} -body {
    set bins [rainlight::bins::read [rainlight::bins::library] nfet_03v3_nvt]
    list [llength $bins] [rainlight::bins::edges $bins l] [rainlight::bins::edges $bins w]
} -result {8 {500000 600000 908000} {420000 700000 1000000 4000000 101000000}}

test kit-2 {the native device's table lengths with the grid points around its edges} -body {
    rainlight::bins::nodes {100 110 140 160 180 181} [rainlight::bins::read [rainlight::bins::library] nfet_03v3_nvt] l
} -result {100 110 119 120 140 160 180 181}

test kit-3 {the lvt nfet's length edges include 0.18 and 0.25 um} -body {
    set edges [rainlight::bins::edges [rainlight::bins::read [rainlight::bins::library] nfet_01v8_lvt] l]
    list [expr {180000 in $edges}] [expr {250000 in $edges}]
} -result {1 1}

test kit-4 {the kit's top native length of 0.908 um is off the grid, so 0.905 um is the last that fits} -body {
    set bins [rainlight::bins::read [rainlight::bins::library] nfet_03v3_nvt]
    list [dict get [rainlight::bins::select $bins 200 181] name] \
        [catch {rainlight::bins::select $bins 200 182} message] $message
} -result {ntvnative_model.3 1 {no bin of ntvnative_model holds W 1 um (1 um a finger) and L 0.91 um}}

# ngspice picks the same card as select

test ngspice-1 {the card of each native instance matches ngspice 45} -body {
    set folder [file join $work ngspice]
    file delete -force $folder
    file mkdir $folder
    set combined [file dirname [file dirname [rainlight::bins::library]]]
    file copy [file join $combined spinit] [file join $folder .spiceinit]

    set sizes {
        {4 0.9} {3.995 0.9} {1 0.9} {0.995 0.9} {0.7 0.9} {0.695 0.9}
        {1 0.5} {1 0.595} {1 0.6} {1 0.905} {8 0.9 2} {7.99 0.9 2}
    }
    set deck [list "* bins chosen by ngspice for native devices" \
        ".lib [file join $combined sky130.lib.spice] tt" "vd d 0 0.1" "vg g 0 0.5"]
    set shows {}
    set index 0
    foreach size $sizes {
        lassign $size w l nf
        incr index
        set line "x$index d g 0 0 sky130_fd_pr__nfet_03v3_nvt w=$w l=$l"
        if {$nf ne ""} {
            append line " nf=$nf"
        }
        lappend deck $line
        lappend shows "showmod m.x$index.msky130_fd_pr__nfet_03v3_nvt : lmin"
    }
    lappend deck .control op {*}$shows .endc .end
    set channel [open [file join $folder deck.sp] w]
    puts $channel [join $deck \n]
    close $channel

    set here [pwd]
    set saved [array get env SPICE_USERINIT_DIR]
    set env(SPICE_USERINIT_DIR) $folder
    cd $folder
    try {
        set log [exec ngspice -b deck.sp 2>@1]
    } finally {
        cd $here
        unset env(SPICE_USERINIT_DIR)
        array set env $saved
    }
    set channel [open [file join $folder run.log] w]
    puts $channel $log
    close $channel

    set simulated {}
    foreach line [split $log \n] {
        if {[regexp {^\s*model\s+x([0-9]+):(\S+)\s*$} $line -> index card]} {
            lappend simulated x$index $card
        }
    }
    set bins [rainlight::bins::read [rainlight::bins::library] nfet_03v3_nvt]
    set selected {}
    set index 0
    foreach size $sizes {
        lassign $size w l nf
        incr index
        lappend selected x$index [picks $bins [list $size]]
    }
    list [llength $simulated] [expr {$simulated eq $selected}] $simulated
} -result {24 1 {x1 ntvnative_model.1 x2 ntvnative_model.3 x3 ntvnative_model.3 x4 ntvnative_model.5 x5 ntvnative_model.5 x6 ntvnative_model.7 x7 ntvnative_model.4 x8 ntvnative_model.4 x9 ntvnative_model.3 x10 ntvnative_model.3 x11 ntvnative_model.1 x12 ntvnative_model.3}}

cleanupTests
