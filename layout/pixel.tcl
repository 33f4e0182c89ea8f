# rl_pixel: D1, load M1, follower M2, row switch M3 and a substrate tap, placed by
# lib/rainlight/geometry.tcl

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval rl::pixel {}

proc rl::pixel::draw {} {
    set pixel [dict get [rl::geometry] pixel]
    rl::new_cell rl_pixel
    rl::paint_shapes [dict get $pixel shapes]
    rl::ports [dict get $pixel ports]
    rl::fixed_box 0 0 [dict get $pixel width] [dict get $pixel height]
}
