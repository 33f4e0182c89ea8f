# rl_colbias: the reference and one current source per column, under the pixel columns

source [file join [file dirname [file normalize [info script]]] pixel.tcl]

namespace eval rl::colbias {}

proc rl::colbias::draw {} {
    set bias [dict get [rl::geometry] colbias]
    rl::new_cell rl_colbias
    rl::paint_shapes [dict get $bias shapes]
    rl::ports [dict get $bias ports]
    rl::fixed_box 0 0 [dict get $bias width] [dict get $bias height]
}
