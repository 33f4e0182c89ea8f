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

# Table reader

test read-1 {a complete table gives its four axes and one VGS sweep a node} -body {
    set table [rainlight::tables::read_table $good]
    list [dict get $table w] [dict get $table l] [dict get $table vds] [dict get $table vsb] \
        [dict size [dict get $table nodes]] [llength [dict get $table nodes 1,0,2,1 vgs]]
} -result {{1 4} {0.5 0.9} {0.01 0.1 0.5} {0 0.5 1} 36 13}

test read-2 {a node's lists follow VGS, with the ratios of the law} -body {
    set node [dict get [rainlight::tables::read_table $good] nodes 0,1,0,2]
    list [lindex [dict get $node vgs] 0] \
        [expr {abs([lindex [dict get $node gm_id] 5] / [synthetic::ratio 27 1 0.9 0.01 1] - 1) < 1e-12}]
} -result {-0.4 1}

test read-3 {a missing table is refused and named} -body {
    rainlight::tables::read_table [file join $work nothing.csv]
} -returnCodes error -match glob -result "*nothing.csv: table not found (make tables builds it)"

test read-4 {a truncated row is refused with its line} -body {
    set path [synthetic::edit $good [file join $work truncated.csv] {apply {{lines} {
        lset lines 40 [join [lrange [split [lindex $lines 40] ,] 0 6] ,]
        return $lines
    }}}]
    rainlight::tables::read_table $path
} -returnCodes error -match glob -result "*truncated.csv: line 41 has 7 cells, not 10"

test read-5 {a cell that is not a number is refused with its line and column} -body {
    set path [synthetic::edit $good [file join $work garbled.csv] {apply {{lines} {
        set cells [split [lindex $lines 12] ,]
        lset cells 7 1.2.3
        lset lines 12 [join $cells ,]
        return $lines
    }}}]
    rainlight::tables::read_table $path
} -returnCodes error -match glob -result "*garbled.csv: line 13, column gms_id: '1.2.3' is not a number"

test read-6 {nan in a cell is refused} -body {
    set path [synthetic::edit $good [file join $work nan.csv] {apply {{lines} {
        set cells [split [lindex $lines 3] ,]
        lset cells 5 nan
        lset lines 3 [join $cells ,]
        return $lines
    }}}]
    rainlight::tables::read_table $path
} -returnCodes error -match glob -result "*nan.csv: line 4, column id_wl: 'nan' is not a number"

test read-7 {other columns are refused} -body {
    set path [synthetic::edit $good [file join $work header.csv] {apply {{lines} {
        lset lines 0 [string map {gds_id gd_id} [lindex $lines 0]]
        return $lines
    }}}]
    rainlight::tables::read_table $path
} -returnCodes error -match glob -result "*header.csv: columns are 'w,l,vds,vsb,vgs,id_wl,gm_id,gms_id,gmb_id,gd_id', not *"

test read-8 {a grid with a node left out is refused} -body {
    set path [synthetic::edit $good [file join $work hole.csv] {apply {{lines} {
        lreplace $lines 1 13
    }}}]
    rainlight::tables::read_table $path
} -returnCodes error -match glob -result "*hole.csv: 35 grid nodes of W, L, VDS and VSB, not the full 36"

test read-9 {a node whose VGS sweep lost a point is refused} -body {
    set path [synthetic::edit $good [file join $work short.csv] {apply {{lines} {
        lreplace $lines 20 20
    }}}]
    rainlight::tables::read_table $path
} -returnCodes error -match glob -result "*short.csv: the VGS sweep at W, L, VDS and VSB of * differs from the first node's"

test read-10 {a header without rows is refused} -body {
    set path [synthetic::edit $good [file join $work empty.csv] {apply {{lines} {
        lrange $lines 0 0
    }}}]
    rainlight::tables::read_table $path
} -returnCodes error -match glob -result "*empty.csv: table has no rows"

test mismatch-1 {the mismatch table gives its axes and sigma x sqrt(WL)} -body {
    set table [rainlight::tables::read_mismatch $mismatch]
    list [dict get $table w] [dict get $table l] [dict get $table density] \
        [expr {abs([dict get $table sigma_area 1,0,2] / [synthetic::sigma_area 4 0.5 1e-6] - 1) < 1e-12}]
} -result {{1 4} {0.5 0.9} {1e-12 1e-09 1e-06} 1}

test mismatch-2 {a mismatch table with a row left out is refused} -body {
    set path [synthetic::edit $mismatch [file join $work mismatch-hole.csv] {apply {{lines} {
        lreplace $lines 2 2
    }}}]
    rainlight::tables::read_mismatch $path
} -returnCodes error -match glob -result "*mismatch-hole.csv: no row for W 1, L 0.5 and 1e-09 A"

test mismatch-3 {a sigma of zero is refused} -body {
    set path [synthetic::edit $mismatch [file join $work mismatch-zero.csv] {apply {{lines} {
        set cells [split [lindex $lines 4] ,]
        lset cells 5 0
        lset lines 4 [join $cells ,]
        return $lines
    }}}]
    rainlight::tables::read_mismatch $path
} -returnCodes error -match glob -result "*mismatch-zero.csv: sigma at W 1 L 0.9 and 1e-12 A is '0', not positive"

test junction-1 {the junction table is read as columns in bias order} -body {
    set path [synthetic::write_junction $work diode_pw2nd_05v5 tt 27]
    set table [rainlight::tables::read_junction $path]
    list [dict get $table vr] [format %.6g [lindex [dict get $table leak_area] 1]]
} -result {{0.5 1} 4.88561e-13}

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

test sweep-1 {a sweep line becomes a row of ratios, checked by hand} -body {
    set rows [rainlight::tables::table_rows nfet_01v8 [fake_sweep [file join $work sweep-good]]]
    list [llength $rows] [lmap value [lindex $rows 0] {format %.10g $value}]
} -result [list [expr {7 * 21 * 61 * 5}] {4 0.5 0.05 0 -0.3 2.5e-10 25 31 5 1}]

test sweep-2 {a sweep with a point missing is refused} -body {
    rainlight::tables::table_rows nfet_01v8 [fake_sweep [file join $work sweep-short] {apply {{lines} {
        lrange $lines 0 end-1
    }}}]
} -returnCodes error -match glob -result "*sweep-short: sweep.txt holds 8966 points, not 8967"

test sweep-3 {a sweep out of VGS order is refused} -body {
    rainlight::tables::table_rows nfet_01v8 [fake_sweep [file join $work sweep-order] {apply {{lines} {
        lset lines 1 0 -0.3
        return $lines
    }}}]
} -returnCodes error -match glob -result "*sweep-order: sweep.txt line 2 is at VGS -0.3, not -0.275"

test sweep-4 {a sweep value that is not a number is refused} -body {
    rainlight::tables::table_rows nfet_01v8 [fake_sweep [file join $work sweep-nan] {apply {{lines} {
        lset lines 5 3 nan
        return $lines
    }}}]
} -returnCodes error -match glob -result "*sweep-nan: sweep.txt line 6 holds 'nan'"

test sweep-5 {a sweep line with a value missing is refused} -body {
    rainlight::tables::table_rows nfet_01v8 [fake_sweep [file join $work sweep-cut] {apply {{lines} {
        lset lines 7 [lrange [lindex $lines 7] 0 end-1]
        return $lines
    }}}]
} -returnCodes error -match glob -result "*sweep-cut: sweep.txt line 8 has 20 values, not 21"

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
