package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib rainlight]
package require rainlight::predict
source [file join $root tests synthetic.tcl]

set work [file join $root build runs tests predict]
file delete -force $work
synthetic::store $work [list [synthetic::write $work nfet_03v3_nvt tt 27] \
    [rainlight::tables::table_path $work nfet_03v3_nvt tt 27 mismatch] \
    [synthetic::write_junction $work diode_pw2nd_05v5 tt 27]]

proc use_tables {folder} {
    rainlight::predict::use $folder
}

# The store keeps sweeps as 32-bit floats, so laws come back to a few parts in 10^8
proc close_to {value expected {tolerance 1e-6}} {
    expr {abs($value / $expected - 1.0) < $tolerance}
}

# Neighbours

test bracket-1 {neighbours on a rising axis} -body {
    lmap x [rainlight::predict::bracket {0.1 0.2 0.4 0.8} 0.3 X V] {format %.6g $x}
} -result {1 2 0.5}

test bracket-2 {the same neighbours on a falling axis} -body {
    lmap x [rainlight::predict::bracket {0.8 0.4 0.2 0.1} 0.3 X V] {format %.6g $x}
} -result {1 2 0.5}

test bracket-3 {log weights on a rising and a falling axis} -body {
    set value [expr {sqrt(0.2 * 0.4)}]
    list [lmap x [rainlight::predict::bracket {0.1 0.2 0.4 0.8} $value X V log] {format %.6g $x}] \
        [lmap x [rainlight::predict::bracket {0.8 0.4 0.2 0.1} $value X V log] {format %.6g $x}]
} -result {{1 2 0.5} {1 2 0.5}}

test bracket-4 {inverse weights, as for the native device's width} -body {
    lmap x [rainlight::predict::bracket {0.42 1 4 8} 2 W um inverse] {format %.6g $x}
} -result {1 2 0.666667}

test bracket-5 {both ends are inside the axis} -body {
    list [rainlight::predict::bracket {0.1 0.2 0.4 0.8} 0.1 X V] [rainlight::predict::bracket {0.1 0.2 0.4 0.8} 0.8 X V]
} -result {{0 1 0.0} {2 3 1.0}}

test bracket-6 {just below the low end is refused, naming the axis} -body {
    rainlight::predict::bracket {0.1 0.2 0.4 0.8} 0.0999 VDS V
} -returnCodes error -result {VDS 0.0999 V is outside the table's axis (0.1 to 0.8 V)}

test bracket-7 {just above the high end is refused on a falling axis} -body {
    rainlight::predict::bracket {0.8 0.4 0.2 0.1} 0.8001 VDS V
} -returnCodes error -result {VDS 0.8001 V is outside the table's axis (0.1 to 0.8 V)}

# The synthetic native table: laws that interpolation must give back exactly

test device-1 {VGS, the four conductances and sigma between every pair of nodes} -body {
    use_tables $work
    set density 3e-10
    set id [expr {$density * 2 / 0.7}]
    set result [rainlight::predict::device nfet_03v3_nvt 2 0.7 $id tt 27 0.05 0.3]
    lassign [synthetic::ratios 2 0.7 0.05 0.3] gm_id gms_id gmb_id gds_id
    list [expr {abs([dict get $result vgs] - [synthetic::vgs_at $density 2 0.7 0.05 0.3]) < 1e-6}] \
        [close_to [dict get $result gm] [expr {$gm_id * $id}]] \
        [close_to [dict get $result gms] [expr {$gms_id * $id}]] \
        [close_to [dict get $result gmb] [expr {$gmb_id * $id}]] \
        [close_to [dict get $result gds] [expr {$gds_id * $id}]] \
        [close_to [dict get $result sigma_vgs] [expr {[synthetic::sigma_area 2 0.7 $density] / sqrt(1.4)}]]
} -result {1 1 1 1 1 1}

test device-2 {a point on a node needs no neighbour} -body {
    use_tables $work
    set result [rainlight::predict::device nfet_03v3_nvt 4 0.9 [expr {1e-9 * 4 / 0.9}] tt 27 0.5 1]
    expr {abs([dict get $result vgs] - [synthetic::v0 4 0.9 0.5 1]) < 1e-6}
} -result 1

# Just past each end of every axis, at a point that is otherwise inside
proc off_axis {w l vds vsb {density 1e-9}} {
    use_tables $::work
    rainlight::predict::device nfet_03v3_nvt $w $l [expr {$density * $w / $l}] tt 27 $vds $vsb
}

test axis-1 {W a grid step below the native table} -body {
    off_axis 0.995 0.7 0.05 0.3
} -returnCodes error -result {W 0.995 um is outside the table's axis of bin synthetic.1 (1 to 4 um)}

test axis-2 {W a grid step above the native table} -body {
    off_axis 4.005 0.7 0.05 0.3
} -returnCodes error -result {W 4.005 um is outside the table's axis of bin synthetic.1 (1 to 4 um)}

test axis-3 {L a grid step below} -body {
    off_axis 2 0.495 0.05 0.3
} -returnCodes error -result {L 0.495 um is outside the table's axis of bin synthetic.1 (0.5 to 0.9 um)}

test axis-4 {L a grid step above} -body {
    off_axis 2 0.905 0.05 0.3
} -returnCodes error -result {L 0.905 um is outside the table's axis of bin synthetic.1 (0.5 to 0.9 um)}

test axis-13 {a size off the 5 nm grid is refused} -body {
    off_axis 2.001 0.7 0.05 0.3
} -returnCodes error -result {W 2.001 um is not on the 5 nm grid}

test axis-5 {VDS just below} -body {
    off_axis 2 0.7 0.00999 0.3
} -returnCodes error -result {VDS 0.00999 V is outside the table's axis (0.01 to 0.5 V)}

test axis-6 {VDS just above} -body {
    off_axis 2 0.7 0.5001 0.3
} -returnCodes error -result {VDS 0.5001 V is outside the table's axis (0.01 to 0.5 V)}

test axis-7 {VSB just below zero} -body {
    off_axis 2 0.7 0.05 -0.001
} -returnCodes error -result {VSB must not be negative, not -0.001}

test axis-8 {VSB just above} -body {
    off_axis 2 0.7 0.05 1.001
} -returnCodes error -result {VSB 1.001 V is outside the table's axis (0 to 1 V)}

# At the node W 1, L 0.5, VDS 10 mV, VSB 0 the sweep spans the law from VGS -0.4 to 0.8 V
set lowest [synthetic::density -0.4 1 0.5 0.01 0]
set highest [synthetic::density 0.8 1 0.5 0.01 0]

test axis-9 {a current density just below a node's sweep} -body {
    off_axis 1 0.5 0.01 0 [expr {$lowest * 0.999}]
} -returnCodes error -match glob -result "current density at W 1 um, L 0.5 um, VDS 0.01 V, VSB 0 V * is outside the table's axis*"

test axis-10 {a current density just above a node's sweep} -body {
    off_axis 1 0.5 0.01 0 [expr {$highest * 1.001}]
} -returnCodes error -match glob -result "current density at W 1 um, L 0.5 um, VDS 0.01 V, VSB 0 V * is outside the table's axis*"

test axis-11 {a current density just below the mismatch table} -body {
    off_axis 1 0.5 0.1 0 0.999e-12
} -returnCodes error -match glob -result {current density 9.99*e-13 A a square is outside the table's axis (1e-12 to 1e-*6 A a square)}

test axis-12 {a current density just above the mismatch table} -body {
    off_axis 1 0.5 0.1 0 1.001e-6
} -returnCodes error -match glob -result {current density 1.001e-*6 A a square is outside the table's axis (1e-12 to 1e-*6 A a square)}

test input-1 {a width that is not a number is refused} -body {
    rainlight::predict::device nfet_03v3_nvt 2u 0.7 1e-9 tt 27
} -returnCodes error -result {W '2u' is not a number}

test input-2 {a current of zero is refused} -body {
    rainlight::predict::device nfet_03v3_nvt 2 0.7 0 tt 27
} -returnCodes error -result {ID must be positive, not 0}

test input-3 {a device the store has no table of is refused, naming it} -body {
    use_tables $work
    rainlight::predict::device pfet_01v8_lvt 2 0.7 1e-9 tt 27
} -returnCodes error -match glob -result "*tables.db: no table of pfet_01v8_lvt at tt_27 (make tables builds it)"

test input-4 {a corner that is not in the store is refused, naming it} -body {
    use_tables $work
    rainlight::predict::device nfet_03v3_nvt 2 0.7 1e-9 ss 27
} -returnCodes error -match glob -result "*tables.db: no table of nfet_03v3_nvt at ss_27 (make tables builds it)"

test input-4.1 {a temperature that make tables never builds is refused, naming the tabulated ones} -body {
    use_tables $work
    rainlight::predict::device nfet_03v3_nvt 4 0.9 300e-9 tt 30
} -returnCodes error -result "no table of nfet_03v3_nvt at tt 30 C: temperature '30' is not tabulated; the tables are at -20, 27, 85 C"

test input-4.2 {a process that is no corner of the kit is refused, naming the kit's corners} -body {
    use_tables $work
    rainlight::predict::device nfet_03v3_nvt 4 0.9 300e-9 xx 27
} -returnCodes error -result "no table of nfet_03v3_nvt at xx 27 C: unknown corner 'xx'; the kit's corners are tt, ss, ff, sf, fs"

test input-4.3 {the mismatch and junction tables refuse the same corners} -body {
    use_tables $work
    list [catch {rainlight::predict::sigma nfet_03v3_nvt 4 0.9 1e-9 tt 30} one] $one \
        [catch {rainlight::predict::junction diode_pw2nd_05v5 1 4 0.5 nn 27} two] $two
} -result [list 1 "no table of nfet_03v3_nvt at tt 30 C: temperature '30' is not tabulated; the tables are at -20, 27, 85 C" \
    1 "no table of diode_pw2nd_05v5 at nn 27 C: unknown corner 'nn'; the kit's corners are tt, ss, ff, sf, fs"]

test input-5 {a missing store is refused} -body {
    use_tables [file join $work nothing]
    rainlight::predict::device nfet_03v3_nvt 2 0.7 1e-9 tt 27
} -returnCodes error -match glob -result "*nothing/tables.db: table store not found (make tables builds it)"

test input-6 {a garbled row of the store is refused, naming the table and node} -body {
    set folder [file join $work garbled]
    synthetic::store $folder [list [synthetic::write $folder nfet_03v3_nvt ff 85]]
    sqlite3 garbled [rainlight::tables::store_path $folder]
    garbled eval {UPDATE nodes SET gm_id = X'00112233445566' WHERE w = 200 AND l = 100 AND vds = 10000 AND vsb = 0}
    garbled close
    use_tables $folder
    rainlight::predict::device nfet_03v3_nvt 1 0.5 1e-9 ff 85 0.01 0
} -returnCodes error -match glob -result "*tables.db: nfet_03v3_nvt at ff_85, node W 1 um, L 0.5 um, VDS 0.01 V, VSB 0 V, gm_id is garbled"

test input-7 {a value that is not a number in a row of the store is refused} -body {
    set folder [file join $work nan]
    synthetic::store $folder [list [synthetic::write $folder nfet_03v3_nvt ff 85]]
    sqlite3 garbled [rainlight::tables::store_path $folder]
    set blob [binary format r* [lrepeat 13 NaN]]
    garbled eval {UPDATE nodes SET gds_id = @blob WHERE w = 200 AND l = 100 AND vds = 10000 AND vsb = 0}
    garbled close
    use_tables $folder
    rainlight::predict::device nfet_03v3_nvt 1 0.5 1e-9 ff 85 0.01 0
} -returnCodes error -match glob -result "*node W 1 um, L 0.5 um, VDS 0.01 V, VSB 0 V, gds_id holds 'NaN'"

# The triode column: rows at VDS 2 mV and VSB 0.8 V whose spread is twice the saturation law
proc triode_store {folder} {
    set table [synthetic::write $folder nfet_03v3_nvt tt 27]
    set mismatch [rainlight::tables::table_path $folder nfet_03v3_nvt tt 27 mismatch]
    sqlite3 edit $mismatch
    foreach w $::synthetic::widths {
        foreach l $::synthetic::lengths {
            foreach density {1e-8 1e-7 1e-6} {
                set area [expr {2 * [synthetic::sigma_area $w $l $density]}]
                set wc [rainlight::grid::count $w]
                set lc [rainlight::grid::count $l]
                edit eval {INSERT INTO mismatch VALUES('nfet_03v3_nvt', 'tt', 27, $wc, $lc, 2000, 800000,
                    $density, 0.3, $area, $area)}
            }
        }
    }
    edit close
    synthetic::store $folder [list $table $mismatch]
    use_tables $folder
}

test triode-1 {in deep triode the column is read at the density scaled by its VDS over the point's} -body {
    triode_store [file join $work triode]
    set sigma [rainlight::predict::sigma nfet_03v3_nvt 2 0.7 3e-8 tt 27 0.001 0.82]
    close_to $sigma [expr {2 * [synthetic::sigma_area 2 0.7 6e-8] / sqrt(1.4)}]
} -result 1

test triode-2 {below the column's lowest density its lowest value stands} -body {
    triode_store [file join $work triode-low]
    set sigma [rainlight::predict::sigma nfet_03v3_nvt 2 0.7 1e-9 tt 27 0.001 0.82]
    close_to $sigma [expr {2 * [synthetic::sigma_area 2 0.7 1e-8] / sqrt(1.4)}]
} -result 1

test triode-3 {above the column's highest density the prediction stops} -body {
    triode_store [file join $work triode-high]
    rainlight::predict::sigma nfet_03v3_nvt 2 0.7 1e-6 tt 27 0.001 0.82
} -returnCodes error -match glob -result {current density 2e-*6 A a square is outside the table's axis (1e-*8 to 1e-*6 A a square)}

test triode-4 {at 50 mV and above the saturation rows are read} -body {
    triode_store [file join $work triode-saturation]
    set sigma [rainlight::predict::sigma nfet_03v3_nvt 2 0.7 3e-8 tt 27 0.05 0.82]
    close_to $sigma [expr {[synthetic::sigma_area 2 0.7 3e-8] / sqrt(1.4)}]
} -result 1

test triode-5 {a store without a triode column stops a point in deep triode, naming the VDS} -body {
    use_tables $work
    rainlight::predict::sigma nfet_03v3_nvt 2 0.7 3e-8 tt 27 0.001 0.82
} -returnCodes error -match glob -result "*mismatch table of nfet_03v3_nvt at tt_27 has no rows at VDS 0.002 V"

# Bins: a made-up card with an edge at W 2 um, across which the law steps by 50 mV
proc binned_store {folder widths} {
    set saved $::synthetic::widths
    set ::synthetic::widths $widths
    try {
        set table [synthetic::write $folder nfet_03v3_nvt tt 27 0.05 2]
    } finally {
        set ::synthetic::widths $saved
    }
    set bins [list \
        [dict create name card.1 lmin 1 lmax 1000000000000 wmin 1 wmax 2000000] \
        [dict create name card.2 lmin 1 lmax 1000000000000 wmin 2000000 wmax 1000000000000]]
    synthetic::store $folder [list $table [rainlight::tables::table_path $folder nfet_03v3_nvt tt 27 mismatch]] \
        [dict create nfet_03v3_nvt $bins]
    use_tables $folder
}

test bins-1 {with nodes either side of the edge, each bin gives its own law back} -body {
    binned_store [file join $work bins-both] {1 1.995 2 4}
    set density 3e-10
    set low [rainlight::predict::device nfet_03v3_nvt 1.5 0.7 [expr {$density * 1.5 / 0.7}] tt 27 0.05 0.3]
    set high [rainlight::predict::device nfet_03v3_nvt 3 0.7 [expr {$density * 3 / 0.7}] tt 27 0.05 0.3]
    list [expr {abs([dict get $low vgs] - [synthetic::vgs_at $density 1.5 0.7 0.05 0.3]) < 1e-6}] \
        [expr {abs([dict get $high vgs] - 0.05 - [synthetic::vgs_at $density 3 0.7 0.05 0.3]) < 1e-6}] \
        [dict get $low bin] [dict get $high bin]
} -result {1 1 card.1 card.2}

test bins-2 {a size is never blended across an edge: a bin without its own nodes stops} -body {
    binned_store [file join $work bins-none] {1 4}
    rainlight::predict::device nfet_03v3_nvt 1.5 0.7 1e-9 tt 27 0.05 0.3
} -returnCodes error -result {W 1.5 um is outside the table's axis of bin card.1 (1 to 1 um)}

test bins-3 {a grid step below the edge belongs to the lower bin, the edge to the upper} -body {
    binned_store [file join $work bins-edge] {1 1.995 2 4}
    list [dict get [rainlight::predict::device nfet_03v3_nvt 1.995 0.7 1e-9 tt 27 0.05 0.3] bin] \
        [dict get [rainlight::predict::device nfet_03v3_nvt 2 0.7 1e-9 tt 27 0.05 0.3] bin]
} -result {card.1 card.2}

test bins-4 {two fingers bin on the width of one} -body {
    binned_store [file join $work bins-fingers] {1 1.995 2 4}
    list [dict get [rainlight::predict::device nfet_03v3_nvt 3.99 0.7 1e-9 tt 27 0.05 0.3 2] bin] \
        [dict get [rainlight::predict::device nfet_03v3_nvt 4 0.7 1e-9 tt 27 0.05 0.3 2] bin]
} -result {card.1 card.2}

test junction-1 {junction figures between two biases, exact for the law} -body {
    use_tables $work
    set result [rainlight::predict::junction diode_pw2nd_05v5 2 3 0.75 tt 27]
    list [close_to [dict get $result leak] [expr {2 * 4e-13 * exp(0.15) + 3 * 3e-13 * exp(0.15)}]] \
        [close_to [dict get $result cap] [expr {2 * 1e-15 * exp(0.15) + 3 * 4e-17 * exp(0.15)}]]
} -result {1 1}

test junction-3 {a junction with a gate edge adds its width part} -body {
    use_tables $work
    set result [rainlight::predict::junction diode_pw2nd_05v5 2 3 0.75 tt 27 5]
    close_to [dict get $result leak] [expr {(2 * 4e-13 + 3 * 3e-13 + 5 * 2e-13) * exp(0.15)}]
} -result 1

test junction-2 {a reverse bias just past the table is refused} -body {
    use_tables $work
    list [catch {rainlight::predict::junction diode_pw2nd_05v5 2 3 0.499 tt 27} low] $low \
        [catch {rainlight::predict::junction diode_pw2nd_05v5 2 3 1.001 tt 27} high] $high
} -result {1 {reverse bias 0.499 V is outside the table's axis (0.5 to 1 V)} 1 {reverse bias 1.001 V is outside the table's axis (0.5 to 1 V)}}

# Hand calculation on the real tables: in deep weak inversion, and at a length long enough
# that DIBL is small, gm/ID = 1/(n UT) with n = 1 + gmb/gm. At 27 C UT = kT/q = 25.865 mV.
test hand-1 {gm/ID of the lvt nfet at 1 pA a square against 1/(n UT), within 5 %} -body {
    use_tables [file join $root build tables]
    set thermal [expr {1.380649e-23 * 300.15 / 1.602176634e-19}]
    set result [rainlight::predict::device nfet_01v8_lvt 10 1.5 [expr {1e-12 * 10 / 1.5}] tt 27 0.6 0]
    set slope [expr {1.0 + [dict get $result gmb] / [dict get $result gm]}]
    set hand [expr {1.0 / ($slope * $thermal)}]
    set error [expr {[dict get $result gm_id] / $hand - 1.0}]
    list [expr {abs($error) < 0.05}] [format "n %.3f, gm/ID %.2f, hand %.2f per volt" $slope [dict get $result gm_id] $hand]
} -match glob -result {1 *}

cleanupTests
