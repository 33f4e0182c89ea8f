# Fill factor of a drawn cell: the photodiode area in Magic's extraction over the cell's box in
# its GDS

namespace eval ::rainlight::fill {
    namespace export box diode_area measure

    variable diode sky130_fd_pr__diode_pw2nd_05v5

    # GDS record types that the box reader needs
    variable types {
        units 0x03 structure 0x05 name 0x06 end_structure 0x07 boundary 0x08 path 0x09
        sref 0x0a aref 0x0b text 0x0c xy 0x10 end_element 0x11 box 0x2d end_library 0x04
    }
}

proc ::rainlight::fill::type {name} {
    variable types
    expr {[dict get $types $name]}
}

# A GDS eight-byte real: sign, excess-64 exponent of 16, 56-bit fraction
proc ::rainlight::fill::real8 {data} {
    binary scan $data cu8 bytes
    set value 0.0
    foreach byte [lrange $bytes 1 end] {
        set value [expr {$value * 256 + $byte}]
    }
    set first [lindex $bytes 0]
    set value [expr {$value / 2.0 ** 56 * 16.0 ** (($first & 0x7f) - 64)}]
    expr {$first & 0x80 ? -$value : $value}
}

# The box (um) of every BOUNDARY and BOX of the structure CELL in a GDS file. A structure that
# holds paths or references is refused, because its box would need what they draw.
proc ::rainlight::fill::box {path cell} {
    if {![file readable $path]} {
        error "$path: GDS file not found"
    }
    set channel [open $path rb]
    set data [read $channel]
    close $channel

    set offset 0
    set size [string length $data]
    set metres ""
    set inside 0
    set element ""
    set box {}
    set ended 0
    while {$offset < $size} {
        if {$offset + 4 > $size || ![binary scan $data @${offset}Sucucu length kind datatype] || $length < 4
                || $offset + $length > $size} {
            error "$path: a GDS record at byte $offset is cut short"
        }
        set body [string range $data [expr {$offset + 4}] [expr {$offset + $length - 1}]]
        incr offset $length
        if {$kind == [type units]} {
            set metres [real8 [string range $body 8 15]]
        } elseif {$kind == [type name]} {
            set inside [expr {[string trimright $body \0] eq $cell}]
        } elseif {$kind == [type end_structure]} {
            set inside 0
        } elseif {$kind == [type end_library]} {
            set ended 1
            break
        } elseif {!$inside} {
            continue
        } elseif {$kind in [list [type boundary] [type box] [type text]]} {
            set element $kind
        } elseif {$kind in [list [type path] [type sref] [type aref]]} {
            error "$path: $cell holds a path or a cell reference, whose extent is not read"
        } elseif {$kind == [type xy] && $element in [list [type boundary] [type box]]} {
            binary scan $body I* coordinates
            foreach {x y} $coordinates {
                if {$box eq ""} {
                    set box [list $x $y $x $y]
                }
                lassign $box x1 y1 x2 y2
                set box [list [expr {min($x1, $x)}] [expr {min($y1, $y)}] [expr {max($x2, $x)}] [expr {max($y2, $y)}]]
            }
        } elseif {$kind == [type end_element]} {
            set element ""
        }
    }
    if {!$ended} {
        error "$path: the GDS library has no end"
    }
    if {$metres eq "" || !($metres > 0)} {
        error "$path: no GDS units"
    }
    if {$box eq ""} {
        error "$path: no shape of $cell"
    }
    lmap value $box {expr {$value * $metres * 1e6}}
}

# D1's area (um2): the sum over the photodiodes in the subcircuit CELL of a SPICE netlist
proc ::rainlight::fill::diode_area {path cell} {
    variable diode
    if {![file readable $path]} {
        error "$path: netlist not found"
    }
    set channel [open $path]
    set text [string map {"\n+" " "} [read $channel]]
    close $channel

    set inside 0
    set found 0
    set area 0.0
    set diodes 0
    foreach line [split $text \n] {
        set words [split [string trim $line]]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $cell}]
            incr found $inside
        } elseif {$first eq ".ends"} {
            set inside 0
        } elseif {$inside && [string match -nocase x* $first] && [lsearch -exact $words $diode] >= 0} {
            if {![regexp {(?:^|\s)area=(\S+)} $line -> value] || ![string is double -strict $value]
                    || !($value > 0)} {
                error "$path: $diode in $cell has no area in um2 that can be read: [string trim $line]"
            }
            set area [expr {$area + $value}]
            incr diodes
        }
    }
    if {!$found} {
        error "$path: no subcircuit $cell"
    }
    if {!$diodes} {
        error "$path: no $diode in $cell"
    }
    return $area
}

# The figures of the fill bench, as name value pairs
proc ::rainlight::fill::measure {netlist gds cell} {
    set area [diode_area $netlist $cell]
    lassign [box $gds $cell] x1 y1 x2 y2
    set width [expr {$x2 - $x1}]
    set height [expr {$y2 - $y1}]
    if {!($width > 0 && $height > 0)} {
        error "$gds: $cell has no area"
    }
    list fill_pct [expr {100.0 * $area / ($width * $height)}] d1_area_um2 $area \
        width_um $width height_um $height
}

package provide rainlight::fill 0.1
