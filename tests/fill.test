package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib rainlight]
package require rainlight::fill

set work [file join [configure -tmpdir] fill]
file delete -force $work
file mkdir $work

# A GDS library written here, so that no layout file is committed. Units are 1 nm a database
# unit; each element is {BOUNDARY x1 y1 x2 y2} in nm, {TEXT x y} or {SREF name}.

proc real8 {value} {
    set exponent 64
    while {$value >= 1.0} {
        set value [expr {$value / 16.0}]
        incr exponent
    }
    while {$value < 1.0 / 16} {
        set value [expr {$value * 16.0}]
        incr exponent -1
    }
    set bytes [list $exponent]
    for {set index 0} {$index < 7} {incr index} {
        set value [expr {$value * 256}]
        set byte [expr {int($value)}]
        lappend bytes $byte
        set value [expr {$value - $byte}]
    }
    binary format cu8 $bytes
}

proc record {type datatype {data ""}} {
    binary format Sucucu [expr {4 + [string length $data]}] $type $datatype
}

proc gds_record {type datatype {data ""}} {
    return "[record $type $datatype $data]$data"
}

proc name_data {name} {
    if {[string length $name] % 2} {
        append name \0
    }
    return $name
}

proc gds {path structures {end 1}} {
    set data [gds_record 0x00 0x02 [binary format S 600]]
    append data [gds_record 0x01 0x02 [binary format S12 {0 0 0 0 0 0 0 0 0 0 0 0}]]
    append data [gds_record 0x02 0x06 [name_data lib]]
    append data [gds_record 0x03 0x05 "[real8 0.001][real8 1e-9]"]
    foreach {name elements} $structures {
        append data [gds_record 0x05 0x02 [binary format S12 {0 0 0 0 0 0 0 0 0 0 0 0}]]
        append data [gds_record 0x06 0x06 [name_data $name]]
        foreach element $elements {
            switch [lindex $element 0] {
                BOUNDARY {
                    lassign [lrange $element 1 end] x1 y1 x2 y2
                    append data [gds_record 0x08 0x00] [gds_record 0x0d 0x02 [binary format S 68]] \
                        [gds_record 0x0e 0x02 [binary format S 20]] \
                        [gds_record 0x10 0x03 [binary format I10 [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1]]] \
                        [gds_record 0x11 0x00]
                }
                TEXT {
                    lassign [lrange $element 1 end] x y
                    append data [gds_record 0x0c 0x00] [gds_record 0x0d 0x02 [binary format S 68]] \
                        [gds_record 0x16 0x02 [binary format S 5]] \
                        [gds_record 0x10 0x03 [binary format I2 [list $x $y]]] \
                        [gds_record 0x19 0x06 [name_data VDD]] [gds_record 0x11 0x00]
                }
                SREF {
                    append data [gds_record 0x0a 0x00] [gds_record 0x12 0x06 [name_data [lindex $element 1]]] \
                        [gds_record 0x10 0x03 [binary format I2 {0 0}]] [gds_record 0x11 0x00]
                }
            }
        }
        append data [gds_record 0x07 0x00]
    }
    if {$end} {
        append data [gds_record 0x04 0x00]
    }
    set channel [open $path wb]
    puts -nonewline $channel $data
    close $channel
    return $path
}

proc netlist {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# A 10 um square cell drawn as two boundaries, with a label outside it that does not count
set square [gds [file join $work square.gds] {
    rl_pixel {{BOUNDARY 0 0 10000 4000} {BOUNDARY 2000 3000 10000 10000} {TEXT 12000 12000}}
    other {{BOUNDARY 0 0 50000 50000}}
}]

set pixel_netlist [netlist [file join $work pixel.spice] {* extracted
.subckt rl_pixel VDD VSS PD SEL COL
X0 VSS PD sky130_fd_pr__diode_pw2nd_05v5 perim=4.8 area=1.44
X1 PD VDD VDD VSS sky130_fd_pr__nfet_01v8_lvt ad=1.74 pd=12.58 as=0.84 ps=6.28 w=6 l=0.35
.ends rl_pixel
}]

proc figures {netlist gds} {
    lmap {name value} [rainlight::fill::measure $netlist $gds rl_pixel] {format "%s %.6g" $name $value}
}

# Hand calculation: 1.44 um2 over a 10 um by 10 um cell is 1.44 %

test fill-1.1 {D1 of 1.44 um2 in a 10 um square cell fills 1.44 %} -body {
    figures $pixel_netlist $square
} -result {{fill_pct 1.44} {d1_area_um2 1.44} {width_um 10} {height_um 10}}

test fill-1.2 {the diodes of the cell are summed, another cell's are not} -body {
    figures [netlist [file join $work two.spice] {.subckt other A B
X0 A B sky130_fd_pr__diode_pw2nd_05v5 area=50 perim=30
.ends
.subckt rl_pixel VDD VSS PD SEL COL
X0 VSS PD sky130_fd_pr__diode_pw2nd_05v5 perim=4
+ area=1
X1 VSS PD sky130_fd_pr__diode_pw2nd_05v5 area=0.44 perim=2.8
.ends
}] $square
} -result {{fill_pct 1.44} {d1_area_um2 1.44} {width_um 10} {height_um 10}}

test fill-1.3 {the box is the cell's own, whatever the other structures hold} -body {
    rainlight::fill::box $square other
} -result {0.0 0.0 50.0 50.0}

test fill-1.4 {the shipped units: a 7.035 by 8.73 um box} -body {
    set path [gds [file join $work shipped.gds] {rl_pixel {{BOUNDARY 0 0 7035 8730}}}]
    lmap value [rainlight::fill::box $path rl_pixel] {format %.6g $value}
} -result {0 0 7.035 8.73}

# Inputs that must fail

test fill-2.1 {a missing netlist} -body {
    rainlight::fill::measure [file join $work none.spice] $square rl_pixel
} -returnCodes error -match glob -result {*none.spice: netlist not found}

test fill-2.2 {a netlist without the cell} -body {
    rainlight::fill::diode_area [netlist [file join $work nocell.spice] ".subckt rl_tile A\n.ends\n"] rl_pixel
} -returnCodes error -match glob -result {*nocell.spice: no subcircuit rl_pixel}

test fill-2.3 {a cell without a photodiode} -body {
    rainlight::fill::diode_area [netlist [file join $work nodiode.spice] \
        ".subckt rl_pixel A B\nX1 A B B B sky130_fd_pr__nfet_01v8_lvt w=1 l=1\n.ends\n"] rl_pixel
} -returnCodes error -match glob -result {*nodiode.spice: no sky130_fd_pr__diode_pw2nd_05v5 in rl_pixel}

test fill-2.4 {an area with a unit suffix is not read as a number} -body {
    rainlight::fill::diode_area [netlist [file join $work suffix.spice] \
        ".subckt rl_pixel A B\nX0 A B sky130_fd_pr__diode_pw2nd_05v5 area=1.44p perim=4.8\n.ends\n"] rl_pixel
} -returnCodes error -match glob -result {*suffix.spice: sky130_fd_pr__diode_pw2nd_05v5 in rl_pixel has no area in um2 that can be read: *}

test fill-2.5 {a photodiode without an area} -body {
    rainlight::fill::diode_area [netlist [file join $work noarea.spice] \
        ".subckt rl_pixel A B\nX0 A B sky130_fd_pr__diode_pw2nd_05v5 perim=4.8\n.ends\n"] rl_pixel
} -returnCodes error -match glob -result {*noarea.spice: sky130_fd_pr__diode_pw2nd_05v5 in rl_pixel has no area*}

test fill-2.6 {a missing GDS} -body {
    rainlight::fill::measure $pixel_netlist [file join $work none.gds] rl_pixel
} -returnCodes error -match glob -result {*none.gds: GDS file not found}

test fill-2.7 {a GDS without the cell} -body {
    rainlight::fill::box $square rl_tile
} -returnCodes error -match glob -result {*square.gds: no shape of rl_tile}

test fill-2.8 {a GDS cut short} -setup {
    set channel [open $square rb]
    set data [read $channel]
    close $channel
    set cut [file join $work cut.gds]
    set channel [open $cut wb]
    puts -nonewline $channel [string range $data 0 end-9]
    close $channel
} -body {
    rainlight::fill::box $cut rl_pixel
} -returnCodes error -match glob -result {*cut.gds: a GDS record at byte * is cut short}

test fill-2.9 {a GDS library without its end} -body {
    rainlight::fill::box [gds [file join $work open.gds] {rl_pixel {{BOUNDARY 0 0 10 10}}} 0] rl_pixel
} -returnCodes error -match glob -result {*open.gds: the GDS library has no end}

test fill-2.10 {a cell that places another cell is refused} -body {
    rainlight::fill::box [gds [file join $work sref.gds] {rl_pixel {{BOUNDARY 0 0 10 10} {SREF other}}}] rl_pixel
} -returnCodes error -match glob -result {*sref.gds: rl_pixel holds a path or a cell reference, whose extent is not read}

test fill-2.11 {rainlight fill without a netlist and without SIGNOFF_NETLIST fails} -body {
    set saved [array get ::env SIGNOFF_NETLIST]
    unset -nocomplain ::env(SIGNOFF_NETLIST)
    set status [catch {exec [info nameofexecutable] [file join $root bin rainlight] fill $square rl_pixel 2>@1} output]
    array set ::env $saved
    list $status $output
} -match glob -result {1 {rainlight fill: no NETLIST given and SIGNOFF_NETLIST is not set*}}

test fill-2.12 {rainlight fill prints the figures that signoff reads} -body {
    exec [info nameofexecutable] [file join $root bin rainlight] fill $square rl_pixel $pixel_netlist
} -result "fill_pct = 1.44\nd1_area_um2 = 1.44\nwidth_um = 10\nheight_um = 10"

file delete -force $work
cleanupTests
