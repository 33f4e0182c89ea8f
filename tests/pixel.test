package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib rainlight]
package require rainlight::predict
source [file join $root tests synthetic.tcl]

set work [file join $root build runs tests pixel]
file delete -force $work
set fragments {}
foreach device {nfet_01v8_lvt nfet_03v3_nvt} {
    lappend fragments [synthetic::write $work $device tt 27] \
        [rainlight::tables::table_path $work $device tt 27 mismatch]
}
lappend fragments [synthetic::write_junction $work diode_pw2nd_05v5 tt 27] \
    [synthetic::write_junction $work nfet_01v8_lvt.source tt 27]
synthetic::store $work $fragments

proc use_tables {folder} {
    rainlight::predict::use $folder
}
use_tables $work

# A record inside the made-up tables' axes
set record {
    m1 {w 4 l 0.5 nf 2}
    m2 {w 4 l 0.9 nf 1}
    m3 {w 1 l 0.5 nf 1}
    m4 {w 4 l 0.9 nf 1}
    d1 {area 1.44 perimeter 4.8}
    column {current_na 100 cap_pf 1}
}

# Hand calculation of PD. The made-up lvt law is VGS = v0 + 35 mV x ln(density / 1 nA a square)
# with v0 = 0.1 + 0.08/W + 0.05 ln L + 0.2 VSB + 0.01 ln VDS, W being the width of one of M1's two
# fingers (2 um), and M1 has VGS = VDS = VDD - PD and VSB = PD. Its current is Iph plus the junctions' leakage. The made-up junctions leak
# (4e-13 x area + 3e-13 x perimeter + 2e-13 x gate width) x exp(0.2 PD): D1 has 1.44 um2 and
# 4.8 um, and each of M1's two fingers of W 2 has as 0.28 um2, ps 2.28 um and a gate width of
# 2 um, in all 4.408e-12 A x exp(0.2 PD). At VDD 1.0 V and 1 nA the equation
#     1.0 - PD = 0.1 + 0.04 + 0.05 ln 0.5 + 0.2 PD + 0.01 ln(1.0 - PD) + 0.035 ln((1 nA + leak) x 0.5 / 4 / 1 nA)
# has its root at PD = 0.8204 V (found below by bisection on the law itself, not the tables).
proc hand_pd {iph vdd} {
    set low 0.5
    set high 0.99
    for {set step 0} {$step < 60} {incr step} {
        set pd [expr {($low + $high) / 2.0}]
        set leak [expr {(4e-13 * (1.44 + 2 * 0.28) + 3e-13 * (4.8 + 2 * 2.28) + 2e-13 * 2 * 2) * exp(0.2 * $pd)}]
        set vgs [expr {0.1 + 0.08 / 2 + 0.05 * log(0.5) + 0.2 * $pd + 0.01 * log($vdd - $pd)
            + 0.035 * log(($iph + $leak) * 0.5 / 4 / 1e-9)}]
        if {$vgs - ($vdd - $pd) < 0} {
            set low $pd
        } else {
            set high $pd
        }
    }
    return $pd
}

test pixel-1.1 {PD from the solver within 1 mV of the hand calculation} -body {
    set hand [hand_pd 1e-9 1.0]
    set solved [rainlight::predict::pd_voltage $record 1e-9 tt 27 1.0]
    list [format %.4f $hand] [expr {abs($solved - $hand) < 1e-3}]
} -result {0.8204 1}

test pixel-1.2 {M1's diffusions for one of two fingers of W 12: half the 0.28 um inner stripe, the whole 0.29 um outer one} -body {
    lmap {key value} [rainlight::predict::m1_diffusions {m1 {w 12 l 0.35 nf 2}}] {format "%s %.6g" $key $value}
} -result {{finger 6} {as 0.84} {ps 6.28} {ad 1.74} {pd 12.58}}

test pixel-1.3 {a size outside the tables stops the solver, naming the device and axis} -body {
    rainlight::predict::pd_voltage [dict replace $record m1 {w 4 l 0.4 nf 2}] 1e-9 tt 27 1.0
} -returnCodes error -result {M1: L 0.4 um is outside the table's axis (0.5 to 0.9 um)}

test pixel-1.4 {a garbled row of the store stops the solver, naming the table} -setup {
    set garbled [file join $work garbled]
    file delete -force $garbled
    file copy -force [rainlight::tables::store_path $work] [file join $work garbled.db]
    file mkdir $garbled
    file rename [file join $work garbled.db] [rainlight::tables::store_path $garbled]
    sqlite3 edit [rainlight::tables::store_path $garbled]
    edit eval {UPDATE nodes SET id_wl = X'0011' WHERE device = 'nfet_01v8_lvt'}
    edit close
    use_tables $garbled
} -body {
    rainlight::predict::pd_voltage $record 1e-9 tt 27 1.0
} -cleanup {
    use_tables $work
} -returnCodes error -match glob -result {M1: *tables.db: nfet_01v8_lvt at tt_27, node * id_wl is garbled}

test pixel-1.5 {the dark current on PD: D1 and both fingers of M1's stripe, by hand} -body {
    lassign [rainlight::predict::dark $record 0.8 tt 27] leak
    format %.4e [expr {$leak / exp(0.16)}]
} -result 4.4080e-12

test pixel-1.6 {the root search finds PD to within a microvolt of bisection on the tables} -body {
    set function [list ::rainlight::predict::load_balance $record 1e-9 tt 27 1.0]
    set low 0.5
    set high 0.99
    for {set step 0} {$step < 50} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[{*}$function $middle] < 0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expr {abs([rainlight::predict::root $function 0.5 0.99 PD] - $low) < 1e-6}
} -result 1

test pixel-1.7 {a root search without a sign change fails, naming what was sought} -body {
    rainlight::predict::root {apply {{x} {expr {$x + 1}}}} 0 1 "the made-up root"
} -returnCodes error -result {no the made-up root between 0 and 1 V}

test pixel-1.8 {a root search names its ends without float noise} -body {
    rainlight::predict::root {apply {{x} {expr {$x + 1}}}} [expr {1.5 - 1.2}] 1.2 "the made-up root"
} -returnCodes error -result {no the made-up root between 0.3 and 1.2 V}

test pixel-1.9 {a supply just past the tables' 1.2 V is refused with the range, and 1.2 V is taken} -body {
    list [catch {rainlight::predict::operating_point $record 1e-9 tt 27 1.2001} message] $message \
        [catch {rainlight::predict::check_supply 1.2}]
} -result [list 1 "supply '1.2001' V is outside the tables: their VDS, VSB and junction bias axes end at 1.2 V,\
    so the predictor takes a supply above 0 and up to 1.2 V" 0]

test pixel-1.10 {a supply that is zero or not a number is refused} -body {
    list [catch {rainlight::predict::pixel_slope $record tt 27 0} one] [catch {rainlight::predict::check_supply 1.2V} two] $two
} -result [list 1 1 "supply '1.2V' V is outside the tables: their VDS, VSB and junction bias axes end at 1.2 V,\
    so the predictor takes a supply above 0 and up to 1.2 V"]

# The slope, ln 10 x Iph / (gms1 + gj) x A with A = gm / (gm + gmb + gds + gload). Follower:
# gm 27 uS, gmb 6 uS, gds 0.1 uS, load 0.02 uS gives A = 27 / 33.12 = 0.815217; without gmb
# 27 / 27.12 = 0.995575.

test pixel-2.1 {the follower's gain with its body effect} -body {
    format %.6f [rainlight::predict::follower_gain 27e-6 6e-6 0.1e-6 0.02e-6]
} -result 0.815217

test pixel-2.2 {the follower's gain without its body effect} -body {
    format %.6f [rainlight::predict::follower_gain 27e-6 0 0.1e-6 0.02e-6]
} -result 0.995575

# The selected switch at the dark end of sf_85, 1.08 V (one-off op of the pixel deck): gm 3.11 uS,
# gmb 0.37 uS, gds 160.26 uS and M4's gds 0.035 uS pass 160.26 / (163.74 + 0.035) = 0.978538 of FS
test pixel-2.6 {the share of a step at FS that the row switch passes to COL} -body {
    format %.6f [rainlight::predict::switch_pass [expr {(3.11 + 0.37 + 160.26) * 1e-6}] 160.26e-6 0.035e-6]
} -result 0.978538

# M1 at 1 nA with gms/ID 36 per volt and no junction: ln 10 x 1 / 36 x 0.815217 = 52.142 mV/dec
test pixel-2.3 {the slope without dark current} -body {
    format %.3f [expr {1000 * [rainlight::predict::slope 1e-9 36e-9 0 0.815217]}]
} -result 52.142

# 0.5 nA of the 1.5 nA in M1 is dark current: gms 54 nS, gj 0.2 nS, so
# ln 10 x 1 / (54 + 0.2) x 0.815217 = 34.633 mV/dec, where the ID form would read 52.142
test pixel-2.4 {the slope with dark current counts only the photocurrent} -body {
    format %.3f [expr {1000 * [rainlight::predict::slope 1e-9 54e-9 0.2e-9 0.815217]}]
} -result 34.633

test pixel-2.5 {the slope without gmb is larger by the gain ratio} -body {
    format %.3f [expr {1000 * [rainlight::predict::slope 1e-9 36e-9 0 0.995575]}]
} -result 63.678

# Secants and the deviation

# A local slope rising linearly along the grid: Simpson's rule is exact, each secant is the
# value at its middle
test pixel-3.1 {secants of a linear local slope are its mid values} -body {
    set locals {}
    for {set half 0} {$half <= 32} {incr half} {
        lappend locals [expr {0.050 + 0.0001 * $half}]
    }
    lmap secant [rainlight::predict::secants $locals] {format %.5f $secant}
} -result {0.05010 0.05030 0.05050 0.05070 0.05090 0.05110 0.05130 0.05150 0.05170 0.05190 0.05210 0.05230 0.05250 0.05270 0.05290 0.05310}

# slope_mid is the mean of secants 6 to 9, 50 mV/dec; one secant 12 % low and one 9 % high
proc deviation_of {low high} {
    set secants [lrepeat 16 0.050]
    lset secants $low 0.044
    lset secants $high 0.0545
    lmap figure [rainlight::predict::deviation $secants] {format %.3f $figure}
}

test pixel-3.2 {the larger deviation wins, low end first} -body {
    deviation_of 0 15
} -result {50.000 12.000}

test pixel-3.3 {the larger deviation wins, low end last} -body {
    deviation_of 15 0
} -result {50.000 12.000}

test pixel-3.4 {an output that rises with light is refused} -body {
    rainlight::predict::deviation [lrepeat 16 -0.050]
} -returnCodes error -result {the predicted output does not fall with light at mid-range}

# The worst corner

test pixel-4.1 {the worst slope_dev of two corners, in one order} -body {
    rainlight::predict::worst {sf_85 12.1 ff_85 10.5}
} -result {sf_85 12.1}

test pixel-4.2 {the worst slope_dev of two corners, in the other order} -body {
    rainlight::predict::worst {ff_85 10.5 sf_85 12.1}
} -result {sf_85 12.1}

test pixel-4.3 {the least slope_mid of two corners, in both orders} -body {
    list [rainlight::predict::worst {ss_m20 47.0 tt_27 55.3} smaller] [rainlight::predict::worst {tt_27 55.3 ss_m20 47.0} smaller]
} -result {{ss_m20 47.0} {ss_m20 47.0}}

test pixel-4.4 {no corners to pick from is an error} -body {
    rainlight::predict::worst {}
} -returnCodes error -result {no figures to pick from}

# The sigma sum: 3 mV at sensitivity 1 and 8 mV at 0.5 add to 5 mV; a third of 12 mV at 0 adds nothing

test pixel-5.1 {spreads add in quadrature, weighted by their sensitivities} -body {
    format %.6f [rainlight::predict::quadrature {m1 {3e-3 1} m2 {8e-3 0.5} m3 {12e-3 0}}]
} -result 0.005000

test pixel-5.2 {the sum does not depend on the order of the terms} -body {
    format %.6f [rainlight::predict::quadrature {m3 {12e-3 0} m2 {8e-3 0.5} m1 {3e-3 1}}]
} -result 0.005000

cleanupTests
