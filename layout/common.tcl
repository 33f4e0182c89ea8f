# Drawing helpers shared by the cell scripts (run inside Magic)

set rl_root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $rl_root lib rainlight]
package require rainlight::sizing

# Coordinates are in um on Magic's internal grid
snap internal

namespace eval rl {
    variable root $::rl_root
    variable sizing {}
}

proc rl::sizing {} {
    variable sizing
    variable root
    if {$sizing eq ""} {
        set sizing [rainlight::sizing::read [file join $root design pixel.sizing]]
    }
    return $sizing
}

proc rl::size {args} {
    return [dict get [sizing] {*}$args]
}

# Magic works on a 5 nm grid; round every edge to it
proc rl::grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

# Magic dispatches on the command's name as typed, so its box is never called as ::box
proc rl::area {x1 y1 x2 y2} {
    foreach name {x1 y1 x2 y2} {
        set $name [format %.3f [grid [set $name]]]
    }
    box ${x1}um ${y1}um ${x2}um ${y2}um
}

proc rl::rect {layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    paint $layer
}

proc rl::pin {name layer index x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

proc rl::new_cell {name} {
    load $name -silent
    select top cell
    erase *
    catch {erase labels}
    property FIXED_BBOX {}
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

# VSS rail over a substrate tap along the bottom, VDD rail along the top
proc rl::supply_rails {width height} {
    rect metal1 0 0.07 $width 0.55
    rect psd 0.3 0.15 [expr {$width - 0.3}] 0.47
    rect psc 0.45 0.225 [expr {$width - 0.45}] 0.395
    rect li 0.35 0.225 [expr {$width - 0.35}] 0.395
    rect mcon 0.5 0.225 [expr {$width - 0.5}] 0.395
    rect metal1 0 [expr {$height - 0.62}] $width [expr {$height - 0.07}]
}
