# Mismatch of the pixel output from many pixels in one netlist

package require rainlight::ngspice
package require rainlight::tables

namespace eval ::rainlight::montecarlo {
    namespace export deck figures run mean sigma slope decades spread

    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable pixel_netlist [file join $root build xschem rl_pixel.spice]

    variable samples 200
    variable processes {tt ss ff sf fs}

    # Photocurrents by label, each also run a step below and above for the local slope
    variable currents {100p 1e-10 1n 1e-9 100n 1e-7}
    variable step 0.125
    variable positions {low -1 centre 0 high 1}
}

proc ::rainlight::montecarlo::raw_name {label position} {
    return ${label}_$position.raw
}

# The photocurrent of one op, in A
proc ::rainlight::montecarlo::photocurrent {current position} {
    variable step
    variable positions
    return [format %.10g [expr {$current * 10 ** ([dict get $positions $position] * $step)}]]
}

proc ::rainlight::montecarlo::check_arguments {process temperature seed vdd} {
    variable processes
    if {$process ni $processes} {
        error "unknown corner '$process'; the kit's corners are [join $processes {, }]"
    }
    if {![rainlight::ngspice::number? $temperature]} {
        error "temperature '$temperature' is not a number"
    }
    if {![string is entier -strict $seed] || $seed < 1} {
        error "seed '$seed' is not a positive whole number"
    }
    if {![rainlight::ngspice::number? $vdd] || !($vdd > 0)} {
        error "supply '$vdd' is not a positive number"
    }
}

# The deck includes rl_pixel.spice from its run folder, where run copies the netlist.
proc ::rainlight::montecarlo::deck {record process temperature seed {vdd 1.2}} {
    variable samples
    variable currents
    variable positions
    check_arguments $process $temperature $seed $vdd

    set m4 [dict get $record m4]
    set size "w=[dict get $m4 w] l=[dict get $m4 l] nf=[dict get $m4 nf]"
    set bias [format %.10g [dict get $record column current_na]]n

    set deck [rainlight::tables::header "rainlight montecarlo of $samples pixels, $process $temperature C, seed $seed" \
        $process $temperature _mm]
    append deck ".option seed=$seed\n.include rl_pixel.spice\n\n"
    append deck "Vdd vdd 0 $vdd\n"

    # One master photocurrent
    append deck "Iphoto 0 photo [lindex $currents 1]\nVphoto photo 0 0\n"

    # Pixels, column sources and references
    for {set i 0} {$i < $samples} {incr i} {
        append deck "\nFphoto$i pd$i 0 vphoto 1\n"
        append deck "xpixel$i vdd 0 pd$i vdd col$i rl_pixel\n"
        append deck "xsource$i col$i ref$i 0 0 sky130_fd_pr__nfet_01v8 $size\n"
        append deck "xref$i ref$i ref$i 0 0 sky130_fd_pr__nfet_01v8 $size\n"
        append deck "Iref$i vdd ref$i $bias\n"
    }

    # One raw file an op: looking up 200 vectors by name inside ngspice takes longer than the op.
    append deck "\n[rainlight::tables::control]set filetype=ascii\n"
    set ops 0
    foreach {label current} $currents {
        foreach position [dict keys $positions] {
            append deck "alter iphoto dc = [photocurrent $current $position]\nop\n"
            append deck "write [raw_name $label $position]\ndestroy all\n"
            incr ops
        }
    }
    append deck "echo \"ops = $ops\"\n.endc\n.end\n"
    return $deck
}

# Statistics

proc ::rainlight::montecarlo::numbers {values} {
    foreach value $values {
        if {![rainlight::ngspice::number? $value]} {
            error "'$value' is not a number"
        }
    }
}

proc ::rainlight::montecarlo::mean {values} {
    numbers $values
    if {[llength $values] < 1} {
        error "a mean needs at least one value"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / [llength $values]}]
}

# Sample standard deviation, over N - 1
proc ::rainlight::montecarlo::sigma {values} {
    numbers $values
    lindex [rainlight::tables::statistics $values] 1
}

# The mean secant in mV/dec of outputs (V) a step below and a step above in current,
# positive for a falling output. Every sample must fall.
proc ::rainlight::montecarlo::slope {low high} {
    variable step
    numbers $low
    numbers $high
    if {[llength $low] != [llength $high]} {
        error "[llength $low] outputs below and [llength $high] above"
    }
    set secants {}
    set i 0
    foreach below $low above $high {
        set secant [expr {($below - $above) * 1000 / (2 * $step)}]
        if {!($secant > 0)} {
            error "sample $i does not fall with current: a secant of [format %.4g $secant] mV/dec"
        }
        lappend secants $secant
        incr i
    }
    return [mean $secants]
}

proc ::rainlight::montecarlo::decades {sigma_mv slope} {
    numbers [list $sigma_mv $slope]
    if {!($slope > 0)} {
        error "a slope of $slope mV/dec gives no spread in decades"
    }
    return [expr {$sigma_mv / $slope}]
}

# The figures of one current from the outputs (V) of every sample at its three ops
proc ::rainlight::montecarlo::spread {low centre high} {
    variable samples
    foreach position {low centre high} {
        set count [llength [set $position]]
        if {$count != $samples} {
            error "$count outputs at the $position op, not $samples"
        }
    }
    set sigma_mv [expr {1000 * [sigma $centre]}]
    set slope [slope $low $high]
    return [dict create mean_v [mean $centre] sigma_mv $sigma_mv slope_mv_dec $slope \
        decades [decades $sigma_mv $slope]]
}

# Reading

# The outputs of one raw file, after checking that its op ran at the photocurrent asked for
proc ::rainlight::montecarlo::outputs {path current} {
    variable samples
    set raw [rainlight::ngspice::read_raw $path]
    if {![dict exists $raw i(vphoto)]} {
        error "$path: no photocurrent i(vphoto)"
    }
    set measured [lindex [dict get $raw i(vphoto)] 0]
    if {abs($measured - $current) > 1e-6 * $current} {
        error "$path: the photocurrent is $measured A, not $current A"
    }
    set result {}
    for {set i 0} {$i < $samples} {incr i} {
        if {![dict exists $raw v(col$i)]} {
            error "$path: no output v(col$i)"
        }
        lappend result [lindex [dict get $raw v(col$i)] 0]
    }
    return $result
}

# The figures of each current label, from the raw files of a run folder
proc ::rainlight::montecarlo::figures {folder} {
    variable currents
    variable positions
    set result {}
    foreach {label current} $currents {
        set lists {}
        foreach position [dict keys $positions] {
            set path [file join $folder [raw_name $label $position]]
            lappend lists [outputs $path [photocurrent $current $position]]
        }
        if {[catch {spread {*}$lists} figures]} {
            error "$folder: at $label: $figures"
        }
        dict set result $label $figures
    }
    return $result
}

# One run of the deck as a job for rainlight::ngspice::run_all, which returns the figures
proc ::rainlight::montecarlo::job {record process temperature seed folder {vdd 1.2} {netlist ""}} {
    variable pixel_netlist
    if {$netlist eq ""} {
        set netlist $pixel_netlist
    }
    if {![file readable $netlist]} {
        error "$netlist: pixel netlist not found (make netlists builds it)"
    }
    set channel [open $netlist]
    set text [read $channel]
    close $channel
    if {![regexp -line -nocase {^\.subckt\s+rl_pixel\s+VDD\s+VSS\s+PD\s+SEL\s+COL\s*$} $text]} {
        error "$netlist: no subcircuit rl_pixel with pins VDD VSS PD SEL COL"
    }
    dict create folder $folder deck [deck $record $process $temperature $seed $vdd] expected {ops} \
        files [list rl_pixel.spice $text] after ::rainlight::montecarlo::collect
}

proc ::rainlight::montecarlo::collect {folder figures} {
    figures $folder
}

proc ::rainlight::montecarlo::run {record process temperature seed folder {vdd 1.2} {netlist ""}} {
    set job [job $record $process $temperature $seed $folder $vdd $netlist]
    rainlight::ngspice::run $folder [dict get $job deck] [dict get $job expected] [dict get $job files]
    return [figures $folder]
}

package provide rainlight::montecarlo 0.1
