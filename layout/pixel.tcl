# rl_pixel: D1, load M1, follower M2, row switch M3 and a substrate tap

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval rl::pixel {}

# Places of everything the column bias and the tile line up with, in um
proc rl::pixel::geometry {} {
    set finger [expr {[rl::size m1 w] / 2.0}]
    set l1 [rl::size m1 l]
    set px [expr {max(10.0, ceil(($finger + 1.8) * 10.0) / 10.0)}]
    set py 10.0

    # M1 stripes from the top: drain, gate, PD, gate, drain
    set m1_top [expr {$py - 0.30}]
    set m1_gate1_bot [expr {$m1_top - 0.36 - $l1}]
    set m1_mid [expr {$m1_gate1_bot - 0.14}]
    set m1_bot [expr {$m1_gate1_bot - 0.28 - $l1 - 0.36}]

    # M2 and M3 columns, left to right: VDD, M2 gate, FS, M3 gate, COL
    set m2_x 2.9
    set m2_gate1 [expr {$m2_x + 0.32}]
    set m2_gate2 [expr {$m2_gate1 + [rl::size m2 l]}]
    set m3_gate1 [expr {$m2_gate2 + 0.32}]
    set m3_gate2 [expr {$m3_gate1 + [rl::size m3 l]}]
    set m2_y2 [expr {$m1_bot - 1.0}]
    set m2_y1 [expr {$m2_y2 - [rl::size m2 w]}]
    set m3_y2 [expr {$m2_y1 - 0.6}]
    set m3_y1 [expr {$m3_y2 - [rl::size m3 w]}]
    set col_x1 [expr {$m3_gate2 + 0.5}]
    set pd_y [expr {$m2_y2 + 0.22}]

    return [dict create px $px py $py finger $finger \
        m1_x1 0.8 m1_x2 [expr {0.8 + $finger}] m1_top $m1_top m1_bot $m1_bot m1_mid $m1_mid \
        m2_x $m2_x m2_gate1 $m2_gate1 m2_gate2 $m2_gate2 m2_y1 $m2_y1 m2_y2 $m2_y2 \
        m3_gate1 $m3_gate1 m3_gate2 $m3_gate2 m3_y1 $m3_y1 m3_y2 $m3_y2 \
        sel_y1 0.85 sel_y2 1.15 \
        vdd_x1 2.1 vdd_x2 2.5 col_x1 $col_x1 col_x2 [expr {$col_x1 + 0.4}] \
        pd_x1 0.2 pd_x2 0.37 pd_y $pd_y \
        pd_pad [list 0.14 [expr {$pd_y - 0.06}] 0.43 [expr {$pd_y + 0.23}]]]
}

proc rl::pixel::draw {} {
    if {[rl::size m1 nf] != 2} {
        error "layout: m1.nf must be 2 (drain, source, drain with PD inner), not [rl::size m1 nf]"
    }
    set geometry [geometry]
    dict with geometry {}
    set l1 [rl::size m1 l]
    set side [expr {sqrt([rl::size d1 area])}]
    if {$m3_y1 < $sel_y1 + 0.45} {
        error "layout: m2.w and m3.w do not fit under M1 in a pixel $py um high"
    }

    rl::new_cell rl_pixel

    # Rails: VSS and tap at the bottom, SEL above it, VDD at the top
    rl::supply_rails $px $py
    rl::rect metal1 0 $sel_y1 $px $sel_y2

    # M1: drain, PD, drain stripes across the top, gates tied to VDD on the right
    set xl $m1_x1
    set xr $m1_x2
    set top $m1_top
    set bot $m1_bot
    set mid $m1_mid
    set gate1_top [expr {$top - 0.36}]
    set gate1_bot [expr {$gate1_top - $l1}]
    set gate2_top [expr {$gate1_bot - 0.28}]
    set gate2_bot [expr {$gate2_top - $l1}]
    rl::rect ndiff $xl $bot $xr $top
    rl::rect nfetlvt $xl $gate1_bot $xr $gate1_top
    rl::rect nfetlvt $xl $gate2_bot $xr $gate2_top
    rl::rect poly [expr {$xl - 0.13}] $gate1_bot [expr {$xr + 0.46}] $gate1_top
    rl::rect poly [expr {$xl - 0.13}] $gate2_bot [expr {$xr + 0.46}] $gate2_top
    rl::rect poly [expr {$xr + 0.13}] $gate2_bot [expr {$xr + 0.46}] $gate1_top
    rl::rect pc [expr {$xr + 0.21}] [expr {$mid - 0.085}] [expr {$xr + 0.38}] [expr {$mid + 0.085}]

    rl::rect ndc [expr {$xl + 0.1}] [expr {$top - 0.23}] [expr {$xr - 0.1}] [expr {$top - 0.06}]
    rl::rect ndc [expr {$xl + 0.1}] [expr {$bot + 0.06}] [expr {$xr - 0.1}] [expr {$bot + 0.23}]
    rl::rect ndc [expr {$xl + 0.1}] [expr {$mid - 0.085}] [expr {$xr - 0.1}] [expr {$mid + 0.085}]
    rl::rect li [expr {$xl + 0.02}] [expr {$top - 0.23}] [expr {$xr + 0.55}] [expr {$top - 0.06}]
    rl::rect li [expr {$xl + 0.02}] [expr {$bot + 0.06}] [expr {$xr + 0.55}] [expr {$bot + 0.23}]
    rl::rect li [expr {$xr + 0.21}] [expr {$bot + 0.06}] [expr {$xr + 0.55}] [expr {$top - 0.06}]
    rl::rect mcon [expr {$xl + 0.2}] [expr {$top - 0.23}] [expr {$xr - 0.2}] [expr {$top - 0.06}]

    # PD: M1's inner stripe, out to the left and down to D1 and M2's gate
    rl::rect li $pd_x1 [expr {$mid - 0.085}] [expr {$xr - 0.02}] [expr {$mid + 0.085}]

    # M2: native follower, gate vertical, VDD on the left and FS on the right
    rl::rect mvndiff $m2_x $m2_y1 [expr {$m2_gate2 + 0.32}] $m2_y2
    rl::rect nnfet $m2_gate1 $m2_y1 $m2_gate2 $m2_y2
    rl::rect poly $m2_gate1 [expr {$m2_y1 - 0.13}] $m2_gate2 [expr {$m2_y2 + 0.47}]
    set m2_pc_x [expr {($m2_gate1 + $m2_gate2) / 2.0}]
    rl::rect pc [expr {$m2_pc_x - 0.085}] $pd_y [expr {$m2_pc_x + 0.085}] [expr {$pd_y + 0.17}]
    rl::rect li $pd_x1 $pd_y [expr {$m2_pc_x + 0.165}] [expr {$pd_y + 0.17}]
    rl::rect mvndc [expr {$m2_x + 0.06}] [expr {$m2_y1 + 0.1}] [expr {$m2_x + 0.23}] [expr {$m2_y2 - 0.1}]
    rl::rect mvndc [expr {$m2_gate2 + 0.09}] [expr {$m2_y1 + 0.1}] [expr {$m2_gate2 + 0.26}] [expr {$m2_y2 - 0.1}]
    rl::rect li [expr {$m2_x + 0.06}] [expr {$m2_y1 + 0.02}] [expr {$m2_x + 0.23}] [expr {$m2_y2 - 0.02}]

    # M3: native row switch below M2's FS stripe, gate down to SEL
    set m3_x $m2_gate2
    rl::rect mvndiff $m3_x $m3_y1 [expr {$m3_gate2 + 0.32}] $m3_y2
    rl::rect nnfet $m3_gate1 $m3_y1 $m3_gate2 $m3_y2
    rl::rect poly $m3_gate1 $sel_y1 $m3_gate2 [expr {$m3_y2 + 0.13}]
    set m3_pc_x [expr {($m3_gate1 + $m3_gate2) / 2.0}]
    rl::rect pc [expr {$m3_pc_x - 0.085}] [expr {$sel_y1 + 0.065}] [expr {$m3_pc_x + 0.085}] [expr {$sel_y1 + 0.235}]
    rl::rect li [expr {$m3_pc_x - 0.165}] [expr {$sel_y1 + 0.065}] [expr {$m3_pc_x + 0.165}] [expr {$sel_y1 + 0.235}]
    rl::rect mcon [expr {$m3_pc_x - 0.085}] [expr {$sel_y1 + 0.065}] [expr {$m3_pc_x + 0.085}] [expr {$sel_y1 + 0.235}]
    rl::rect mvndc [expr {$m3_x + 0.09}] [expr {$m3_y1 + 0.1}] [expr {$m3_x + 0.26}] [expr {$m3_y2 - 0.1}]
    rl::rect mvndc [expr {$m3_gate2 + 0.09}] [expr {$m3_y1 + 0.1}] [expr {$m3_gate2 + 0.26}] [expr {$m3_y2 - 0.1}]
    # FS joins M2's source and M3's drain
    rl::rect li [expr {$m2_gate2 + 0.09}] [expr {$m3_y1 + 0.02}] [expr {$m2_gate2 + 0.26}] [expr {$m2_y2 - 0.02}]

    # COL: M3's source up to metal 2 running the height of the cell
    rl::rect li [expr {$m3_gate2 + 0.09}] [expr {$m3_y1 + 0.02}] [expr {$m3_gate2 + 0.26}] [expr {$m3_y2 - 0.02}]
    rl::rect li [expr {$m3_gate2 + 0.09}] [expr {$m3_y1 + 0.1}] $col_x2 [expr {$m3_y1 + 0.37}]
    rl::rect mcon [expr {$col_x1 + 0.05}] [expr {$m3_y1 + 0.1}] [expr {$col_x2 - 0.05}] [expr {$m3_y1 + 0.37}]
    rl::rect metal1 $col_x1 [expr {$m3_y1 + 0.04}] $col_x2 [expr {$m3_y1 + 0.43}]
    rl::rect via1 [expr {$col_x1 + 0.05}] [expr {$m3_y1 + 0.09}] [expr {$col_x2 - 0.05}] [expr {$m3_y1 + 0.38}]
    rl::rect metal2 $col_x1 0 $col_x2 $py

    # VDD: metal 2 strap, tapped by the rail at the top and by M2's drain
    rl::rect metal2 $vdd_x1 0 $vdd_x2 $py
    rl::rect via1 [expr {$vdd_x1 + 0.05}] [expr {$py - 0.57}] [expr {$vdd_x2 - 0.05}] [expr {$py - 0.12}]
    set m2_mid [expr {($m2_y1 + $m2_y2) / 2.0}]
    rl::rect li $vdd_x1 [expr {$m2_mid - 0.2}] [expr {$m2_x + 0.23}] [expr {$m2_mid + 0.2}]
    rl::rect mcon [expr {$vdd_x1 + 0.05}] [expr {$m2_mid - 0.15}] [expr {$vdd_x2 - 0.05}] [expr {$m2_mid + 0.15}]
    rl::rect metal1 $vdd_x1 [expr {$m2_mid - 0.2}] $vdd_x2 [expr {$m2_mid + 0.2}]
    rl::rect via1 [expr {$vdd_x1 + 0.05}] [expr {$m2_mid - 0.15}] [expr {$vdd_x2 - 0.05}] [expr {$m2_mid + 0.15}]

    # D1: a square on the left, contacted at its top corner, no metal over it
    set d1_x1 0.6
    set d1_y2 [expr {$m2_y2 - 0.4}]
    set d1_x2 [expr {$d1_x1 + $side}]
    set d1_y1 [expr {$d1_y2 - $side}]
    rl::rect ndiode $d1_x1 $d1_y1 $d1_x2 $d1_y2
    rl::rect ndic [expr {$d1_x1 + 0.12}] [expr {$d1_y2 - 0.29}] [expr {$d1_x1 + 0.29}] [expr {$d1_y2 - 0.12}]
    rl::rect li $pd_x1 [expr {$d1_y2 - 0.29}] [expr {$d1_x1 + 0.37}] [expr {$d1_y2 - 0.12}]
    rl::rect li $pd_x1 [expr {$d1_y2 - 0.29}] $pd_x2 [expr {$mid + 0.085}]

    # PD reaches metal 1 at one spot, for the tile's labels
    rl::rect mcon $pd_x1 $pd_y $pd_x2 [expr {$pd_y + 0.17}]
    rl::rect metal1 {*}$pd_pad

    # Ports
    rl::pin VDD metal1 1 [expr {$px - 0.8}] [expr {$py - 0.6}] [expr {$px - 0.2}] [expr {$py - 0.1}]
    rl::pin VSS metal1 2 [expr {$px - 0.8}] 0.1 [expr {$px - 0.2}] 0.5
    rl::pin PD metal1 3 {*}$pd_pad
    rl::pin SEL metal1 4 [expr {$px - 0.8}] $sel_y1 [expr {$px - 0.2}] $sel_y2
    rl::pin COL metal2 5 $col_x1 [expr {$py - 1.5}] $col_x2 [expr {$py - 1.0}]

    property FIXED_BBOX "0 0 [expr {round($px * 200)}] [expr {round($py * 200)}]"
    return [list $px $py]
}
