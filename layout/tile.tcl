# rl_tile: 4x4 pixels over the column bias, in a closed p+ ring tied to VSS

source [file join [file dirname [file normalize [info script]]] colbias.tcl]

namespace eval rl::tile {
    variable rows 4
    variable columns 4
    variable ring_gap 0.6
    variable ring_width 0.5
}

proc rl::tile::place {cell name x y} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0
    identify $name
}

proc rl::tile::draw {} {
    variable rows
    variable columns
    variable ring_gap
    variable ring_width

    lassign [rl::pixel::draw] px py
    rl::save_cell rl_pixel
    lassign [rl::colbias::draw] bias_width bias_height
    rl::save_cell rl_colbias
    set width [expr {$columns * $px}]
    set height [expr {$bias_height + $rows * $py}]

    rl::new_cell rl_tile
    place rl_colbias xbias 0 0
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            place rl_pixel xpix_r${row}c${column} [expr {$column * $px}] [expr {$bias_height + $row * $py}]
        }
    }

    # Guard ring: p+ tap, contacts, li and metal 1 all the way round
    set inner_x1 [expr {-$ring_gap}]
    set inner_y1 [expr {-$ring_gap}]
    set inner_x2 [expr {$width + $ring_gap}]
    set inner_y2 [expr {$height + $ring_gap}]
    set outer_x1 [expr {$inner_x1 - $ring_width}]
    set outer_y1 [expr {$inner_y1 - $ring_width}]
    set outer_x2 [expr {$inner_x2 + $ring_width}]
    set outer_y2 [expr {$inner_y2 + $ring_width}]
    foreach {x1 y1 x2 y2} [list \
            $outer_x1 $outer_y1 $outer_x2 $inner_y1 \
            $outer_x1 $inner_y2 $outer_x2 $outer_y2 \
            $outer_x1 $outer_y1 $inner_x1 $outer_y2 \
            $inner_x2 $outer_y1 $outer_x2 $outer_y2] {
        rl::rect psd $x1 $y1 $x2 $y2
        rl::rect li $x1 $y1 $x2 $y2
        rl::rect metal1 $x1 $y1 $x2 $y2
    }
    set inset [expr {($ring_width - 0.17) / 2.0}]
    foreach {x1 y1 x2 y2} [list \
            [expr {$outer_x1 + $inset}] [expr {$outer_y1 + $inset}] [expr {$outer_x2 - $inset}] [expr {$inner_y1 - $inset}] \
            [expr {$outer_x1 + $inset}] [expr {$inner_y2 + $inset}] [expr {$outer_x2 - $inset}] [expr {$outer_y2 - $inset}] \
            [expr {$outer_x1 + $inset}] [expr {$inner_y1 + 0.3}] [expr {$inner_x1 - $inset}] [expr {$inner_y2 - 0.3}] \
            [expr {$inner_x2 + $inset}] [expr {$inner_y1 + 0.3}] [expr {$outer_x2 - $inset}] [expr {$inner_y2 - 0.3}]] {
        rl::rect psc $x1 $y1 $x2 $y2
        rl::rect mcon $x1 $y1 $x2 $y2
    }

    # VSS rails of the bias and of every row out to the ring on both sides
    set rail_ys [list 0.07]
    for {set row 0} {$row < $rows} {incr row} {
        lappend rail_ys [expr {$bias_height + $row * $py + 0.07}]
    }
    foreach y $rail_ys {
        rl::rect metal1 $inner_x1 $y 0 [expr {$y + 0.48}]
        rl::rect metal1 $width $y $inner_x2 [expr {$y + 0.48}]
    }

    # Ports, each on a patch of the metal already drawn beneath it
    set top_rail [expr {$height - 0.62}]
    tile_pin VDD metal1 1 [expr {$width - 1.0}] $top_rail [expr {$width - 0.2}] [expr {$height - 0.07}]
    tile_pin VSS metal1 2 [expr {$outer_x1}] [expr {$outer_y1}] [expr {$outer_x1 + $ring_width}] [expr {$outer_y1 + 1.0}]
    set nb_y [expr {0.9 + 0.36 + [rl::size m4 l] / 2.0}]
    tile_pin IBIAS metal1 3 0.2 [expr {$nb_y - 0.15}] 1.0 [expr {$nb_y + 0.15}]
    set geometry [rl::pixel::geometry]
    dict with geometry {}
    lassign $pd_pad pd_x1 pd_y1 pd_x2 pd_y2
    for {set row 0} {$row < $rows} {incr row} {
        set y0 [expr {$bias_height + $row * $py}]
        tile_pin SEL$row metal1 [expr {4 + $row}] 0.1 [expr {$y0 + 0.85}] 0.9 [expr {$y0 + 1.15}]
    }
    for {set column 0} {$column < $columns} {incr column} {
        set x0 [expr {$column * $px}]
        tile_pin COL$column metal2 [expr {8 + $column}] [expr {$x0 + $col_x1}] [expr {$bias_height - 0.5}] [expr {$x0 + $col_x2}] $bias_height
    }
    set index 12
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set x0 [expr {$column * $px}]
            set y0 [expr {$bias_height + $row * $py}]
            tile_pin PD_R${row}C${column} metal1 $index \
                [expr {$x0 + $pd_x1}] [expr {$y0 + $pd_y1}] [expr {$x0 + $pd_x2}] [expr {$y0 + $pd_y2}]
            incr index
        }
    }

    property FIXED_BBOX [lmap value [list $outer_x1 $outer_y1 $outer_x2 $outer_y2] {expr {round($value * 200)}}]
    rl::save_cell rl_tile
    return [list [expr {$outer_x2 - $outer_x1}] [expr {$outer_y2 - $outer_y1}]]
}

proc rl::tile::tile_pin {name layer index x1 y1 x2 y2} {
    rl::rect $layer $x1 $y1 $x2 $y2
    rl::pin $name $layer $index $x1 $y1 $x2 $y2
}

# Draw the three cells and stop on any error or DRC error, since Magic itself exits 0
if {[catch {
    puts "rl_tile: [join [rl::tile::draw] { x }] um"
    set failures 0
    foreach cell {rl_pixel rl_colbias rl_tile} {
        load $cell
        foreach {rule places} [rl::drc_errors] {
            puts "DRC $cell: $rule at [lrange $places 0 2]"
            incr failures
        }
    }
    if {[feedback count] > 0} {
        for {set entry 1} {$entry <= [feedback count]} {incr entry} {
            puts "feedback: [feedback find $entry]"
        }
        incr failures
    }
    if {$failures} {
        error "$failures DRC or output problem(s)"
    }
} message]} {
    puts stderr "layout: $message"
    exit 1
}
quit -noprompt
