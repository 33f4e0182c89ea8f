# Placement of every device, strap and rail of rl_pixel, rl_colbias and rl_tile from a sizing
# record, shared by the Magic scripts in layout/ and by the tool. Plain Tcl, no Magic.
#
# Everything is held in counts of the 5 nm grid. A shape is {layer x1 y1 x2 y2} in Magic's
# layer names; a port is {name layer index x1 y1 x2 y2}.

package require rainlight::grid
package require rainlight::rules

namespace eval ::rainlight::geometry {
    namespace export pixel colbias tile pitch junctions

    # The pitch that row 6 of the specification allows (um)
    variable pitch_limit 15

    # Drawing choices (um) that no single rule fixes
    variable choices {
        rail_vss    0.48
        rail_vdd    0.55
        rail_sel    0.30
        bias_line   0.30
        strap       0.40
        tap_y1      0.15
        tap_y2      0.47
        tap_inset   0.30
        d1_clear    0.30
        ring_gap    0.60
        ring_width  0.50
        pin_length  0.40
    }

    variable columns 4
    variable rows 4
}

proc ::rainlight::geometry::rule {name} {
    rainlight::rules::count $name
}

proc ::rainlight::geometry::choice {name} {
    variable choices
    rainlight::grid::count [dict get $choices $name] $name
}

proc ::rainlight::geometry::half {count} {
    expr {($count + 1) / 2}
}

proc ::rainlight::geometry::um {count} {
    rainlight::grid::um $count
}

# A size of the record in counts, refused when it is off the grid
proc ::rainlight::geometry::size {record group field} {
    set value [dict get $record $group $field]
    rainlight::grid::count $value "$group.$field"
}

# Contact rows and straps, each a few shapes

# One contact row of the given type, with its li, across x1..x2 at y1..y2 (the contact's own
# box); the li runs li.5 past both ends, the direction in which it must overlap
proc ::rainlight::geometry::contact_row {shapes contact x1 y1 x2 y2 {li_x1 ""} {li_x2 ""}} {
    upvar 1 $shapes list
    set overlap [rule li.5]
    if {$li_x1 eq ""} {
        set li_x1 [expr {$x1 - $overlap}]
    }
    if {$li_x2 eq ""} {
        set li_x2 [expr {$x2 + $overlap}]
    }
    lappend list [list $contact $x1 $y1 $x2 $y2] [list li $li_x1 $y1 $li_x2 $y2]
}

# The same along y, for a contact column
proc ::rainlight::geometry::contact_column {shapes contact x1 y1 x2 y2} {
    upvar 1 $shapes list
    set overlap [rule li.5]
    lappend list [list $contact $x1 $y1 $x2 $y2] \
        [list li $x1 [expr {$y1 - $overlap}] $x2 [expr {$y2 + $overlap}]]
}

# li, mcon, metal 1 and via1 stacked on a metal 2 strap x1..x2, centred at y. The via1 area
# is the least that Magic draws one cut in (via.1a with via.4a on both sides).
proc ::rainlight::geometry::via_stack {shapes x1 x2 y {li_x1 ""} {li_x2 ""}} {
    upvar 1 $shapes list
    set via_half [via_half]
    set pad_half [pad_half]
    set mcon_half [half [rule mcon.1]]
    set centre [expr {($x1 + $x2) / 2}]
    if {$li_x1 eq ""} {
        set li_x1 $x1
    }
    if {$li_x2 eq ""} {
        set li_x2 $x2
    }
    lappend list [list li $li_x1 [expr {$y - $via_half}] $li_x2 [expr {$y + $via_half}]] \
        [list mcon [expr {$centre - $mcon_half}] [expr {$y - $mcon_half}] [expr {$centre + $mcon_half}] [expr {$y + $mcon_half}]] \
        [list metal1 $x1 [expr {$y - $pad_half}] $x2 [expr {$y + $pad_half}]] \
        [list via1 [expr {$centre - $via_half}] [expr {$y - $via_half}] [expr {$centre + $via_half}] [expr {$y + $via_half}]]
}

# Half the side of a via1 area, and half the height of a via stack's metal 1 pad
proc ::rainlight::geometry::via_half {} {
    half [expr {[rule via.1a] + 2 * [rule via.4a]}]
}

proc ::rainlight::geometry::pad_half {} {
    expr {[via_half] + [rule via.5a] - [rule via.4a]}
}

# Stripes across a transistor: the outer stripe has a gate on one side and holds a contact
# licon.5c from each edge; an inner stripe lies between two gates and holds a contact licon.11
# from each
proc ::rainlight::geometry::outer_stripe {} {
    expr {2 * [rule licon.5c] + [rule licon.1]}
}

proc ::rainlight::geometry::inner_stripe {} {
    expr {2 * [rule licon.11] + [rule licon.1]}
}

# VSS rail over the substrate tap at the bottom, VDD rail at the top, both across the width
proc ::rainlight::geometry::rails {shapes width height} {
    upvar 1 $shapes list
    set edge [half [rule met1.2]]
    set vss_y2 [expr {$edge + [choice rail_vss]}]
    lappend list [list metal1 0 $edge $width $vss_y2]
    set tap_x1 [choice tap_inset]
    set tap_x2 [expr {$width - $tap_x1}]
    set tap_y1 [choice tap_y1]
    set tap_y2 [choice tap_y2]
    set contact_y1 [expr {($tap_y1 + $tap_y2 - [rule licon.1]) / 2}]
    set contact_y2 [expr {$contact_y1 + [rule licon.1]}]
    set contact_x1 [expr {$tap_x1 + [rule licon.7]}]
    set contact_x2 [expr {$tap_x2 - [rule licon.7]}]
    lappend list [list psd $tap_x1 $tap_y1 $tap_x2 $tap_y2] \
        [list psc $contact_x1 $contact_y1 $contact_x2 $contact_y2] \
        [list li [expr {$contact_x1 - [rule li.5]}] $contact_y1 [expr {$contact_x2 + [rule li.5]}] $contact_y2] \
        [list mcon $contact_x1 $contact_y1 $contact_x2 $contact_y2]
    set vdd_y2 [expr {$height - $edge}]
    set vdd_y1 [expr {$vdd_y2 - [choice rail_vdd]}]
    lappend list [list metal1 0 $vdd_y1 $width $vdd_y2]
    return [dict create vss [list $edge $vss_y2] vdd [list $vdd_y1 $vdd_y2] tap [list $tap_y1 $tap_y2]]
}

# The pixel

# Sizes of the pixel's devices in counts, with the record's limits that the drawing needs
proc ::rainlight::geometry::pixel_sizes {record} {
    set m1 [m1 $record]
    foreach device {m2 m3 m4} {
        if {[dict get $record $device nf] != 1} {
            error "$device.nf must be 1, not [dict get $record $device nf]"
        }
    }
    set sizes [dict create nf [dict get $m1 nf] finger [dict get $m1 finger]]
    foreach {device field} {m1 l m2 w m2 l m3 w m3 l m4 w m4 l} {
        dict set sizes $device$field [size $record $device $field]
    }
    set least [rule diff/tap.2]
    foreach {name label} {finger "m1: a finger of" m2w m2.w m3w m3.w m4w m4.w} {
        if {[dict get $sizes $name] < $least} {
            error "$label [um [dict get $sizes $name]] um is under the [um $least] um of diff/tap.2"
        }
    }

    # D1 is drawn as a square, so its area and perimeter must both be a side's
    set area [dict get $record d1 area]
    set side [expr {round(sqrt($area) * 200)}]
    if {abs($side * $side / 40000.0 - $area) > 1e-6 * $area} {
        error "d1.area $area um2 is not the square of a side on the 5 nm grid"
    }
    set perimeter [dict get $record d1 perimeter]
    if {abs(4 * $side / 200.0 - $perimeter) > 1e-6 * $perimeter} {
        error "d1.perimeter $perimeter um is not four times the side of [um $side] um"
    }
    set least [expr {[rule licon.1] + 2 * [rule licon.5c]}]
    if {$side < $least} {
        error "d1 is a square of [um $side] um, too small for its contact ([um $least] um)"
    }
    dict set sizes side $side
    return $sizes
}

# M1's diffusion from its bottom edge: nf + 1 stripes with a gate between each pair, the
# outer ones and every other inner one on VDD and the rest on PD. Gives the stripes' and gates'
# spans (counts) and each finger's junctions as drawn (um2, um): Magic gives each finger its
# share of a stripe's area and of its whole perimeter, gate edges included, and an inner
# stripe is shared by the two fingers beside it.
proc ::rainlight::geometry::m1 {record} {
    set nf [dict get $record m1 nf]
    if {![string is integer -strict $nf] || $nf < 2 || $nf % 2} {
        error "m1.nf must be even, so that PD is only the inner source stripes, not $nf"
    }
    set w [size $record m1 w]
    if {$w % $nf} {
        error "m1.w [dict get $record m1 w] in $nf fingers leaves a finger off the 5 nm grid"
    }
    set finger [expr {$w / $nf}]
    set l [size $record m1 l]
    set outer [outer_stripe]
    set inner [inner_stripe]

    set y 0
    set stripes {}
    set gates {}
    for {set stripe 0} {$stripe <= $nf} {incr stripe} {
        set span [expr {$stripe == 0 || $stripe == $nf ? $outer : $inner}]
        lappend stripes [list $y [expr {$y + $span}]]
        set y [expr {$y + $span}]
        if {$stripe < $nf} {
            lappend gates [list $y [expr {$y + $l}]]
            set y [expr {$y + $l}]
        }
    }

    set fingers {}
    for {set index 0} {$index < $nf} {incr index} {
        set parts {}
        foreach stripe [list $index [expr {$index + 1}]] {
            lassign [lindex $stripes $stripe] y1 y2
            set shared [expr {$stripe == 0 || $stripe == $nf ? 1 : 2}]
            dict set parts [expr {$stripe % 2 ? "pd" : "vdd"}] \
                [list [expr {$finger * ($y2 - $y1) / 40000.0 / $shared}] [expr {($finger + $y2 - $y1) / 100.0 / $shared}]]
        }
        lassign [dict get $parts pd] as ps
        lassign [dict get $parts vdd] ad pd
        lappend fingers [dict create as $as ps $ps ad $ad pd $pd]
    }
    dict create nf $nf finger $finger l $l height $y stripes $stripes gates $gates fingers $fingers
}

# Every shape, port and named place of rl_pixel, and its width and height (counts). A record
# whose devices need more than the pitch stops here with the device named.
proc ::rainlight::geometry::pixel {record} {
    variable pitch_limit
    set sizes [pixel_sizes $record]
    dict with sizes {}
    set outer [outer_stripe]
    set inner [inner_stripe]
    set contact [rule licon.1]
    set surround [rule licon.5c]
    set li_over [rule li.5]
    set strap [choice strap]
    set clear [choice d1_clear]
    set shapes {}

    # Columns, left to right: the PD li run, D1, the VDD strap, M2, M3 and the COL strap. The
    # PD pad on the run keeps half a metal 1 space from the edge.
    set pd_x1 [expr {[half [rule met1.2]] + [rule met1.5]}]
    set pd_x2 [expr {$pd_x1 + [rule li.1]}]
    set d1_x1 [expr {$pd_x2 + [rule li.3]}]
    set d1_x2 [expr {$d1_x1 + $side}]
    set vdd_x1 [expr {$d1_x2 + $clear}]
    set vdd_x2 [expr {$vdd_x1 + $strap}]
    set m2_x1 $vdd_x2
    set m2_gate1 [expr {$m2_x1 + $outer}]
    set m2_gate2 [expr {$m2_gate1 + $m2l}]
    set m3_gate1 [expr {$m2_gate2 + $outer}]
    set m3_gate2 [expr {$m3_gate1 + $m3l}]
    set m3_x2 [expr {$m3_gate2 + $outer}]
    set col_x1 $m3_x2
    set col_x2 [expr {$col_x1 + $strap}]
    set lower_width [expr {$col_x2 + [half [rule met1.2]]}]

    # M1 across the top: its drain li rows start li.3 right of the PD run
    set m1_x1 [expr {$pd_x2 + [rule li.3] + $li_over - $surround}]
    set m1_x2 [expr {$m1_x1 + $finger}]
    set pd_row_x2 [expr {$m1_x2 - $surround + $li_over}]
    set tie_x1 [expr {$m1_x2 + max([rule licon.14], $pd_row_x2 + [rule li.3] - $m1_x2)}]
    set tie_x2 [expr {$tie_x1 + $contact}]
    set tie_poly_x1 [expr {$tie_x1 - [rule licon.8a]}]
    set tie_poly_x2 [expr {$tie_x2 + [rule licon.8a]}]
    set upper_width [expr {max($tie_poly_x2 + [half [rule poly.2]], $tie_x2 + [half [rule li.3]])}]

    set width [expr {max($lower_width, $upper_width)}]
    set limit [rainlight::grid::count $pitch_limit]
    if {$width > $limit} {
        if {$upper_width >= $lower_width} {
            set needs "m1 (a finger of [um $finger] um) needs"
        } else {
            set needs "d1 (a [um $side] um square), m2 (L [um $m2l]) and m3 (L [um $m3l]) need"
        }
        error "rl_pixel: $needs a pixel [um $width] um wide, more than the $pitch_limit um pitch"
    }

    # Rows, bottom to top: VSS rail, SEL rail, M3, M2, the PD row with M2's gate contact, M1
    set edge [half [rule met1.2]]
    set sel_y1 [expr {$edge + [choice rail_vss] + [rule met1.2]}]
    set sel_y2 [expr {$sel_y1 + [choice rail_sel]}]
    set sel_contact_y1 [expr {($sel_y1 + $sel_y2 - $contact) / 2}]
    set pad [pad_half]

    # M3 clears its gate contact on the SEL rail by licon.14, and its COL pad the rail by met1.2
    set m3_y1 [expr {max($sel_contact_y1 + $contact + [rule licon.14],
        $sel_y2 + [rule met1.2] + $pad - $m3w / 2)}]
    set pd_y1 [expr {$m3_y1 + $m3w + [rule diff/tap.15a] + $m2w + [rule licon.14]}]

    # D1 hangs under the PD row, clear of it and of the SEL rail
    set pd_y1 [expr {max($pd_y1, $sel_y2 + $clear + $side + $clear)}]
    set pd_y2 [expr {$pd_y1 + $contact}]
    set m2_y2 [expr {$pd_y1 - [rule licon.14]}]
    set m2_y1 [expr {$m2_y2 - $m2w}]
    set m3_y2 [expr {$m2_y1 - [rule diff/tap.15a]}]
    set m3_y1 [expr {$m3_y2 - $m3w}]
    set d1_y2 [expr {$pd_y1 - $clear}]
    set d1_y1 [expr {$d1_y2 - $side}]

    # M1 clears M2's gate contact by licon.14, and their implants stay nsdm.1 apart, so that
    # Magic does not join them into a notched shape where M1 is narrow
    set m1_y1 [expr {max($pd_y2 + [rule licon.14], $m2_y2 + [rule nsdm.1] + 2 * [rule nsd.5a])}]
    set m1 [m1 $record]
    set m1_y2 [expr {$m1_y1 + [dict get $m1 height]}]

    # The top drain clears the tap of the pixel above by diff/tap.3, and its implant stays
    # inside the cell
    set height [expr {$m1_y2 + max([rule diff/tap.3] - [choice tap_y1], [rule nsd.5a])}]
    if {$height > $limit} {
        if {$pd_y1 == $sel_y2 + 2 * $clear + $side} {
            set needs "m1 (L [um $m1l], $nf fingers) and d1 (a [um $side] um square)"
        } else {
            set needs "m1 (L [um $m1l], $nf fingers), m2 (W [um $m2w]) and m3 (W [um $m3w])"
        }
        error "rl_pixel: $needs need a pixel [um $height] um high, more than the $pitch_limit um pitch"
    }

    set rails [rails shapes $width $height]
    lappend shapes [list metal1 0 $sel_y1 $width $sel_y2]

    # M1: stripes and gates from the bottom, the even stripes on VDD and the odd ones on PD;
    # the top stripe's row reaches the VDD rail through mcon
    lappend shapes [list ndiff $m1_x1 $m1_y1 $m1_x2 $m1_y2]
    set row_x1 [expr {$m1_x1 + $surround}]
    set row_x2 [expr {$m1_x2 - $surround}]
    set stripes [lmap span [dict get $m1 stripes] {lmap y $span {expr {$m1_y1 + $y}}}]
    set gates [lmap span [dict get $m1 gates] {lmap y $span {expr {$m1_y1 + $y}}}]
    for {set stripe 0} {$stripe <= $nf} {incr stripe} {
        lassign [lindex $stripes $stripe] y1 y2
        if {$stripe == 0} {
            set row_y1 [expr {$y1 + $surround}]
        } elseif {$stripe == $nf} {
            set row_y1 [expr {$y2 - $surround - $contact}]
        } else {
            set row_y1 [expr {$y1 + [rule licon.11]}]
        }
        set row_y2 [expr {$row_y1 + $contact}]
        if {$stripe % 2} {
            contact_row shapes ndc $row_x1 $row_y1 $row_x2 $row_y2 $pd_x1
        } else {
            contact_row shapes ndc $row_x1 $row_y1 $row_x2 $row_y2 "" $tie_x2
        }
        if {$stripe == $nf} {
            lappend shapes [list mcon $row_x1 $row_y1 $row_x2 $row_y2]
        }
    }
    foreach span $gates {
        lassign $span y1 y2
        lappend shapes [list nfetlvt $m1_x1 $y1 $m1_x2 $y2] \
            [list poly [expr {$m1_x1 - [rule poly.8]}] $y1 $tie_poly_x2 $y2]
    }

    # Gates tied to VDD on the right: a poly strap, its contact half way up, and an li strap
    # that joins the VDD rows
    set first_gate [lindex $gates 0 0]
    set last_gate [lindex $gates end 1]
    lappend shapes [list poly $tie_poly_x1 $first_gate $tie_poly_x2 $last_gate]
    set tie_y1 [expr {($m1_y1 + $m1_y2 - $contact) / 2}]
    lappend shapes [list pc $tie_x1 $tie_y1 $tie_x2 [expr {$tie_y1 + $contact}]] \
        [list li $tie_x1 [expr {$m1_y1 + $surround}] $tie_x2 [expr {$m1_y2 - $surround}]]

    # M2: the native follower, gate vertical, VDD on the left and FS on the right
    set contact_y1 [expr {$m2_y1 + $surround}]
    set contact_y2 [expr {$m2_y2 - $surround}]
    lappend shapes [list mvndiff $m2_x1 $m2_y1 $m3_gate1 $m2_y2] \
        [list nnfet $m2_gate1 $m2_y1 $m2_gate2 $m2_y2] \
        [list poly $m2_gate1 [expr {$m2_y1 - [rule poly.8]}] $m2_gate2 [expr {$pd_y2 + [rule licon.8a]}]]
    set fs_x1 [expr {$m2_gate2 + $surround}]
    set fs_x2 [expr {$fs_x1 + $contact}]
    set vdd_contact_x1 [expr {$m2_x1 + $surround}]
    set vdd_contact_x2 [expr {$vdd_contact_x1 + $contact}]
    contact_column shapes mvndc $vdd_contact_x1 $contact_y1 $vdd_contact_x2 $contact_y2
    lappend shapes [list mvndc $fs_x1 $contact_y1 $fs_x2 $contact_y2]

    # M2's gate contact on the PD row
    set m2_centre [expr {($m2_gate1 + $m2_gate2) / 2}]
    set gate_x1 [expr {$m2_centre - $contact / 2}]
    set gate_x2 [expr {$gate_x1 + $contact}]
    lappend shapes [list pc $gate_x1 $pd_y1 $gate_x2 $pd_y2] \
        [list li $pd_x1 $pd_y1 [expr {$gate_x2 + $li_over}] $pd_y2]

    # M3: the native row switch under M2, FS on the left under M2's FS stripe, COL on the right;
    # its gate runs down to a contact on the SEL rail
    set contact_y1 [expr {$m3_y1 + $surround}]
    set contact_y2 [expr {$m3_y2 - $surround}]
    lappend shapes [list mvndiff $m2_gate2 $m3_y1 $m3_x2 $m3_y2] \
        [list nnfet $m3_gate1 $m3_y1 $m3_gate2 $m3_y2] \
        [list poly $m3_gate1 $sel_y1 $m3_gate2 [expr {$m3_y2 + [rule poly.8]}]]
    lappend shapes [list mvndc $fs_x1 $contact_y1 $fs_x2 $contact_y2] \
        [list li $fs_x1 [expr {$m3_y1 + $surround - $li_over}] $fs_x2 [expr {$m2_y2 - $surround + $li_over}]]
    set col_contact_x1 [expr {$m3_gate2 + $surround}]
    set col_contact_x2 [expr {$col_contact_x1 + $contact}]
    contact_column shapes mvndc $col_contact_x1 $contact_y1 $col_contact_x2 $contact_y2
    set m3_centre [expr {($m3_gate1 + $m3_gate2) / 2}]
    set sel_x1 [expr {$m3_centre - $contact / 2}]
    set sel_x2 [expr {$sel_x1 + $contact}]
    set sel_contact_y2 [expr {$sel_contact_y1 + $contact}]
    lappend shapes [list pc $sel_x1 $sel_contact_y1 $sel_x2 $sel_contact_y2] \
        [list li [expr {$sel_x1 - $li_over}] $sel_contact_y1 [expr {$sel_x2 + $li_over}] $sel_contact_y2] \
        [list mcon $sel_x1 $sel_contact_y1 $sel_x2 $sel_contact_y2]

    # COL: M3's source up to the metal 2 strap, which runs the height of the cell
    set m3_middle [expr {($m3_y1 + $m3_y2) / 2}]
    via_stack shapes $col_x1 $col_x2 $m3_middle $col_contact_x1
    lappend shapes [list metal2 $col_x1 0 $col_x2 $height]

    # VDD: a metal 2 strap, on the top rail and on M2's drain
    set m2_middle [expr {($m2_y1 + $m2_y2) / 2}]
    via_stack shapes $vdd_x1 $vdd_x2 $m2_middle "" $vdd_contact_x2
    lassign [dict get $rails vdd] rail_y1 rail_y2
    set rail_middle [expr {($rail_y1 + $rail_y2) / 2}]
    set via_half [via_half]
    set strap_middle [expr {($vdd_x1 + $vdd_x2) / 2}]
    lappend shapes [list metal2 $vdd_x1 0 $vdd_x2 $height] \
        [list via1 [expr {$strap_middle - $via_half}] [expr {$rail_middle - $via_half}] \
            [expr {$strap_middle + $via_half}] [expr {$rail_middle + $via_half}]]

    # D1: a square under the PD row, contacted at its top left corner, no metal over it
    set diode_x1 [expr {$d1_x1 + $surround}]
    set diode_y2 [expr {$d1_y2 - $surround}]
    lappend shapes [list ndiode $d1_x1 $d1_y1 $d1_x2 $d1_y2]
    contact_row shapes ndic $diode_x1 [expr {$diode_y2 - $contact}] [expr {$diode_x1 + $contact}] $diode_y2 $pd_x1

    # The PD run joins D1, M2's gate and M1's PD stripes, and reaches metal 1 at the PD row
    set top_pd_row [expr {[lindex $stripes end-1 0] + [rule licon.11] + $contact}]
    lappend shapes [list li $pd_x1 [expr {$diode_y2 - $contact}] $pd_x2 $top_pd_row] \
        [list mcon $pd_x1 $pd_y1 $pd_x2 $pd_y2]
    set pd_pad [list [expr {$pd_x1 - [rule met1.5]}] [expr {$pd_y1 - [rule met1.5]}] \
        [expr {$pd_x2 + [rule met1.5]}] [expr {$pd_y2 + [rule met1.5]}]]
    lappend shapes [list metal1 {*}$pd_pad]

    # Ports at the right end of the rails, PD on its pad and COL on its strap
    set pin [choice pin_length]
    set pin_x2 [expr {$width - [half [rule met1.2]]}]
    set pin_x1 [expr {$pin_x2 - $pin}]
    lassign [dict get $rails vss] vss_y1 vss_y2
    set ports [list \
        [list VDD metal1 1 $pin_x1 $rail_y1 $pin_x2 $rail_y2] \
        [list VSS metal1 2 $pin_x1 $vss_y1 $pin_x2 $vss_y2] \
        [list PD metal1 3 {*}$pd_pad] \
        [list SEL metal1 4 $pin_x1 $sel_y1 $pin_x2 $sel_y2] \
        [list COL metal2 5 $col_x1 [expr {$height - $pin}] $col_x2 $height]]

    # Junctions as drawn, for the netlists that stand in for extraction
    set junctions [dict create \
        m1 [dict get $m1 fingers] \
        m2 [stripe_junctions $m2w $outer] \
        m3 [stripe_junctions $m3w $outer] \
        d1 [dict create area [expr {$side * $side / 40000.0}] perimeter [expr {4 * $side / 200.0}]]]

    dict create width $width height $height shapes $shapes ports $ports junctions $junctions \
        places [dict create vdd [list $vdd_x1 $vdd_x2] col [list $col_x1 $col_x2] \
            sel [list $sel_y1 $sel_y2] pd_pad $pd_pad d1 [list $d1_x1 $d1_y1 $d1_x2 $d1_y2] \
            m1 [list $m1_x1 $m1_y1 $m1_x2 $m1_y2] m1_gates $gates \
            m2 [list $m2_x1 $m2_y1 $m3_gate1 $m2_y2] m2_gate [list $m2_gate1 $m2_gate2] \
            m3 [list $m2_gate2 $m3_y1 $m3_x2 $m3_y2] m3_gate [list $m3_gate1 $m3_gate2] \
            pd_row [list $pd_y1 $pd_y2] m2_gate_contact [list $gate_x1 $pd_y1 $gate_x2 $pd_y2]]
}

# Source and drain of a one-finger device whose outer stripes are both of the given width
proc ::rainlight::geometry::stripe_junctions {w stripe} {
    set area [expr {$w * $stripe / 40000.0}]
    set perimeter [expr {2 * ($w + $stripe) / 200.0}]
    dict create as $area ps $perimeter ad $area pd $perimeter
}

# The column bias

# One nfet_01v8 with its gate across (L along y) and its contact on the right, at x1 with its
# source stripe from y0; returns its drain contact row's middle
proc ::rainlight::geometry::bias_device {shapes sizes x1 y0 bias_y} {
    upvar 1 $shapes list
    set w [dict get $sizes m4w]
    set l [dict get $sizes m4l]
    set outer [outer_stripe]
    set contact [rule licon.1]
    set surround [rule licon.5c]
    set x2 [expr {$x1 + $w}]
    set gate_y1 [expr {$y0 + $outer}]
    set gate_y2 [expr {$gate_y1 + $l}]
    set contact_x1 [expr {$x2 + [contact_offset]}]
    set contact_x2 [expr {$contact_x1 + $contact}]
    set head_x2 [expr {$contact_x2 + [rule licon.8a]}]

    lappend list [list ndiff $x1 $y0 $x2 [expr {$gate_y2 + $outer}]] \
        [list nfet $x1 $gate_y1 $x2 $gate_y2] \
        [list poly [expr {$x1 - [rule poly.8]}] $gate_y1 $head_x2 $gate_y2]

    # The gate contact on the bias line, in a poly head where the gate is too short to hold it
    set bias_contact_y1 [expr {$bias_y - $contact / 2}]
    set bias_contact_y2 [expr {$bias_contact_y1 + $contact}]
    lappend list [list poly [expr {$contact_x1 - [rule licon.8a]}] [expr {$bias_contact_y1 - [rule licon.8a]}] \
            $head_x2 [expr {$bias_contact_y2 + [rule licon.8a]}]] \
        [list pc $contact_x1 $bias_contact_y1 $contact_x2 $bias_contact_y2] \
        [list li [expr {$contact_x1 - [rule li.5]}] $bias_contact_y1 [expr {$contact_x2 + [rule li.5]}] $bias_contact_y2] \
        [list mcon $contact_x1 $bias_contact_y1 $contact_x2 $bias_contact_y2]

    # Source row and its metal 1 down into the VSS rail
    set row_x1 [expr {$x1 + $surround}]
    set row_x2 [expr {$x2 - $surround}]
    set source_y1 [expr {$y0 + $surround}]
    set source_y2 [expr {$source_y1 + $contact}]
    contact_row list ndc $row_x1 $source_y1 $row_x2 $source_y2
    lappend list [list mcon $row_x1 $source_y1 $row_x2 $source_y2] \
        [list metal1 $x1 [choice tap_y1] $x2 [expr {$source_y2 + [rule met1.5]}]]

    # Drain row with its mcon
    set drain_y1 [expr {$gate_y2 + $surround}]
    set drain_y2 [expr {$drain_y1 + $contact}]
    contact_row list ndc $row_x1 $drain_y1 $row_x2 $drain_y2
    lappend list [list mcon $row_x1 $drain_y1 $row_x2 $drain_y2]
    return [expr {($drain_y1 + $drain_y2) / 2}]
}

# The gate contact's distance right of the diffusion: licon.14, and far enough that its li
# clears the li of the source and drain rows when the gate is short
proc ::rainlight::geometry::contact_offset {} {
    expr {max([rule licon.14], [rule li.5] - [rule licon.5c] + [rule li.3] + [rule li.5])}
}

# Width of one bias device with the spaces that keep it from its neighbours
proc ::rainlight::geometry::bias_slot {w} {
    expr {[half [rule poly.2]] + [rule poly.8] + $w + [contact_offset] + [rule licon.1] \
        + [rule licon.8a] + [half [rule poly.2]]}
}

# Whether a bias device of length l, its source stripe from y0, leaves room for the bias line
# across the middle of its gate, met1.2 clear of the source metal below and the drain pad above
proc ::rainlight::geometry::bias_line_fits {y0 l} {
    set contact [rule licon.1]
    set gate_y1 [expr {$y0 + [outer_stripe]}]
    set gate_y2 [expr {$gate_y1 + $l}]
    set bias_y [expr {($gate_y1 + $gate_y2) / 2}]
    set bias_half [expr {[choice bias_line] / 2}]
    set source_top [expr {$y0 + [rule licon.5c] + $contact + [rule met1.5]}]
    set drain_bottom [expr {$gate_y2 + [rule licon.5c] + $contact / 2 - [pad_half]}]
    expr {$bias_y - $bias_half >= $source_top + [rule met1.2] && $bias_y + $bias_half <= $drain_bottom - [rule met1.2]}
}

# Every shape and port of rl_colbias: the reference in a slot of its own on the left, then
# one source under each pixel column, its drain reaching up to the column's strap
proc ::rainlight::geometry::colbias {record {pixel ""}} {
    variable columns
    if {$pixel eq ""} {
        set pixel [pixel $record]
    }
    set sizes [pixel_sizes $record]
    set w [dict get $sizes m4w]
    set l [dict get $sizes m4l]
    set px [dict get $pixel width]
    lassign [dict get $pixel places col] col_x1 col_x2
    lassign [dict get $pixel places vdd] vdd_x1 vdd_x2
    set outer [outer_stripe]
    set contact [rule licon.1]
    set shapes {}

    set slot [bias_slot $w]
    if {$slot > $px} {
        error "rl_colbias: m4 (W [um $w] um) needs a column [um $slot] um wide, and the pixel is [um $px] um"
    }
    set reference $slot
    set width [expr {$reference + $columns * $px}]

    # The bias line runs across the middle of the gates, clear of the source and drain metal
    set y0 [expr {[choice tap_y2] + [rule diff/tap.3]}]
    set gate_y1 [expr {$y0 + $outer}]
    set bias_half [expr {[choice bias_line] / 2}]
    if {![bias_line_fits $y0 $l]} {
        set least $l
        while {![bias_line_fits $y0 $least]} {
            incr least
        }
        error "rl_colbias: m4 (L [um $l] um) is too short to hold the bias line between its source and drain metal, which needs L [um $least] um"
    }
    set gate_y2 [expr {$gate_y1 + $l}]
    set bias_y [expr {($gate_y1 + $gate_y2) / 2}]
    set drain_middle [expr {$gate_y2 + [rule licon.5c] + $contact / 2}]
    set height [expr {$drain_middle + [pad_half] + [rule met1.2] + [choice rail_vdd] + [half [rule met1.2]]}]

    set rails [rails shapes $width $height]
    lappend shapes [list metal1 0 [expr {$bias_y - $bias_half}] $width [expr {$bias_y + $bias_half}]]

    # Reference, diode connected: a strap from its drain pad down to the bias line. A pad as
    # wide as the device all the way down would be wide metal, which met1.3b keeps further
    # from the VDD rail.
    set x1 [expr {[half [rule poly.2]] + [rule poly.8]}]
    bias_device shapes $sizes $x1 $y0 $bias_y
    set pad_y1 [expr {$drain_middle - [pad_half]}]
    set pad_y2 [expr {$drain_middle + [pad_half]}]
    lappend shapes [list metal1 $x1 $pad_y1 [expr {$x1 + $w}] $pad_y2] \
        [list metal1 $x1 [expr {$bias_y - $bias_half}] [expr {$x1 + min($w, [choice strap])}] $pad_y2]

    # Column sources, each centred on its column's strap where the slot allows, its drain pad
    # running over to the strap
    set ports {}
    lassign [dict get $rails vdd] rail_y1 rail_y2
    set rail_middle [expr {($rail_y1 + $rail_y2) / 2}]
    set via_half [via_half]
    for {set column 0} {$column < $columns} {incr column} {
        set x0 [expr {$reference + $column * $px}]
        set lowest [expr {$x0 + $x1}]
        set highest [expr {$x0 + $px - $slot + $x1}]
        set x [expr {$x0 + ($col_x1 + $col_x2 - $w) / 2}]
        set x [expr {min(max($x, $lowest), $highest)}]
        bias_device shapes $sizes $x $y0 $bias_y
        set strap_x1 [expr {$x0 + $col_x1}]
        set strap_x2 [expr {$x0 + $col_x2}]
        set strap_centre [expr {($strap_x1 + $strap_x2) / 2}]
        lappend shapes [list metal1 [expr {min($x, $strap_x1)}] $pad_y1 [expr {max($x + $w, $strap_x2)}] $pad_y2] \
            [list via1 [expr {$strap_centre - $via_half}] [expr {$drain_middle - $via_half}] \
                [expr {$strap_centre + $via_half}] [expr {$drain_middle + $via_half}]] \
            [list metal2 $strap_x1 $pad_y1 $strap_x2 $height]
        lappend ports [list COL$column metal2 [expr {4 + $column}] $strap_x1 [expr {$height - [choice pin_length]}] \
            $strap_x2 $height]

        # VDD strap stub down to this cell's VDD rail
        set strap_middle [expr {$x0 + ($vdd_x1 + $vdd_x2) / 2}]
        lappend shapes [list metal2 [expr {$x0 + $vdd_x1}] $rail_y1 [expr {$x0 + $vdd_x2}] $height] \
            [list via1 [expr {$strap_middle - $via_half}] [expr {$rail_middle - $via_half}] \
                [expr {$strap_middle + $via_half}] [expr {$rail_middle + $via_half}]]
    }

    set pin [choice pin_length]
    set pin_x2 [expr {$width - [half [rule met1.2]]}]
    set pin_x1 [expr {$pin_x2 - $pin}]
    lassign [dict get $rails vss] vss_y1 vss_y2
    set bias_line [list [expr {$bias_y - $bias_half}] [expr {$bias_y + $bias_half}]]
    lappend ports [list VDD metal1 1 $pin_x1 $rail_y1 $pin_x2 $rail_y2] \
        [list VSS metal1 2 $pin_x1 $vss_y1 $pin_x2 $vss_y2] \
        [list IBIAS metal1 3 [half [rule met1.2]] [lindex $bias_line 0] [expr {[half [rule met1.2]] + $pin}] [lindex $bias_line 1]]

    dict create width $width height $height reference $reference shapes $shapes ports $ports \
        bias_line $bias_line junctions [dict create m4 [stripe_junctions $w $outer]]
}

# The tile: the column bias at the bottom, 4 rows of 4 pixels over its columns, and a closed
# p+ ring tied to VSS around both. Places are the cells' origins; shapes the tile's own.
proc ::rainlight::geometry::tile {record} {
    variable rows
    variable columns
    set pixel [pixel $record]
    set bias [colbias $record $pixel]
    set px [dict get $pixel width]
    set py [dict get $pixel height]
    set x0 [dict get $bias reference]
    set y0 [dict get $bias height]
    set width [dict get $bias width]
    set height [expr {$y0 + $rows * $py}]
    set shapes {}
    set ports {}

    set instances [list [list rl_colbias xbias 0 0]]
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            lappend instances [list rl_pixel xpix_r${row}c$column [expr {$x0 + $column * $px}] [expr {$y0 + $row * $py}]]
        }
    }

    # The ring: tap, li and metal 1 all the way round, its contacts kept off the corners
    set gap [choice ring_gap]
    set ring [choice ring_width]
    set inner [list [expr {-$gap}] [expr {-$gap}] [expr {$width + $gap}] [expr {$height + $gap}]]
    lassign $inner inner_x1 inner_y1 inner_x2 inner_y2
    set outer [list [expr {$inner_x1 - $ring}] [expr {$inner_y1 - $ring}] [expr {$inner_x2 + $ring}] [expr {$inner_y2 + $ring}]]
    lassign $outer outer_x1 outer_y1 outer_x2 outer_y2
    foreach side [list \
            [list $outer_x1 $outer_y1 $outer_x2 $inner_y1] \
            [list $outer_x1 $inner_y2 $outer_x2 $outer_y2] \
            [list $outer_x1 $outer_y1 $inner_x1 $outer_y2] \
            [list $inner_x2 $outer_y1 $outer_x2 $outer_y2]] {
        foreach layer {psd li metal1} {
            lappend shapes [list $layer {*}$side]
        }
    }
    set inset [expr {($ring - [rule licon.1]) / 2}]
    set corner [expr {$inset + [rule licon.2]}]
    foreach side [list \
            [list [expr {$outer_x1 + $inset}] [expr {$outer_y1 + $inset}] [expr {$outer_x2 - $inset}] [expr {$inner_y1 - $inset}]] \
            [list [expr {$outer_x1 + $inset}] [expr {$inner_y2 + $inset}] [expr {$outer_x2 - $inset}] [expr {$outer_y2 - $inset}]] \
            [list [expr {$outer_x1 + $inset}] [expr {$inner_y1 + $corner}] [expr {$inner_x1 - $inset}] [expr {$inner_y2 - $corner}]] \
            [list [expr {$inner_x2 + $inset}] [expr {$inner_y1 + $corner}] [expr {$outer_x2 - $inset}] [expr {$inner_y2 - $corner}]]] {
        lappend shapes [list psc {*}$side] [list mcon {*}$side]
    }

    # The VSS rails of the bias and of every row out to the ring on both sides
    set edge [half [rule met1.2]]
    set rail [choice rail_vss]
    lappend shapes [list metal1 $inner_x1 $edge 0 [expr {$edge + $rail}]] \
        [list metal1 $width $edge $inner_x2 [expr {$edge + $rail}]]
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$y0 + $row * $py + $edge}]
        lappend shapes [list metal1 $inner_x1 $y $x0 [expr {$y + $rail}]] \
            [list metal1 $width $y $inner_x2 [expr {$y + $rail}]]
    }

    # Ports, each on metal already drawn beneath it
    set pin [choice pin_length]
    set top_rail [list [expr {$height - $edge - [choice rail_vdd]}] [expr {$height - $edge}]]
    lappend ports [list VDD metal1 1 [expr {$width - $edge - $pin}] [lindex $top_rail 0] [expr {$width - $edge}] [lindex $top_rail 1]] \
        [list VSS metal1 2 $outer_x1 $outer_y1 [expr {$outer_x1 + $ring}] [expr {$outer_y1 + 2 * $ring}]]
    lassign [dict get $bias bias_line] bias_y1 bias_y2
    lappend ports [list IBIAS metal1 3 $edge $bias_y1 [expr {$edge + $pin}] $bias_y2]
    lassign [dict get $pixel places sel] sel_y1 sel_y2
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$y0 + $row * $py}]
        lappend ports [list SEL$row metal1 [expr {4 + $row}] [expr {$x0 + $edge}] [expr {$y + $sel_y1}] \
            [expr {$x0 + $edge + $pin}] [expr {$y + $sel_y2}]]
    }
    lassign [dict get $pixel places col] col_x1 col_x2
    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {$x0 + $column * $px}]
        lappend ports [list COL$column metal2 [expr {8 + $column}] [expr {$x + $col_x1}] [expr {$y0 - $pin}] \
            [expr {$x + $col_x2}] $y0]
    }
    lassign [dict get $pixel places pd_pad] pad_x1 pad_y1 pad_x2 pad_y2
    set index 12
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set x [expr {$x0 + $column * $px}]
            set y [expr {$y0 + $row * $py}]
            lappend ports [list PD_R${row}C$column metal1 $index [expr {$x + $pad_x1}] [expr {$y + $pad_y1}] \
                [expr {$x + $pad_x2}] [expr {$y + $pad_y2}]]
            incr index
        }
    }

    # The box holds the ring's implant too
    set grow [rule psd.5a]
    set box [list [expr {$outer_x1 - $grow}] [expr {$outer_y1 - $grow}] [expr {$outer_x2 + $grow}] [expr {$outer_y2 + $grow}]]
    dict create pixel $pixel colbias $bias instances $instances shapes $shapes ports $ports \
        box $box ring [dict create inner $inner outer $outer] \
        width [expr {[lindex $box 2] - [lindex $box 0]}] height [expr {[lindex $box 3] - [lindex $box 1]}]
}

# What `rainlight pitch` prints, in um: the pixel's size, D1's drawn area and the fill factor
proc ::rainlight::geometry::pitch {record} {
    set tile [tile $record]
    set pixel [dict get $tile pixel]
    set width [dict get $pixel width]
    set height [dict get $pixel height]
    set d1 [dict get $pixel junctions d1]
    dict create width_um [um $width] height_um [um $height] \
        d1_area_um2 [dict get $d1 area] \
        fill_pct [format %.3f [expr {100.0 * [dict get $d1 area] / ($width * $height / 40000.0)}]] \
        tile_width_um [um [dict get $tile width]] tile_height_um [um [dict get $tile height]]
}

# Junction areas (um2) and perimeters (um) of every device as drawn, for the netlists that
# stand in for extraction: m1 as a list of fingers, m2, m3 and m4 as one device each, d1
proc ::rainlight::geometry::junctions {record} {
    set pixel [pixel $record]
    set bias [colbias $record $pixel]
    dict merge [dict get $pixel junctions] [dict get $bias junctions]
}

package provide rainlight::geometry 0.1
