package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib rainlight]
package require rainlight::tables
source [file join $root tests synthetic.tcl]

set work [file join $root build runs tests tables]
file delete -force $work
set good [synthetic::write $work nfet_03v3_nvt tt 27]
set mismatch [rainlight::tables::table_path $work nfet_03v3_nvt tt 27 mismatch]
set diode [synthetic::write_junction $work diode_pw2nd_05v5 tt 27]

# A copy of a fragment changed by an SQL statement
proc edited {path name statement} {
    set copy [file join [file dirname $path] $name.db]
    file copy -force $path $copy
    sqlite3 edit $copy
    edit eval $statement
    edit close
    return $copy
}

# The store

test store-1 {a merged store gives a table's axes, sweep and nodes back} -body {
    set folder [file join $work store-good]
    synthetic::store $folder [list $good $mismatch $diode]
    set path [rainlight::tables::store_path $folder]
    set sweep [rainlight::store::sweep $path nfet_03v3_nvt tt 27]
    set node [rainlight::store::node $path nfet_03v3_nvt tt 27 200 180 10000 1000000]
    list [dict get $sweep w] [dict get $sweep l] [dict get $sweep vds] [dict get $sweep vsb] \
        [llength [dict get $sweep vgs]] \
        [expr {abs([lindex [dict get $node gm_id] 5] / [synthetic::ratio 27 1 0.9 0.01 1] - 1) < 1e-6}]
} -result {{200 800} {100 180} {10000 100000 500000} {0 500000 1000000} 13 1}

test store-2 {the mismatch and junction tables come back with their keys} -body {
    set path [rainlight::tables::store_path [file join $work store-good]]
    set table [rainlight::store::mismatch $path nfet_03v3_nvt tt 27]
    set junction [rainlight::store::junction $path diode_pw2nd_05v5 tt 27]
    list [expr {abs([dict get $table sigma_area [list 800 100 600000 0 1e-6]] / [synthetic::sigma_area 4 0.5 1e-6] - 1) < 1e-12}] \
        [dict get $junction vr] [format %.6g [lindex [dict get $junction leak_area] 1]]
} -result {1 {0.5 1} 4.88561e-13}

test store-3 {a missing table is refused and named} -body {
    synthetic::store [file join $work store-missing] [list $good [file join $work nothing.db]]
} -returnCodes error -match glob -result "*nothing.db: table not found (make tables builds it)"

test store-4 {a table that is given twice breaks the unique key} -body {
    synthetic::store [file join $work store-twice] [list $good $good]
} -returnCodes error -match glob -result "*tt_27.db: UNIQUE constraint failed: sweeps.device, sweeps.process, sweeps.temperature"

test store-5 {a table with a node left out is refused} -body {
    set path [edited $good hole {DELETE FROM nodes WHERE w = 200 AND l = 100 AND vds = 10000 AND vsb = 0}]
    synthetic::store [file join $work store-hole] [list $path]
} -returnCodes error -match glob -result "*tables.db: nfet_03v3_nvt at tt_27 holds 35 grid nodes of W, L, VDS and VSB, not the full 36"

test store-6 {a node whose sweep is shorter than VGS's is refused} -body {
    set path [edited $good short {UPDATE nodes SET gds_id = substr(gds_id, 1, 48) WHERE w = 800 AND vds = 500000}]
    synthetic::store [file join $work store-short] [list $path]
} -returnCodes error -match glob -result "*tables.db: nfet_03v3_nvt at tt_27 has 6 nodes whose gds_id sweep is not as long as VGS's"

test store-7 {a table without rows is refused} -body {
    set path [edited $good empty {DELETE FROM nodes; DELETE FROM sweeps}]
    synthetic::store [file join $work store-empty] [list $path]
} -returnCodes error -match glob -result "*empty.db: the table has no rows"

test store-8 {a corner that is not there is refused, naming the table} -body {
    rainlight::store::sweep [rainlight::tables::store_path [file join $work store-good]] nfet_03v3_nvt ff 85
} -returnCodes error -match glob -result "*tables.db: no table of nfet_03v3_nvt at ff_85 (make tables builds it)"

test store-9 {a sigma of zero in the mismatch table is refused} -body {
    set path [edited $mismatch mismatch-zero {UPDATE mismatch SET sigma_area = 0 WHERE w = 200 AND l = 180 AND density = 1e-12}]
    set folder [file join $work store-zero]
    synthetic::store $folder [list $good $path]
    rainlight::store::mismatch [rainlight::tables::store_path $folder] nfet_03v3_nvt tt 27
} -returnCodes error -match glob -result "*mismatch of nfet_03v3_nvt at tt_27: sigma at W 1 um, L 0.9 um, VDS 0.6 V, VSB 0 V and 1e-*12 A a square is '0.0', not positive"

test store-10 {a garbled number in the junction table is refused} -body {
    set path [edited $diode junction-text {UPDATE junctions SET cap_area = 'x1.5' WHERE vr = 1000000}]
    set folder [file join $work store-text]
    synthetic::store $folder [list $good $path]
    rainlight::store::junction [rainlight::tables::store_path $folder] diode_pw2nd_05v5 tt 27
} -returnCodes error -match glob -result "*junction diode_pw2nd_05v5 at tt_27: 'x1.5' in column cap_area at 1 V is not a number"

test store-11 {a node that the store does not hold is refused, naming it} -body {
    rainlight::store::node [rainlight::tables::store_path [file join $work store-good]] nfet_03v3_nvt tt 27 200 180 20000 0
} -returnCodes error -match glob -result "*tables.db: nfet_03v3_nvt at tt_27, node W 1 um, L 0.9 um, VDS 0.02 V, VSB 0 V is not in the store"

test store-12 {a store that is not there is refused} -body {
    rainlight::store::open [file join $work nowhere tables.db]
} -returnCodes error -match glob -result "*nowhere/tables.db: table store not found (make tables builds it)"

# Sweep conversion: one plot of a binary raw file a sweep, its VGS points each holding the scale
# and the gds, gm, gmbs and ID of each size, in ngspice's order. Hand values for the first
# size (W 4, L 0.5): ID 2 nA, gm 50 nS, gmbs 10 nS, gds 2 nS give ID/(W/L) 0.25 nA, gm/ID 25,
# gms/ID 31, gmb/ID 5 and gds/ID 1 per volt.
proc fake_plots {} {
    set sizes [rainlight::tables::sizes nfet_01v8]
    set names {v(v-sweep)}
    set index 0
    foreach {w l} $sizes {
        foreach quantity {gds gm gmbs} {
            lappend names [rainlight::tables::vector x$index nfet_01v8 $quantity]
        }
        lappend names i([rainlight::tables::vector x$index nfet_01v8 id])
        incr index
    }
    set vgs [rainlight::tables::vgs_axis nfet_01v8]
    set plots {}
    foreach vsb [rainlight::tables::vsb_axis] {
        foreach vds [rainlight::tables::vds_axis nfet_01v8] {
            set values {}
            foreach gate $vgs {
                lappend values $gate
                foreach {w l} $sizes {
                    lappend values 2e-9 5e-8 1e-8 2e-9
                }
            }
            lappend plots [dict create names $names points [llength $vgs] values $values]
        }
    }
    return $plots
}

# Plots as ngspice writes them with filetype binary and appendwrite
proc write_raw {path plots {tail ""}} {
    set channel [open $path wb]
    foreach plot $plots {
        set head "Title: * fake sweep\nDate: today\nPlotname: DC transfer characteristic\nFlags: real\n"
        append head "No. Variables: [llength [dict get $plot names]]\nNo. Points: [dict get $plot points]\nVariables:\n"
        set index 0
        foreach name [dict get $plot names] {
            append head "\t$index\t$name\tvoltage\n"
            incr index
        }
        append head "Binary:\n"
        puts -nonewline $channel [encoding convertto ascii $head]
        set data ""
        foreach value [dict get $plot values] {
            if {$value eq "nan"} {
                append data [binary format w 0x7FF8000000000000]
            } elseif {$value eq "inf"} {
                append data [binary format w 0x7FF0000000000000]
            } else {
                append data [binary format q $value]
            }
        }
        puts -nonewline $channel $data
    }
    puts -nonewline $channel $tail
    close $channel
}

proc fake_sweep {folder {change {}}} {
    set plots [fake_plots]
    if {$change ne ""} {
        set plots [{*}$change $plots]
    }
    file delete -force $folder
    file mkdir $folder
    write_raw [file join $folder sweep.raw] $plots
    return $folder
}

# The nodes of a fake sweep, written into a fragment, or the error that stopped it
proc sweep_nodes {name change} {
    set folder [fake_sweep [file join $::work $name] $change]
    set path [file join $folder nodes.db]
    rainlight::store::fragment $path [list ::rainlight::tables::table_nodes nfet_01v8 $folder tt 27]
    return $path
}

# Sets value `index` of plot `plot`
proc set_value {plot index value plots} {
    set values [dict get [lindex $plots $plot] values]
    lset values $index $value
    lset plots $plot [dict replace [lindex $plots $plot] values $values]
    return $plots
}

test sweep-1 {a sweep point becomes a node of ratios, checked by hand} -body {
    set path [sweep_nodes sweep-good {}]
    sqlite3 nodes $path
    set count [nodes onecolumn {SELECT count(*) FROM nodes}]
    nodes close
    set node [rainlight::store::node $path nfet_01v8 tt 27 800 100 50000 0]
    list $count [llength [dict get $node id_wl]] \
        [lmap name {id_wl gm_id gms_id gmb_id gds_id} {format %.6g [lindex [dict get $node $name] 0]}]
} -result [list [expr {7 * 21 * 5}] 61 {2.5e-10 25 31 5 1}]

test sweep-2 {a run with a sweep missing is refused} -body {
    sweep_nodes sweep-short {apply {{plots} {lrange $plots 0 end-1}}}
} -returnCodes error -match glob -result "*sweep-short/sweep.raw: 146 sweeps, not 147"

test sweep-3 {a sweep out of VGS order is refused} -body {
    sweep_nodes sweep-order {apply {{plots} {set_value 0 21 -0.3 $plots}}}
} -returnCodes error -match glob -result "*sweep-order/sweep.raw: sweep 1 is at VGS -0.3, not -0.275"

test sweep-4 {a sweep value that is not finite is refused} -body {
    sweep_nodes sweep-nan {apply {{plots} {set_value 5 3 nan $plots}}}
} -returnCodes error -match glob -result "*sweep-nan/sweep.raw: sweep 6 (VSB 0, VDS 0.10) holds a value that is not finite"

test sweep-9 {an infinite value, late in a sweep, is refused} -body {
    sweep_nodes sweep-inf {apply {{plots} {set_value 7 [expr {21 * 60 + 18}] inf $plots}}}
} -returnCodes error -match glob -result "*sweep-inf/sweep.raw: sweep 8 (VSB 0, VDS 0.12) holds a value that is not finite"

test sweep-5 {a raw file cut short is refused} -body {
    set folder [fake_sweep [file join $work sweep-cut]]
    set path [file join $folder sweep.raw]
    set size [file size $path]
    set channel [open $path r+]
    chan truncate $channel [expr {$size - 8}]
    close $channel
    rainlight::store::fragment [file join $folder nodes.db] [list ::rainlight::tables::table_nodes nfet_01v8 $folder tt 27]
} -returnCodes error -match glob -result "*sweep-cut/sweep.raw: plot 147 is cut short"

test sweep-7 {a sweep without one instance's gm is refused, naming the vector and the one in its place} -body {
    sweep_nodes sweep-vector {apply {{plots} {
        lmap plot $plots {dict replace $plot names [lreplace [dict get $plot names] 6 6 @m.x1.other\[gm\]]}
    }}}
} -returnCodes error -match glob -result "*sweep-vector/sweep.raw: sweep 1 holds '@m.x1.other\\\[gm\\\]' where the deck's order has '@m.x1.msky130_fd_pr__nfet_01v8\\\[gm\\\]'"

test sweep-8 {a sweep with fewer points than VGS has is refused} -body {
    sweep_nodes sweep-points {apply {{plots} {
        set plot [lindex $plots 3]
        lset plots 3 [dict replace $plot points 60 values [lrange [dict get $plot values] 0 end-21]]
        return $plots
    }}}
} -returnCodes error -match glob -result "*sweep-points/sweep.raw: sweep 4 has 60 points, not 61"

test sweep-6 {a fragment that fails leaves no file behind} -body {
    catch {sweep_nodes sweep-gone {apply {{plots} {lrange $plots 0 end-1}}}}
    list [file exists [file join $work sweep-gone nodes.db]] [file exists [file join $work sweep-gone nodes.db.new]]
} -result {0 0}

# Source junction arithmetic: 2 A/um2, 3 A/um of ps and -1 A/um of gate width, with no
# constant, on the four geometries {as ps W} {10 20 8} {30 40 8} {10 40 16} {20 60 12}
# give 72, 172, 124 and 208 by hand
test solve-1 {the source junction's parts come back from its four geometries} -body {
    lmap value [rainlight::tables::solve {{10 20 8 1} {30 40 8 1} {10 40 16 1} {20 60 12 1}} {72 172 124 208}] {
        format %.10g [expr {abs($value) < 1e-9 ? 0 : $value}]}
} -result {2 3 -1 0}

test solve-2 {the same parts with the geometries in another order} -body {
    lmap value [rainlight::tables::solve {{20 60 12 1} {10 40 16 1} {30 40 8 1} {10 20 8 1}} {208 124 172 72}] {
        format %.10g [expr {abs($value) < 1e-9 ? 0 : $value}]}
} -result {2 3 -1 0}

test solve-3 {geometries that do not tell the parts apart are refused} -body {
    rainlight::tables::solve {{10 20 8 1} {20 40 16 2} {10 40 16 1} {20 60 12 1}} {1 2 3 4}
} -returnCodes error -result {the geometries do not tell the parts apart}

test source-1 {the source deck reads the junction's own figures of every geometry at every bias} -body {
    set deck [rainlight::tables::source_deck nfet_01v8_lvt tt 85]
    list [regexp -all {sky130_fd_pr__nfet_01v8_lvt w=\S+ l=0.35 as=\S+ ps=\S+ ad=0 pd=0} $deck] \
        [regexp -all {\[ibs\]} $deck] [regexp -all {\[capbs\]} $deck]
} -result {4 48 48}

test source-2 {a device without a tabulated source junction is refused} -body {
    rainlight::tables::source nfet_03v3_nvt tt 27 $work $work
} -returnCodes error -match glob -result "no source junction is tabulated for 'nfet_03v3_nvt'*"

# Nodes on the bin edges

test nodes-1 {the native device has a node either side of every edge of its cards} -body {
    list [rainlight::tables::axis_nodes nfet_03v3_nvt w] [rainlight::tables::axis_nodes nfet_03v3_nvt l] \
        [rainlight::tables::axis_nodes nfet_03v3_nvt l mismatch]
} -result {{84 139 140 199 200 400 799 800 1600} {100 119 120 140 160 180 181} {100 119 120 150 181}}

test nodes-2 {a device whose bins join keeps its own nodes} -body {
    rainlight::tables::axis_nodes nfet_01v8_lvt w
} -result {200 600 1000 1400 8000}

test nodes-3 {the lvt load's VDS axis reaches 20 mV} -body {
    lrange [rainlight::tables::vds_axis nfet_01v8_lvt] 0 6
} -result {0.02 0.025 0.03 0.035 0.04 0.045 0.05}

# Junction arithmetic: 2 A/um2 and 3 A/um on a square (10000 um2, 400 um) and a strip
# (10000 um2, 20002 um) give 21200 and 80006 by hand
test split-1 {a figure of a square and a strip splits into area and edge parts} -body {
    lmap value [rainlight::tables::split_geometry 21200 80006 {10000 400} {10000 20002}] {format %.10g $value}
} -result {2 3}

test split-2 {the same split with the junctions given the other way round} -body {
    lmap value [rainlight::tables::split_geometry 80006 21200 {10000 20002} {10000 400}] {format %.10g $value}
} -result {2 3}

test split-3 {two junctions of one shape cannot be split} -body {
    rainlight::tables::split_geometry 1 2 {100 40} {200 80}
} -returnCodes error -match glob -result "*proportional sizes*"

test statistics-1 {mean and sample standard deviation against a hand value} -body {
    lassign [rainlight::tables::statistics {2 4 4 4 5 5 7 9}] mean sigma
    list $mean [format %.6f $sigma] [format %.6f [expr {sqrt(32.0 / 7)}]]
} -result {5.0 2.138090 2.138090}

test statistics-2 {one value has no spread} -body {
    rainlight::tables::statistics {1.0}
} -returnCodes error -result {a spread needs at least two values, not 1}

test axes-1 {the native VDS axis starts at 0.5 mV, holds 50 mV once and rises} -body {
    set axis [rainlight::tables::vds_axis nfet_03v3_nvt]
    set rising 1
    foreach a [lrange $axis 0 end-1] b [lrange $axis 1 end] {
        if {!($b > $a)} {
            set rising 0
        }
    }
    list [lindex $axis 0] [llength [lsearch -all -real $axis 0.05]] $rising [lindex $axis end]
} -result {0.0005 1 1 1.2}

test axes-2 {VSB reaches 1.2 V in steps of at most 0.2 V} -body {
    set axis [rainlight::tables::vsb_axis]
    set widest 0
    foreach a [lrange $axis 0 end-1] b [lrange $axis 1 end] {
        set widest [expr {max($widest, $b - $a)}]
    }
    list [lindex $axis 0] [lindex $axis end] [expr {$widest <= 0.2 + 1e-12}]
} -result {0 1.2 1}

test axes-3 {every transistor has at least four lengths} -body {
    lmap device [dict keys $rainlight::tables::devices] {
        expr {[llength [dict get $rainlight::tables::devices $device lengths]] >= 4}
    }
} -result {1 1 1 1}

test corner-1 {corner names follow signoff's, m for minus} -body {
    list [rainlight::tables::corner_name tt -20] [rainlight::tables::corner_name sf 85]
} -result {tt_m20 sf_85}

test corner-2 {a process the kit does not have is refused} -body {
    rainlight::tables::check_corner nokit 27
} -returnCodes error -match glob -result "unknown corner 'nokit'*"

test corner-3 {a temperature without tables is refused} -body {
    rainlight::tables::check_corner tt 125
} -returnCodes error -match glob -result "temperature '125' is not tabulated*"

test device-1 {an unknown transistor is refused} -body {
    rainlight::tables::device nokit_fet
} -returnCodes error -match glob -result "unknown transistor 'nokit_fet'*"

# The profile of the table runs

# Writes a line for every run of the store, each of `seconds`, started one after another, with
# the wall times given for some runs as {device kind where seconds}
proc profile_folder {name seconds {special {}}} {
    set folder [file join $::work profile-$name]
    file delete -force $folder
    set start 1000000
    foreach run [rainlight::tables::runs] {
        lassign $run device kind where
        set wall $seconds
        foreach entry $special {
            if {[lrange $entry 0 2] eq $run} {
                set wall [lindex $entry 3]
            }
        }
        set path [rainlight::tables::profile_path $folder $device $where $kind]
        file mkdir [file dirname $path]
        set channel [open $path w]
        puts $channel "$device $kind $where $start [expr {$start + int(1000 * $wall)}]"
        close $channel
        incr start 500
    }
    return $folder
}

test profile-1 {the runs are summed by device and kind, with the longest run and the span} -body {
    set text [rainlight::tables::profile [profile_folder sums 2]]
    list [llength [rainlight::tables::runs]] \
        [regexp -line {^nfet_03v3_nvt\s+mismatch\s+5\s+10\.0\s+2\.0\s+tt$} $text] \
        [regexp -line {^nfet_01v8_lvt\s+source\s+15\s+30\.0\s+2\.0\s+tt_m20$} $text] \
        [regexp -line {^every run: 220\.0 s; first start to last end: 56\.5 s$} $text]
} -result {110 1 1 1}

test profile-2 {the longest run is found whichever of two comes first, and the largest sum leads} -body {
    set first [rainlight::tables::profile [profile_folder first 1 {{nfet_01v8 dc ss_27 9.5} {nfet_01v8 dc ff_85 9.4}}]]
    set second [rainlight::tables::profile [profile_folder second 1 {{nfet_01v8 dc ss_27 9.4} {nfet_01v8 dc ff_85 9.5}}]]
    list [lindex [split $first \n] 1] [lindex [split $second \n] 1]
} -result {{nfet_01v8          dc           15       31.9        9.5  ss_27} {nfet_01v8          dc           15       31.9        9.5  ff_85}}

test profile-3 {a run without its line stops the profile and is named} -body {
    set folder [profile_folder missing 1]
    file delete [rainlight::tables::profile_path $folder pfet_01v8_lvt fs mismatch]
    rainlight::tables::profile $folder
} -returnCodes error -match glob -result {*profile/pfet_01v8_lvt/fs.mismatch: no wall time of the mismatch run of pfet_01v8_lvt at fs (make tables writes it)}

test profile-4 {a garbled line, a line of another run and an end before the start are refused} -body {
    set results {}
    foreach text {"nfet_01v8 dc tt_27 1000 x" "nfet_01v8 dc tt_85 1000 2000" "nfet_01v8 dc tt_27 2000 1000" ""} {
        set folder [profile_folder garbled 1]
        set channel [open [rainlight::tables::profile_path $folder nfet_01v8 tt_27 dc] w]
        puts $channel $text
        close $channel
        lappend results [catch {rainlight::tables::profile $folder} message] \
            [string match "*tt_27.dc: '$text' is not a line of 'nfet_01v8 dc tt_27 START_MS END_MS'" $message]
    }
    set results
} -result {1 1 1 1 1 1 1 1}

test profile-5 {timed writes the line that the profile reads, and returns the script's result} -body {
    set folder [file join $work profile-timed]
    file delete -force $folder
    set result [rainlight::tables::timed $folder mismatch nfet_01v8 ss {expr {6 * 7}}]
    set channel [open [rainlight::tables::profile_path $folder nfet_01v8 ss mismatch]]
    set line [string trim [read $channel]]
    close $channel
    list $result [regexp {^nfet_01v8 mismatch ss ([0-9]+) ([0-9]+)$} $line -> start end] [expr {$end >= $start}]
} -result {42 1 1}

test profile-6 {a run that fails writes no line} -body {
    set folder [file join $work profile-failed]
    file delete -force $folder
    list [catch {rainlight::tables::timed $folder dc nfet_01v8 tt_27 {error "no run"}} message] $message \
        [file exists [rainlight::tables::profile_path $folder nfet_01v8 tt_27 dc]]
} -result {1 {no run} 0}

test seed-1 {every deck of every device, process and share has a seed of its own} -body {
    set seeds {}
    foreach device [rainlight::tables::devices] {
        foreach process $rainlight::tables::processes {
            foreach share {0 1 39 999} {
                lappend seeds [rainlight::tables::seed $device $process $share]
            }
        }
    }
    list [llength $seeds] [llength [lsort -unique $seeds]] [rainlight::tables::seed nfet_01v8_lvt ss 2]
} -result {100 100 101002}

test seed-2 {a share of 1000 or more, below 0 or not whole is refused} -body {
    set results {}
    foreach share {1000 -1 1.5} {
        lappend results [catch {rainlight::tables::seed nfet_01v8 tt $share} message] $message
    }
    set results
} -result {1 {mismatch deck share '1000' of nfet_01v8 is not a whole number from 0 to 999} 1 {mismatch deck share '-1' of nfet_01v8 is not a whole number from 0 to 999} 1 {mismatch deck share '1.5' of nfet_01v8 is not a whole number from 0 to 999}}

test seed-3 {every device's sizes fit in 1000 decks} -body {
    set largest 0
    foreach device [dict keys $rainlight::tables::devices] {
        set largest [expr {max($largest, [llength [rainlight::tables::sizes $device mismatch]] / 2)}]
    }
    expr {$largest <= 1000}
} -result 1

test mismatch-deck-1 {a deck runs every condition at the three temperatures, each into its own raw file} -body {
    set deck [rainlight::tables::mismatch_deck nfet_03v3_nvt tt 100100 {1 0.5 2 0.9} \
        [rainlight::tables::mismatch_conditions nfet_03v3_nvt]]
    list [regexp -all -line {^option temp=(-20|27|85)$} $deck] [regexp -all -line {^op$} $deck] \
        [regexp -line {^write mismatch_2_7\.raw$} $deck] [regexp -line {^\.temp -20$} $deck] \
        [regexp -line {^\.option seed=100100$} $deck] [regexp -all -line {^x\S+ .* sky130_fd_pr__nfet_03v3_nvt } $deck]
} -result {3 24 1 1 1 400}

test mismatch-deck-2 {the deck saves the source and every gate, and writes binary raw files} -body {
    set deck [rainlight::tables::mismatch_deck nfet_01v8 ss 100100 {4 1 4 2} \
        [rainlight::tables::mismatch_conditions nfet_01v8]]
    set saved {}
    foreach {line names} [regexp -all -inline -line {^\.save (.*)$} $deck] {
        lappend saved {*}$names
    }
    list [llength $saved] [lindex $saved 0] [lindex $saved end] [llength [lsort -unique $saved]] \
        [regexp -line {^set filetype=binary$} $deck]
} -result {401 v(s) v(gg1_199) 401 1}

test gates-1 {a gate voltage that is missing or not finite is refused} -body {
    set raw {}
    for {set i 0} {$i < 200} {incr i} {
        dict set raw v(gg0_$i) [list [expr {0.5 + $i * 1e-4}]]
    }
    set results [list [llength [rainlight::tables::gate_voltages $raw g0 here]]]
    foreach value {nan Inf x} {
        set bad [dict replace $raw v(gg0_7) [list $value]]
        lappend results [catch {rainlight::tables::gate_voltages $bad g0 here} message] $message
    }
    lappend results [catch {rainlight::tables::gate_voltages [dict remove $raw v(gg0_3)] g0 here} message] $message
} -result {200 1 {here: gate voltage v(gg0_7) is 'nan', not a finite number} 1 {here: gate voltage v(gg0_7) is 'Inf', not a finite number} 1 {here: gate voltage v(gg0_7) is 'x', not a finite number} 1 {here: no gate voltage v(gg0_3)}}

test run-path-1 {every run's fragment is the one its own command writes} -body {
    set wrong {}
    foreach run [rainlight::tables::runs] {
        lassign $run device kind where
        if {$kind eq "mismatch"} {
            set written [rainlight::tables::mismatch_path $work $device $where]
        } else {
            lassign [split [string map {_m _-} $where] _] process temperature
            set written [rainlight::tables::table_path $work $device $process $temperature \
                [expr {$kind eq "dc" ? "" : $kind}]]
        }
        if {[rainlight::tables::run_path $work $run] ne $written} {
            lappend wrong $run
        }
    }
    list [llength [rainlight::tables::runs]] $wrong
} -result {110 {}}

cleanupTests
