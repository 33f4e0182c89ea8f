package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set runs [file join $root build runs dc_bench]
source [file join $root tests harness.tcl]

# Hand calculation for every case. The stand-in tile (tests/cases/benches/dc_tile.spice) gives
#     COL0 = 0.6 - S * (x + (low_ratio - 1) * min(x - x_low, 0) + (high_ratio - 1) * max(x - x_high, 0))
# with x = log10(I / 1 nA), so its slope is S between the knees, low_ratio * S below x_low and
# high_ratio * S above x_high. The bench's grid point k lies at I = 50 pA x 10^(k/4), a quarter
# decade apart, and each knee below sits on a grid point, so every secant between neighbours
# lies wholly on one piece of the law and is exactly S, low_ratio * S or high_ratio * S.
# slope_mid is the secant from k = 6 to k = 10, and slope_dev looks at the secants from
# k = 0 to k = 15 (their upper ends reach k = 16).

proc grid_current {k} {
    format %.17g [expr {50e-12 * 10 ** ($k / 4.0)}]
}

proc run_bench {name parameters {col0 {Bcol0 COL0 VSS V = tile_law(-i(vr0c0))}}} {
    global runs
    run_deck [file join $runs $name] dc \
        [stand_in dc_tile.spice {Bcol0 COL0 VSS V = tile_law(-i(vr0c0))} $col0] $parameters
}

proc failure_dc {result} {
    failure $result dc
}

proc law {slope args} {
    dict merge [dict create tile_level 0.6 tile_slope $slope \
        low_knee 1e-15 low_ratio 1 high_knee 1 high_ratio 1] $args
}

# 1 nA lies between the knees in every passing case, so COL0 there is 0.6 V
set at_1n {600 0.001}

# Knee at k = 4 (500 pA), 0.8 S below: secants k = 0 to 3 are 44 mV/dec against 55 mV/dec, 20 %.
# 100 pA is 0.69897 decade below the knee: 0.6 + 0.055 x (1 - 0.2 x 0.69897) = 0.64731133 V.
# 100 nA is 2 decades above 1 nA: 0.6 - 0.055 x 2 = 0.49 V.
test dc_bench-1.1 {slope, deviation and outputs of a log law with a knee inside the range} -body {
    check_figures [run_bench knee_low [law 0.055 low_knee [grid_current 4] low_ratio 0.8]] [dict create \
        slope_mid {55 0.055} slope_dev {20 0.02} vout_100p {647.31133 0.001} vout_1n $at_1n vout_100n {490 0.001}]
} -result ok

# Knees at k = 0 and k = 16: only secants outside k = 0 to 16 bend, so the deviation is 0.
test dc_bench-1.2 {knees just outside the secant range change nothing} -body {
    check_figures [run_bench knee_outside [law 0.060 low_knee [grid_current 0] low_ratio 0.5 \
        high_knee [grid_current 16] high_ratio 2]] [dict create \
        slope_mid {60 0.06} slope_dev {0 0.001} vout_1n $at_1n]
} -result ok

# Knee at k = 1, 0.7 S below: only the first secant, k = 0 to 1, is 0.7 S, 30 %.
test dc_bench-1.3 {the first secant of the range counts} -body {
    check_figures [run_bench knee_first [law 0.050 low_knee [grid_current 1] low_ratio 0.7]] [dict create \
        slope_mid {50 0.05} slope_dev {30 0.03} vout_1n $at_1n]
} -result ok

# Knee at k = 15, 1.35 S above: only the last secant, k = 15 to 16, is 1.35 S, 35 %.
test dc_bench-1.4 {the last secant of the range counts} -body {
    check_figures [run_bench knee_last [law 0.050 high_knee [grid_current 15] high_ratio 1.35]] [dict create \
        slope_mid {50 0.05} slope_dev {35 0.035} vout_1n $at_1n]
} -result ok

# Knees at k = 1 (0.9 S) and k = 15 (1.25 S): the larger, 25 %, is taken.
test dc_bench-1.5 {knees at both ends give the larger deviation} -body {
    check_figures [run_bench knee_both [law 0.065 low_knee [grid_current 1] low_ratio 0.9 \
        high_knee [grid_current 15] high_ratio 1.25]] [dict create \
        slope_mid {65 0.065} slope_dev {25 0.025} vout_1n $at_1n]
} -result ok

# Knee at k = 8 (5 nA), 1.5 S above: the mid secant crosses it, (2 x S + 2 x 1.5 S) / 4 = 1.25 S
# = 68.75 mV/dec, and the local secants of S and 1.5 S both lie 20 % from it.
test dc_bench-1.6 {a knee inside the mid decade moves the secant, not the local slope} -body {
    check_figures [run_bench knee_mid [law 0.055 high_knee [grid_current 8] high_ratio 1.5]] [dict create \
        slope_mid {68.75 0.06875} slope_dev {20 0.02} vout_1n $at_1n]
} -result ok

test dc_bench-2.1 {an open COL0 fails the first op, and the run prints no figure} -body {
    failure_dc [run_bench col0_open [law 0.055] "* COL0 open"]
} -match glob -result {figures {} exit 1 error {Error: dc: no operating point*at 1.58114E-11 A}}

# The earlier ops converge; the run must still print none of their figures
test dc_bench-2.2 {an op that fails above 200 nA stops the run there} -body {
    failure_dc [run_bench col0_unsolvable [law 0.055] \
        {Bcol0 COL0 VSS V = tile_law(-i(vr0c0)) + (-i(vr0c0) > 200n) * v(COL0)}]
} -match glob -result {figures {} exit 1 error {Error: dc: no operating point*at 2.81171E-07 A}}

# ngspice does not converge on a nan, so a nan output is a failed op
test dc_bench-2.3 {a nan output above 200 nA fails the op} -body {
    failure_dc [run_bench col0_nan [law 0.055] \
        {Bcol0 COL0 VSS V = tile_law(-i(vr0c0)) + acos(1.5 * (-i(vr0c0) > 200n)) - acos(0)}]
} -match glob -result {figures {} exit 1 error {Error: dc: no operating point*at 2.81171E-07 A}}

test dc_bench-2.4 {a COL0 that converges 10 V above the supply is refused} -body {
    failure_dc [run_bench col0_off_rails [law 0.055] \
        {Bcol0 COL0 VSS V = tile_law(-i(vr0c0)) + 10 * (-i(vr0c0) > 200n)}]
} -match glob -result {figures {} exit 1 error {Error: dc: * off the rails, at 2.81171E-07 A}}

test dc_bench-2.5 {a flat COL0 gives no slope} -body {
    failure_dc [run_bench col0_flat [law 0]]
} -result {figures {} exit 1 error {Error: dc: COL0 does not fall from 1.6 nA to 16 nA}}

# The same law rising with light would give +55 mV/dec if the secant's sign were dropped
test dc_bench-2.6 {a COL0 that rises with light fails} -body {
    failure_dc [run_bench col0_rising [law -0.055]]
} -result {figures {} exit 1 error {Error: dc: COL0 does not fall from 1.6 nA to 16 nA}}

cleanupTests
