# Drawing helpers shared by the cell scripts (run inside Magic)

set rl_root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $rl_root lib rainlight]
package require rainlight::sizing
package require rainlight::geometry

snap internal

namespace eval rl {
    variable root $::rl_root
    variable geometry {}
}

# The tile's geometry from the committed record, worked out once for all three cells
proc rl::geometry {} {
    variable geometry
    variable root
    if {$geometry eq ""} {
        set record [rainlight::sizing::read [file join $root design pixel.sizing]]
        set geometry [rainlight::geometry::tile $record]
    }
    return $geometry
}

# Magic dispatches on the command's name as typed, so its box is never called as ::box
proc rl::area {x1 y1 x2 y2} {
    set corners {}
    foreach count [list $x1 $y1 $x2 $y2] {
        lappend corners [rainlight::grid::um $count]um
    }
    box {*}$corners
}

proc rl::paint_shapes {shapes} {
    foreach shape $shapes {
        lassign $shape layer x1 y1 x2 y2
        area $x1 $y1 $x2 $y2
        paint $layer
    }
}

proc rl::ports {ports} {
    foreach port $ports {
        lassign $port name layer index x1 y1 x2 y2
        area $x1 $y1 $x2 $y2
        label $name c $layer
        port make $index
    }
}

proc rl::new_cell {name} {
    load $name -silent
    select top cell
    erase *
    catch {erase labels}
    property FIXED_BBOX {}
}

proc rl::fixed_box {x1 y1 x2 y2} {
    property FIXED_BBOX "$x1 $y1 $x2 $y2"
}

proc rl::save_cell {name} {
    variable root
    file mkdir [file join $root build mag] [file join $root build gds]
    # Saving under a path would rename the cell to that path
    set here [pwd]
    cd [file join $root build mag]
    save $name
    cd $here
    gds write [file join $root build gds $name.gds]
}
