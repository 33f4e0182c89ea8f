# rl_colbias: the reference and one current source per column, under the pixel columns

source [file join [file dirname [file normalize [info script]]] pixel.tcl]

namespace eval rl::colbias {
    variable columns 4
}

# Height of the bias line that joins the gates, above the sources' bottom edge y0 = 0.9
proc rl::colbias::bias_line_y {} {
    return [expr {0.9 + 0.36 + [rl::size m4 l] / 2.0}]
}

# One device, gate vertical (L along y) with its contact on the right; returns its x span and drain pad's y span
proc rl::colbias::device {xd y0 nb_y} {
    set w [rl::size m4 w]
    set l [rl::size m4 l]
    set y1 [expr {$y0 + 0.36 + $l}]
    set xr [expr {$xd + $w}]

    rl::rect ndiff $xd $y0 $xr [expr {$y1 + 0.36}]
    rl::rect nfet $xd [expr {$y0 + 0.36}] $xr $y1
    rl::rect poly [expr {$xd - 0.13}] [expr {$y0 + 0.36}] [expr {$xr + 0.55}] $y1

    # Gate contact on the bias line
    rl::rect pc [expr {$xr + 0.27}] [expr {$nb_y - 0.085}] [expr {$xr + 0.44}] [expr {$nb_y + 0.085}]
    rl::rect li [expr {$xr + 0.19}] [expr {$nb_y - 0.085}] [expr {$xr + 0.52}] [expr {$nb_y + 0.085}]
    rl::rect mcon [expr {$xr + 0.27}] [expr {$nb_y - 0.085}] [expr {$xr + 0.44}] [expr {$nb_y + 0.085}]

    # Source to the VSS rail
    rl::rect ndc [expr {$xd + 0.1}] [expr {$y0 + 0.06}] [expr {$xr - 0.1}] [expr {$y0 + 0.23}]
    rl::rect li [expr {$xd + 0.02}] [expr {$y0 + 0.06}] [expr {$xr - 0.02}] [expr {$y0 + 0.23}]
    rl::rect mcon [expr {$xd + 0.2}] [expr {$y0 + 0.06}] [expr {$xr - 0.2}] [expr {$y0 + 0.23}]
    rl::rect metal1 [expr {$xd + 0.1}] 0.3 [expr {$xr - 0.1}] [expr {$y0 + 0.29}]

    # Drain pad on metal 1
    rl::rect ndc [expr {$xd + 0.1}] [expr {$y1 + 0.13}] [expr {$xr - 0.1}] [expr {$y1 + 0.30}]
    rl::rect li [expr {$xd + 0.02}] [expr {$y1 + 0.13}] [expr {$xr - 0.02}] [expr {$y1 + 0.30}]
    rl::rect mcon [expr {$xd + 0.2}] [expr {$y1 + 0.13}] [expr {$xr - 0.2}] [expr {$y1 + 0.30}]
    rl::rect metal1 [expr {$xd + 0.1}] [expr {$y1 + 0.07}] [expr {$xr - 0.1}] [expr {$y1 + 0.5}]
    return [list $xd $xr [expr {$y1 + 0.07}] [expr {$y1 + 0.5}]]
}

proc rl::colbias::draw {} {
    variable columns
    set geometry [rl::pixel::geometry]
    dict with geometry {}
    set width [expr {$columns * $px}]
    set w [rl::size m4 w]
    set l [rl::size m4 l]
    set y0 0.9
    set height [expr {ceil(($y0 + 0.72 + $l + 0.3 + 0.62) * 10.0) / 10.0}]
    set nb_y [bias_line_y]

    # The reference sits left of the first column's source, whose poly ends short of the next column
    if {0.5 + $w + 0.55 + 0.075 > $col_x1 - 0.3 || $col_x1 - 0.3 + $w + 0.55 > $px - 0.1} {
        error "layout: m4.w = $w does not fit under a column of pitch $px"
    }

    rl::new_cell rl_colbias

    # Rails and tap
    rl::supply_rails $width $height
    rl::rect metal1 0 [expr {$nb_y - 0.15}] $width [expr {$nb_y + 0.15}]

    # Reference, diode connected, in the first column's left half
    lassign [device 0.5 $y0 $nb_y] xd xr pad_y1 pad_y2
    rl::rect metal1 [expr {$xd + 0.1}] [expr {$nb_y - 0.15}] [expr {$xd + 0.5}] $pad_y2

    # Column sources, drain up to each column line
    for {set column 0} {$column < $columns} {incr column} {
        set x0 [expr {$column * $px}]
        set xd [expr {$x0 + $col_x1 - 0.3}]
        device $xd $y0 $nb_y
        rl::rect via1 [expr {$x0 + $col_x1 + 0.05}] [expr {$pad_y1 + 0.05}] [expr {$x0 + $col_x2 - 0.05}] [expr {$pad_y2 - 0.05}]
        rl::rect metal2 [expr {$x0 + $col_x1}] $pad_y1 [expr {$x0 + $col_x2}] $height
        rl::pin COL$column metal2 [expr {4 + $column}] [expr {$x0 + $col_x1}] $pad_y1 [expr {$x0 + $col_x2}] $height

        # VDD strap stub down to this cell's VDD rail
        rl::rect metal2 [expr {$x0 + $vdd_x1}] [expr {$height - 0.62}] [expr {$x0 + $vdd_x2}] $height
        rl::rect via1 [expr {$x0 + $vdd_x1 + 0.05}] [expr {$height - 0.57}] [expr {$x0 + $vdd_x2 - 0.05}] [expr {$height - 0.12}]
    }

    rl::pin VDD metal1 1 [expr {$width - 1.0}] [expr {$height - 0.6}] [expr {$width - 0.2}] [expr {$height - 0.1}]
    rl::pin VSS metal1 2 [expr {$width - 1.0}] 0.1 [expr {$width - 0.2}] 0.5
    rl::pin IBIAS metal1 3 0.2 [expr {$nb_y - 0.15}] 1.0 [expr {$nb_y + 0.15}]

    property FIXED_BBOX "0 0 [expr {round($width * 200)}] [expr {round($height * 200)}]"
    return [list $width $height]
}
