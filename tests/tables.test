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

# Sweep conversion: one ngspice data line a VGS point, the scale and then ID, gm, gmbs and gds
# of each size. Hand values for the first size (W 4, L 0.5): ID 2 nA, gm 50 nS, gmbs 10 nS,
# gds 2 nS give ID/(W/L) 0.25 nA, gm/ID 25, gms/ID 31, gmb/ID 5 and gds/ID 1 per volt.
proc fake_sweep {folder {change {}}} {
    set sizes [rainlight::tables::sizes nfet_01v8]
    set lines {}
    foreach vsb [rainlight::tables::vsb_axis] {
        foreach vds [rainlight::tables::vds_axis nfet_01v8] {
            foreach vgs [rainlight::tables::vgs_axis nfet_01v8] {
                set line [list $vgs]
                foreach {w l} $sizes {
                    lappend line 2e-9 5e-8 1e-8 2e-9
                }
                lappend lines $line
            }
        }
    }
    if {$change ne ""} {
        set lines [{*}$change $lines]
    }
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder sweep.txt] w]
    puts $channel [join $lines \n]
    close $channel
    return $folder
}

# The nodes of a fake sweep, written into a fragment, or the error that stopped it
proc sweep_nodes {name change} {
    set folder [fake_sweep [file join $::work $name] $change]
    set path [file join $folder nodes.db]
    rainlight::store::fragment $path [list ::rainlight::tables::table_nodes nfet_01v8 $folder tt 27]
    return $path
}

test sweep-1 {a sweep line becomes a node of ratios, checked by hand} -body {
    set path [sweep_nodes sweep-good {}]
    sqlite3 nodes $path
    set count [nodes onecolumn {SELECT count(*) FROM nodes}]
    nodes close
    set node [rainlight::store::node $path nfet_01v8 tt 27 800 100 50000 0]
    list $count [llength [dict get $node id_wl]] \
        [lmap name {id_wl gm_id gms_id gmb_id gds_id} {format %.6g [lindex [dict get $node $name] 0]}]
} -result [list [expr {7 * 21 * 5}] 61 {2.5e-10 25 31 5 1}]

test sweep-2 {a sweep with a point missing is refused} -body {
    sweep_nodes sweep-short {apply {{lines} {lrange $lines 0 end-1}}}
} -returnCodes error -match glob -result "*sweep-short: sweep.txt holds 8966 points, not 8967"

test sweep-3 {a sweep out of VGS order is refused} -body {
    sweep_nodes sweep-order {apply {{lines} {lset lines 1 0 -0.3; return $lines}}}
} -returnCodes error -match glob -result "*sweep-order: sweep.txt line 2 is at VGS -0.3, not -0.275"

test sweep-4 {a sweep value that is not a number is refused} -body {
    sweep_nodes sweep-nan {apply {{lines} {lset lines 5 3 nan; return $lines}}}
} -returnCodes error -match glob -result "*sweep-nan: sweep.txt line 6 holds 'nan'"

test sweep-5 {a sweep line with a value missing is refused} -body {
    sweep_nodes sweep-cut {apply {{lines} {lset lines 7 [lrange [lindex $lines 7] 0 end-1]; return $lines}}}
} -returnCodes error -match glob -result "*sweep-cut: sweep.txt line 8 has 20 values, not 21"

test sweep-6 {a fragment that fails leaves no file behind} -body {
    catch {sweep_nodes sweep-gone {apply {{lines} {lrange $lines 0 end-1}}}}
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

cleanupTests
