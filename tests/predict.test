package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib rainlight]
package require rainlight::predict
source [file join $root tests synthetic.tcl]

set work [file join $root build runs tests predict]
file delete -force $work
synthetic::write $work nfet_03v3_nvt tt 27
synthetic::write_junction $work diode_pw2nd_05v5 tt 27

proc use_tables {folder} {
    set ::rainlight::predict::tables $folder
    set ::rainlight::predict::cache {}
}

proc close_to {value expected {tolerance 1e-9}} {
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
    list [expr {abs([dict get $result vgs] - [synthetic::vgs_at $density 2 0.7 0.05 0.3]) < 1e-12}] \
        [close_to [dict get $result gm] [expr {$gm_id * $id}]] \
        [close_to [dict get $result gms] [expr {$gms_id * $id}]] \
        [close_to [dict get $result gmb] [expr {$gmb_id * $id}]] \
        [close_to [dict get $result gds] [expr {$gds_id * $id}]] \
        [close_to [dict get $result sigma_vgs] [expr {[synthetic::sigma_area 2 0.7 $density] / sqrt(1.4)}]]
} -result {1 1 1 1 1 1}

test device-2 {a point on a node needs no neighbour} -body {
    use_tables $work
    set result [rainlight::predict::device nfet_03v3_nvt 4 0.9 [expr {1e-9 * 4 / 0.9}] tt 27 0.5 1]
    expr {abs([dict get $result vgs] - [synthetic::v0 4 0.9 0.5 1]) < 1e-12}
} -result 1

# Just past each end of every axis, at a point that is otherwise inside
proc off_axis {w l vds vsb {density 1e-9}} {
    use_tables $::work
    rainlight::predict::device nfet_03v3_nvt $w $l [expr {$density * $w / $l}] tt 27 $vds $vsb
}

test axis-1 {W just below the native table} -body {
    off_axis 0.999 0.7 0.05 0.3
} -returnCodes error -result {W 0.999 um is outside the table's axis (1 to 4 um)}

test axis-2 {W just above the native table} -body {
    off_axis 4.001 0.7 0.05 0.3
} -returnCodes error -result {W 4.001 um is outside the table's axis (1 to 4 um)}

test axis-3 {L just below} -body {
    off_axis 2 0.4999 0.05 0.3
} -returnCodes error -result {L 0.4999 um is outside the table's axis (0.5 to 0.9 um)}

test axis-4 {L just above} -body {
    off_axis 2 0.9001 0.05 0.3
} -returnCodes error -result {L 0.9001 um is outside the table's axis (0.5 to 0.9 um)}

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
    off_axis 1 0.5 0.01 0 0.999e-12
} -returnCodes error -match glob -result {current density 9.99*e-13 A a square is outside the table's axis (1e-12 to 1e-06 A a square)}

test axis-12 {a current density just above the mismatch table} -body {
    off_axis 1 0.5 0.01 0 1.001e-6
} -returnCodes error -match glob -result {current density 1.001e-*6 A a square is outside the table's axis (1e-12 to 1e-06 A a square)}

test input-1 {a width that is not a number is refused} -body {
    rainlight::predict::device nfet_03v3_nvt 2u 0.7 1e-9 tt 27
} -returnCodes error -result {W '2u' is not a number}

test input-2 {a current of zero is refused} -body {
    rainlight::predict::device nfet_03v3_nvt 2 0.7 0 tt 27
} -returnCodes error -result {ID must be positive, not 0}

test input-3 {a missing table is refused} -body {
    use_tables $work
    rainlight::predict::device pfet_01v8_lvt 2 0.7 1e-9 tt 27
} -returnCodes error -match glob -result "*pfet_01v8_lvt/tt_27.csv: table not found (make tables builds it)"

test input-4 {a garbled table is refused} -body {
    set folder [file join $work garbled]
    set path [synthetic::write $folder nfet_03v3_nvt ff 85]
    synthetic::edit $path $path {apply {{lines} {lset lines 9 [string map {, ;} [lindex $lines 9]]; return $lines}}}
    use_tables $folder
    rainlight::predict::device nfet_03v3_nvt 2 0.7 1e-9 ff 85
} -returnCodes error -match glob -result "*ff_85.csv: line 10 has 1 cells, not 10"

test junction-1 {junction figures between two biases, exact for the law} -body {
    use_tables $work
    set result [rainlight::predict::junction diode_pw2nd_05v5 2 3 0.75 tt 27]
    list [close_to [dict get $result leak] [expr {2 * 4e-13 * exp(0.15) + 3 * 3e-13 * exp(0.15)}]] \
        [close_to [dict get $result cap] [expr {2 * 1e-15 * exp(0.15) + 3 * 4e-17 * exp(0.15)}]]
} -result {1 1}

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
