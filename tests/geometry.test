package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib rainlight]
package require rainlight::grid
package require rainlight::sizing
package require rainlight::geometry

set tool [file join $root bin rainlight]
# The first tile's hand-set record, whose drawn figures the layout report gives
set shipped [file join $root tests cases size hand_set.sizing]

proc layout_case {name} {
    file join $::root tests cases layout $name.sizing
}

proc case {name} {
    file join $::root tests cases geometry $name
}

# The hand-set sizes, with fields replaced by path (m1.w) and value
proc record {args} {
    set text {
        m1 {w 12 l 0.35 nf 2}
        m2 {w 4 l 0.9 nf 1}
        m3 {w 1 l 0.5 nf 1}
        m4 {w 4 l 8 nf 1}
        d1 {area 1.44 perimeter 4.8}
        column {current_na 1300 cap_pf 1}
    }
    foreach {path value} $args {
        dict set text {*}[split $path .] $value
    }
    rainlight::sizing::parse $text case
}

# The pixel's width and height in um
proc size {args} {
    set pitch [rainlight::geometry::pitch [record {*}$args]]
    list [dict get $pitch width_um] [dict get $pitch height_um]
}

# A run of bin/rainlight: its exit status and what it printed on both streams
proc rainlight {args} {
    set pipe [open |[list [info nameofexecutable] $::tool {*}$args 2>@1]]
    set output [read $pipe]
    set status 0
    if {[catch {close $pipe} message options]} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    list $status [string trimright $output \n]
}

proc pitch_of {path} {
    lassign [rainlight pitch $path] status output
    if {$status} {
        return [list $status $output]
    }
    list $status [dict get $output width_um] [dict get $output height_um]
}

# Shapes that are not whole-number boxes inside the cell
proc stray {cell} {
    set width [dict get $cell width]
    set height [dict get $cell height]
    set stray {}
    foreach shape [dict get $cell shapes] {
        lassign $shape layer x1 y1 x2 y2
        set whole [expr {[lsearch -not -regexp [list $x1 $y1 $x2 $y2] {^-?[0-9]+$}] < 0}]
        if {!$whole || $x1 >= $x2 || $y1 >= $y2 || $x1 < 0 || $y1 < 0 || $x2 > $width || $y2 > $height} {
            lappend stray $shape
        }
    }
    return $stray
}

set records [list $shipped {*}[lmap name {four_fingers large_d1 long_m1 smallest wide_m1} {layout_case $name}]]

# rainlight pitch

test geometry-1.1 {the hand-set record} -body {
    lassign [rainlight pitch $shipped] status output
    list $status {*}$output
} -result {0 width_um 7.035 height_um 8.73 d1_area_um2 1.44 fill_pct 2.345 tile_width_um 35.45 tile_height_um 47.465}

test geometry-1.2 {four fingers of M1} -body {
    pitch_of [layout_case four_fingers]
} -result {0 7.035 9.99}

test geometry-1.3 {a 3 um square D1} -body {
    pitch_of [layout_case large_d1]
} -result {0 7.035 8.73}

test geometry-1.4 {M1 twice as long} -body {
    pitch_of [layout_case long_m1]
} -result {0 7.035 9.43}

test geometry-1.5 {every device at its least size} -body {
    pitch_of [layout_case smallest]
} -result {0 3.8 4.17}

test geometry-1.6 {M1 twice as wide} -body {
    pitch_of [layout_case wide_m1]
} -result {0 13.035 8.73}

test geometry-1.7 {a missing record fails, naming the file} -body {
    rainlight pitch [case no_such.sizing]
} -result [list 1 "rainlight pitch: [case no_such.sizing]: sizing record not found"]

test geometry-1.8 {a garbled record fails, naming the file} -body {
    rainlight pitch [case garbled.sizing]
} -result [list 1 "rainlight pitch: [case garbled.sizing]: not a Tcl dict of keys and values"]

# The 15 um pitch

test geometry-2.1 {M1 fingers of 13.965 um fill the pitch across} -body {
    size m1.w 27.93
} -result {15 8.73}

test geometry-2.2 {M1 fingers one step wider need more than the pitch} -body {
    size m1.w 27.94
} -returnCodes error -result {rl_pixel: m1 (a finger of 13.97 um) needs a pixel 15.005 um wide, more than the 15 um pitch}

test geometry-2.3 {the height follows M2's width while the M3 and M2 chain binds} -body {
    lmap w {4 5 6.5} {lindex [size m2.w $w] 1}
} -result {8.73 9.73 11.23}

test geometry-2.4 {M2 W 10.27 fills the pitch up} -body {
    size m2.w 10.27
} -result {7.035 15}

test geometry-2.5 {M2 one step wider needs more than the pitch} -body {
    size m2.w 10.275
} -returnCodes error -result {rl_pixel: m1 (L 0.35, 2 fingers), m2 (W 10.275) and m3 (W 1) need a pixel 15.005 um high, more than the 15 um pitch}

test geometry-2.6 {an 11.285 um square D1 fills the pitch up} -body {
    size m2.l 0.5 d1.area 127.351225 d1.perimeter 45.14
} -result {14.795 15}

test geometry-2.7 {D1 one step larger needs more than the pitch, naming d1} -body {
    size m2.l 0.5 d1.area 127.4641 d1.perimeter 45.16
} -returnCodes error -result {rl_pixel: m1 (L 0.35, 2 fingers) and d1 (a 11.29 um square) need a pixel 15.005 um high, more than the 15 um pitch}

test geometry-2.8 {a row switch of L 10.39 fills the pitch across under M1} -body {
    size m3.l 10.39
} -result {15 8.73}

test geometry-2.9 {one step longer needs more than the pitch, naming the lower row of devices} -body {
    size m3.l 10.395
} -returnCodes error -result {rl_pixel: d1 (a 1.2 um square), m2 (L 0.9) and m3 (L 10.395) need a pixel 15.005 um wide, more than the 15 um pitch}

# The column bias

test geometry-3.1 {M4 W 6.175 just fits the column of the hand-set pixel} -body {
    set record [record m4.w 6.175]
    list [rainlight::grid::um [rainlight::geometry::bias_slot [rainlight::grid::count 6.175]]] \
        [rainlight::grid::um [dict get [rainlight::geometry::colbias $record] width]]
} -result {7.035 35.175}

test geometry-3.2 {M4 one step wider is refused} -body {
    rainlight::geometry::colbias [record m4.w 6.18]
} -returnCodes error -result {rl_colbias: m4 (W 6.18 um) needs a column 7.04 um wide, and the pixel is 7.035 um}

test geometry-3.3 {M4 L 0.605 holds the bias line across the middle of its gate} -body {
    lmap y [dict get [rainlight::geometry::colbias [record m4.l 0.605]] bias_line] {rainlight::grid::um $y}
} -result {1.18 1.48}

test geometry-3.4 {M4 one step shorter is refused, naming the least L} -body {
    rainlight::geometry::colbias [record m4.l 0.6]
} -returnCodes error -result {rl_colbias: m4 (L 0.6 um) is too short to hold the bias line between its source and drain metal, which needs L 0.605 um}

test geometry-3.5 {a shorter M4 is refused, naming the least L} -body {
    rainlight::geometry::colbias [record m4.l 0.5]
} -returnCodes error -result {rl_colbias: m4 (L 0.5 um) is too short to hold the bias line between its source and drain metal, which needs L 0.605 um}

# Sizes that cannot be drawn

test geometry-4.1 {three M1 fingers are refused} -body {
    rainlight::geometry::pixel [record m1.nf 3]
} -returnCodes error -result {m1.nf must be even, so that PD is only the inner source stripes, not 3}

test geometry-4.2 {one M1 finger is refused} -body {
    rainlight::geometry::pixel [record m1.nf 1]
} -returnCodes error -result {m1.nf must be even, so that PD is only the inner source stripes, not 1}

test geometry-4.3 {a finger off the grid is refused} -body {
    rainlight::geometry::pixel [record m1.w 12.005]
} -returnCodes error -result {m1.w 12.005 in 2 fingers leaves a finger off the 5 nm grid}

test geometry-4.4 {a finger under diff/tap.2 is refused} -body {
    rainlight::geometry::pixel [record m1.w 0.83]
} -returnCodes error -result {m1: a finger of 0.415 um is under the 0.42 um of diff/tap.2}

test geometry-4.5 {M2 under diff/tap.2 is refused} -body {
    rainlight::geometry::pixel [record m2.w 0.415]
} -returnCodes error -result {m2.w 0.415 um is under the 0.42 um of diff/tap.2}

test geometry-4.6 {two M2 fingers are refused} -body {
    rainlight::geometry::pixel [record m2.nf 2]
} -returnCodes error -result {m2.nf must be 1, not 2}

test geometry-4.7 {a D1 area that is no square on the grid is refused} -body {
    rainlight::geometry::pixel [record d1.area 1.5]
} -returnCodes error -result {d1.area 1.5 um2 is not the square of a side on the 5 nm grid}

test geometry-4.8 {a D1 perimeter that is not four sides is refused} -body {
    rainlight::geometry::pixel [record d1.perimeter 4.81]
} -returnCodes error -result {d1.perimeter 4.81 um is not four times the side of 1.2 um}

test geometry-4.9 {D1 smaller than its contact is refused} -body {
    rainlight::geometry::pixel [record d1.area 0.0784 d1.perimeter 1.12]
} -returnCodes error -result {d1 is a square of 0.28 um, too small for its contact (0.29 um)}

# Junctions as Magic extracts them

test geometry-5.1 {each M1 finger has half an inner PD stripe and a whole outer VDD stripe} -body {
    dict get [rainlight::geometry::junctions [record]] m1
} -result {{as 0.84 ps 6.28 ad 1.74 pd 12.58} {as 0.84 ps 6.28 ad 1.74 pd 12.58}}

test geometry-5.2 {M2, M3 and M4 have whole outer stripes on both sides} -body {
    set junctions [rainlight::geometry::junctions [record]]
    lmap device {m2 m3 m4} {dict get $junctions $device}
} -result {{as 1.16 ps 8.58 ad 1.16 pd 8.58} {as 0.29 ps 2.58 ad 0.29 pd 2.58} {as 1.16 ps 8.58 ad 1.16 pd 8.58}}

test geometry-5.3 {D1 as drawn} -body {
    dict get [rainlight::geometry::junctions [record]] d1
} -result {area 1.44 perimeter 4.8}

# Four fingers of 6 um share the inner VDD stripe between the middle two
test geometry-5.4 {four M1 fingers} -body {
    dict get [rainlight::geometry::junctions [record m1.w 24 m1.nf 4]] m1
} -result {{as 0.84 ps 6.28 ad 1.74 pd 12.58} {as 0.84 ps 6.28 ad 0.84 pd 6.28} {as 0.84 ps 6.28 ad 0.84 pd 6.28} {as 0.84 ps 6.28 ad 1.74 pd 12.58}}

# Shapes and ports

test geometry-6.1 {every pixel shape is a whole-number box inside the cell} -body {
    set stray {}
    foreach path $records {
        set pixel [rainlight::geometry::pixel [rainlight::sizing::read $path]]
        foreach shape [stray $pixel] {
            lappend stray [file tail $path] $shape
        }
    }
    list [llength $records] $stray
} -result {6 {}}

test geometry-6.2 {every column bias shape is a whole-number box inside the cell} -body {
    set stray {}
    foreach path $records {
        set colbias [rainlight::geometry::colbias [rainlight::sizing::read $path]]
        foreach shape [stray $colbias] {
            lappend stray [file tail $path] $shape
        }
    }
    list [llength $records] $stray
} -result {6 {}}

test geometry-6.3 {the tile holds the column bias and 16 pixels} -body {
    llength [dict get [rainlight::geometry::tile [record]] instances]
} -result 17

test geometry-6.4 {the tile's ports by name} -body {
    lmap port [dict get [rainlight::geometry::tile [record]] ports] {lindex $port 0}
} -result [list VDD VSS IBIAS SEL0 SEL1 SEL2 SEL3 COL0 COL1 COL2 COL3 \
    {*}[concat {*}[lmap row {0 1 2 3} {lmap column {0 1 2 3} {string cat PD_R $row C $column}}]]]

test geometry-6.5 {every tile port lies inside the tile's box} -body {
    set outside {}
    foreach path $records {
        set tile [rainlight::geometry::tile [rainlight::sizing::read $path]]
        lassign [dict get $tile box] box_x1 box_y1 box_x2 box_y2
        foreach port [dict get $tile ports] {
            lassign $port name layer index x1 y1 x2 y2
            if {$x1 >= $x2 || $y1 >= $y2 || $x1 < $box_x1 || $y1 < $box_y1 || $x2 > $box_x2 || $y2 > $box_y2} {
                lappend outside [file tail $path] $port
            }
        }
    }
    list [llength $records] $outside
} -result {6 {}}

cleanupTests
