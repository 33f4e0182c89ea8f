# ngspice runs: one folder, one thread and a fixed seed each, every input written beforehand

namespace eval ::rainlight::ngspice {
    namespace export library section prepare check run run_all read_raw read_binary plot_vectors number?

    # A cluster user sets NGSPICE="srun -n1 ngspice"; every run is one process in its own folder.
    variable program ngspice
    if {[info exists ::env(NGSPICE)] && [string trim $::env(NGSPICE)] ne ""} {
        set program $::env(NGSPICE)
    }

    # Sections of the library already read, by path and name
    variable sections {}

    # Lines that void a run, matched without regard to case. A singular matrix on the way to an
    # operating point is only a warning: ngspice goes on to gmin stepping, and if that fails too
    # it prints an error.
    variable fatal {
        {\merror\M}
        {\mfailed\M}
        {\mfatal\M}
        {\maborted\M}
        {timestep too small}
    }
}

proc ::rainlight::ngspice::kit {} {
    set root [expr {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne "" ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set pdk [expr {[info exists ::env(PDK)] && $::env(PDK) ne "" ? $::env(PDK) : "sky130A"}]
    return [file join $root $pdk libs.tech combined]
}

# The kit's combined library, which ngspice loads several times faster than libs.tech/ngspice
proc ::rainlight::ngspice::library {} {
    set path [file join [kit] sky130.lib.spice]
    if {![file readable $path]} {
        error "PDK_ROOT: no model library at $path"
    }
    return $path
}

# The lines of one section of a model library (`.lib PATH NAME` to `.endl NAME`), with every
# include's path made absolute from the library's folder, so that a deck can hold the section
# itself. ngspice reads every section of the library and all their includes for one `.lib`
# line (about 8 s for the kit's 19 corners), and a section's own lines take under a second. A
# section holds only comments, .param lines and includes; anything else, a section that is not
# there or one that does not end stops the reader, naming the library and the line.
proc ::rainlight::ngspice::section {path name} {
    variable sections
    if {[dict exists $sections $path $name]} {
        return [dict get $sections $path $name]
    }
    if {![file readable $path]} {
        error "$path: model library not found"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set folder [file dirname [file normalize $path]]

    set inside 0
    set ended 0
    set text ""
    set number 0
    foreach line $lines {
        incr number
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {!$inside} {
            if {$keyword eq ".lib" && [llength $words] == 2 && [lindex $words 1] eq $name} {
                set inside 1
            }
            continue
        }
        if {$keyword eq ".endl"} {
            if {[llength $words] > 2 || ([llength $words] == 2 && [lindex $words 1] ne $name)} {
                error "$path line $number: section $name ends with '[string trim $line]'"
            }
            set ended 1
            break
        }
        if {[llength $words] == 0 || [string index $keyword 0] eq "*"} {
            continue
        }
        switch -- $keyword {
            .param {
                append text [string trim $line] \n
            }
            .include - .inc {
                if {[llength $words] != 2} {
                    error "$path line $number: '[string trim $line]' is not an include of one file"
                }
                set file [string trim [lindex $words 1] {"'}]
                set absolute [file join $folder $file]
                if {![file readable $absolute]} {
                    error "$path line $number: $absolute not found"
                }
                append text ".include \"$absolute\"\n"
            }
            default {
                error "$path line $number: section $name holds '[string trim $line]', which is not\
                    a comment, .param or .include"
            }
        }
    }
    if {!$inside} {
        error "$path: no section $name"
    }
    if {!$ended} {
        error "$path: section $name has no .endl"
    }
    dict set sections $path $name $text
    return $text
}

# A decimal number that is finite: ngspice prints nan, inf and -nan where a figure is lost
proc ::rainlight::ngspice::number? {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

proc ::rainlight::ngspice::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# A fresh folder with the deck, the kit's start-up lines and any data files (name, text pairs)
proc ::rainlight::ngspice::prepare {folder deck {files {}}} {
    file delete -force $folder
    file mkdir $folder

    set spinit [file join [kit] spinit]
    if {![file readable $spinit]} {
        error "PDK_ROOT: no ngspice start-up file at $spinit"
    }
    set channel [open $spinit]
    set init [read $channel]
    close $channel
    append init "set num_threads=1\nset numdgt=10\n"
    write_file [file join $folder .spiceinit] $init

    write_file [file join $folder deck.sp] $deck
    foreach {name text} $files {
        write_file [file join $folder $name] $text
    }
    return $folder
}

# Starts ngspice in the folder and returns the pipe; its output goes to run.log
proc ::rainlight::ngspice::launch {folder} {
    variable program
    set here [pwd]
    set saved [array get ::env SPICE_USERINIT_DIR]
    set ::env(SPICE_USERINIT_DIR) [file normalize $folder]
    cd $folder
    try {
        # The shell sends ngspice's output to the log; the pipe only tells when it ends.
        set channel [open |[list sh -c {exec "$@" > run.log 2>&1} sh {*}$program -b deck.sp] r]
    } finally {
        cd $here
        unset ::env(SPICE_USERINIT_DIR)
        array set ::env $saved
    }
    return $channel
}

# The exit code of a finished pipe
proc ::rainlight::ngspice::reap {channel} {
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            return [lindex $code 2]
        }
        if {[lindex $code 0] eq "NONE"} {
            # Text on the pipe's stderr alone; the output itself went to run.log
            return 0
        }
        return -1
    }
    return 0
}

# Reads run.log and returns the expected figures as a dict. Any error line, failed measure,
# missing or non-numeric figure, or a non-zero exit fails the run, naming its folder.
proc ::rainlight::ngspice::check {folder code expected} {
    variable fatal
    set log [file join $folder run.log]
    if {![file readable $log]} {
        error "$folder: ngspice wrote no run.log"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel

    set figures {}
    foreach line [split $text \n] {
        foreach pattern $fatal {
            if {[regexp -nocase -- $pattern $line]} {
                error "$folder: ngspice: [string trim $line]"
            }
        }
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    if {$code != 0} {
        error "$folder: ngspice exited with code $code"
    }

    set results {}
    foreach name $expected {
        if {![dict exists $figures $name]} {
            error "$folder: ngspice printed no value for $name"
        }
        set value [dict get $figures $name]
        if {![number? $value]} {
            error "$folder: $name is '$value', not a number"
        }
        dict set results $name $value
    }
    return $results
}

# The vector names of a raw file's Variables section (its heading line first), which must be
# `count` lines of index, name and type; `where` names the file or plot in an error
proc ::rainlight::ngspice::variable_names {section count where} {
    set names {}
    foreach line [lrange [split $section \n] 1 end] {
        if {[string trim $line] eq ""} continue
        if {[llength $line] < 3 || ![string is integer -strict [lindex $line 0]]} {
            error "$where: garbled variable line '$line'"
        }
        lappend names [lindex $line 1]
    }
    if {[llength $names] != $count} {
        error "$where: [llength $names] variables listed, not $count"
    }
    return $names
}

# An ASCII raw file (`set filetype=ascii`, `write`) as a dict of vector name to its values
proc ::rainlight::ngspice::read_raw {path} {
    if {![file readable $path]} {
        error "[file dirname $path]: ngspice wrote no [file tail $path]"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    if {![regexp -line {^No\. Variables:\s*(\d+)\s*$} $text -> count]
            || ![regexp -line {^No\. Points:\s*(\d+)\s*$} $text -> points]} {
        error "$path: no variable or point count"
    }
    set start [string first "\nVariables:" $text]
    set values [string first "\nValues:" $text]
    if {$start < 0 || $values < $start} {
        error "$path: no Variables or Values section"
    }
    set names [variable_names [string range $text $start+1 $values-1] $count $path]
    set tokens [string range $text $values+8 end]
    if {[llength $tokens] != $points * ($count + 1)} {
        error "$path: [llength $tokens] values, not $points points of $count variables"
    }
    set result {}
    set position 0
    for {set point 0} {$point < $points} {incr point} {
        if {[lindex $tokens $position] != $point} {
            error "$path: point $point is numbered '[lindex $tokens $position]'"
        }
        incr position
        foreach name $names {
            set value [lindex $tokens $position]
            if {![number? $value]} {
                error "$path: $name is '$value', not a number"
            }
            dict lappend result $name $value
            incr position
        }
    }
    return $result
}

# A binary raw file of real plots (`set filetype=binary`, `write`, with appendwrite one plot
# after another) as a list of plots, each a dict of names (the vectors in file order), points
# and values (point after point, every vector of a point in turn, as doubles). Given a command
# prefix, each plot is handed to it as it is read (its number from 1, then the dict) and none
# is kept, so that a large file never stands in memory as numbers all at once.
proc ::rainlight::ngspice::read_binary {path {each ""}} {
    if {![file readable $path]} {
        error "[file dirname $path]: ngspice wrote no [file tail $path]"
    }
    set channel [open $path rb]
    set data [read $channel]
    close $channel

    set plots {}
    set number 0
    set position 0
    set length [string length $data]
    while {$position < $length} {
        incr number
        # The header is text; only a window of the bytes is searched, widened until it holds
        # the marker, so that the file itself stays bytes
        set span 65536
        while 1 {
            set window [string range $data $position [expr {$position + $span - 1}]]
            set marker [string first "Binary:\n" $window]
            if {$marker >= 0 || $position + $span >= $length} {
                break
            }
            set span [expr {$span * 16}]
        }
        if {$marker < 0} {
            error "$path: plot $number has no Binary section"
        }
        set head [string range $window 0 [expr {$marker - 1}]]
        if {![regexp -line {^No\. Variables:\s*(\d+)\s*$} $head -> count]
                || ![regexp -line {^No\. Points:\s*(\d+)\s*$} $head -> points]} {
            error "$path: plot $number has no variable or point count"
        }
        if {![regexp -line {^Flags:\s*real\s*$} $head]} {
            error "$path: plot $number is not real"
        }
        set start [string first "\nVariables:" $head]
        if {$start < 0} {
            error "$path: plot $number has no Variables section"
        }
        set names [variable_names [string range $head $start+1 end] $count "$path: plot $number"]
        set first [expr {$position + $marker + 8}]
        set size [expr {$count * $points}]
        if {$first + 8 * $size > $length} {
            error "$path: plot $number is cut short"
        }
        binary scan $data @${first}q$size values
        set plot [dict create names $names points $points values $values]
        unset values
        if {$each eq ""} {
            lappend plots $plot
        } else {
            {*}$each $number $plot
        }
        set position [expr {$first + 8 * $size}]
    }
    if {!$number} {
        error "$path: no plot"
    }
    return $plots
}

# The vectors of one plot of read_binary as a dict of name to its values, as read_raw gives them
proc ::rainlight::ngspice::plot_vectors {plot} {
    set names [dict get $plot names]
    set count [llength $names]
    set values [dict get $plot values]
    set result {}
    set column 0
    foreach name $names {
        set vector {}
        for {set index $column} {$index < [llength $values]} {incr index $count} {
            lappend vector [lindex $values $index]
        }
        dict set result $name $vector
        incr column
    }
    return $result
}

proc ::rainlight::ngspice::run {folder deck expected {files {}}} {
    prepare $folder $deck $files
    set code [reap [launch $folder]]
    return [check $folder $code $expected]
}

# Runs jobs side by side, at most `parallel` at a time. Each job is a dict with folder, deck,
# expected and optionally files and after (a command prefix given the folder and figures, whose
# result replaces the figures). Returns the results in job order. Every job runs to its end;
# then all failures are reported together.
proc ::rainlight::ngspice::run_all {jobs parallel} {
    variable pool
    if {![string is integer -strict $parallel] || $parallel < 1} {
        error "parallel runs must be a whole number of at least 1, not '$parallel'"
    }
    set pool [dict create running 0 done 0 failures {} results {}]
    set total [llength $jobs]
    set next 0
    while {[dict get $pool done] < $total} {
        while {$next < $total && [dict get $pool running] < $parallel} {
            set job [lindex $jobs $next]
            set folder [dict get $job folder]
            if {[catch {
                prepare $folder [dict get $job deck] [expr {[dict exists $job files] ? [dict get $job files] : {}}]
                set channel [launch $folder]
            } message]} {
                dict lappend pool failures $message
                dict incr pool done
            } else {
                fconfigure $channel -blocking 0
                fileevent $channel readable [list ::rainlight::ngspice::finished $channel $next $job]
                dict incr pool running
            }
            incr next
        }
        if {[dict get $pool running] > 0} {
            vwait ::rainlight::ngspice::pool
        }
    }
    if {[llength [dict get $pool failures]]} {
        error [join [dict get $pool failures] \n]
    }
    set results {}
    for {set index 0} {$index < $total} {incr index} {
        lappend results [dict get $pool results $index]
    }
    return $results
}

proc ::rainlight::ngspice::finished {channel index job} {
    variable pool
    read $channel
    if {![eof $channel]} {
        return
    }
    set folder [dict get $job folder]
    set code [reap $channel]
    if {[catch {
        set figures [check $folder $code [dict get $job expected]]
        if {[dict exists $job after]} {
            set figures [{*}[dict get $job after] $folder $figures]
        }
    } message]} {
        dict lappend pool failures $message
    } else {
        dict set pool results $index $figures
    }
    dict incr pool running -1
    dict incr pool done
}

package provide rainlight::ngspice 0.1
