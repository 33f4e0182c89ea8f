# Characterisation tables of the kit's devices, and their reader

package require csv
package require rainlight::ngspice

namespace eval ::rainlight::tables {
    namespace export devices corner_name table_path characterise mismatch read_table read_mismatch read_junction

    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    # Every transistor is tabulated at the finger widths and lengths below, with VGS from the
    # first to the second value of vgs. Voltages of the pfet are magnitudes (VSG, VSD, VBS).
    # The native device reaches about -0.7 V of VGS at 1 pA a square, and its selected row
    # switch works near 1.3 mV of VDS, so it gets a wider VGS range and a log-spaced VDS axis.
    # Its threshold also moves with width (0.26/W and 0.0058/W terms in the kit's delvto),
    # about 80 mV from W 1 to W 8 in triode, so it alone gets a width axis.
    variable devices {
        nfet_01v8_lvt {polarity n widths {8} lengths {0.15 0.25 0.35 0.5 0.7 1 2 4}
                       vgs {-0.3 1.2} triode 0}
        pfet_01v8_lvt {polarity p widths {2} lengths {0.35 0.5 1 2 4}
                       vgs {-0.3 1.2} triode 0}
        nfet_03v3_nvt {polarity n widths {0.42 1 4 8} lengths {0.5 0.6 0.7 0.8 0.9}
                       vgs {-0.9 1.2} triode 1}
        nfet_01v8     {polarity n widths {4} lengths {0.5 1 2 4 8}
                       vgs {-0.3 1.2} triode 0}
    }
    variable junctions {diode_pw2nd_05v5}

    variable processes {tt ss ff sf fs}
    variable temperatures {-20 27 85}

    # Axes shared by every transistor. gds/ID bends sharply below 0.15 V of VDS.
    variable vgs_step 0.025
    variable vds_axis {0.05 0.06 0.07 0.08 0.09 0.10 0.11 0.12 0.13 0.14 0.15 0.175 0.2 0.25 0.3
                       0.4 0.5 0.6 0.8 1.0 1.2}
    variable vsb_axis {0 0.2 0.4 0.6 0.8 1.0 1.2}

    # Mismatch: 200 instances a group at four current densities (A a square), VDS 0.6 V, VSB 0
    variable samples 200
    variable densities {1e-12 1e-9 1e-6 1e-5}
    variable mismatch_vds 0.6

    # Junction geometries (area um2, perimeter um): a square and a strip of the same area
    variable junction_square {10000 400}
    variable junction_strip {10000 20002}
    variable reverse_biases {0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2}
    variable gmin 1e-15

    variable table_columns {w l vds vsb vgs id_wl gm_id gms_id gmb_id gds_id}
    variable mismatch_columns {w l density vgs sigma_vgs sigma_area}
    variable junction_columns {vr leak_area leak_perimeter g_area g_perimeter cap_area cap_perimeter}
}

proc ::rainlight::tables::devices {} {
    variable devices
    variable junctions
    return [concat [dict keys $devices] $junctions]
}

proc ::rainlight::tables::device {name} {
    variable devices
    if {![dict exists $devices $name]} {
        error "unknown transistor '$name'; tabulated are [join [dict keys $devices] {, }]"
    }
    return [dict get $devices $name]
}

proc ::rainlight::tables::corner_name {process temperature} {
    return ${process}_[string map {- m} $temperature]
}

proc ::rainlight::tables::check_corner {process temperature} {
    variable processes
    variable temperatures
    if {$process ni $processes} {
        error "unknown corner '$process'; the kit's corners are [join $processes {, }]"
    }
    if {$temperature ni $temperatures} {
        error "temperature '$temperature' is not tabulated; the tables are at [join $temperatures {, }] C"
    }
}

proc ::rainlight::tables::table_path {folder device process temperature {kind ""}} {
    set name [corner_name $process $temperature]
    if {$kind ne ""} {
        append name .$kind
    }
    return [file join $folder $device $name.csv]
}

proc ::rainlight::tables::vds_axis {name} {
    variable vds_axis
    set axis $vds_axis
    if {[dict get [device $name] triode]} {
        # 0.5 mV to 50 mV, four points a decade; 50 mV is the first point of the common axis
        set low {}
        for {set k 0} {$k < 8} {incr k} {
            lappend low [format %.4g [expr {0.5e-3 * 10 ** ($k / 4.0)}]]
        }
        set axis [concat $low $axis]
    }
    return $axis
}

proc ::rainlight::tables::vgs_axis {name} {
    variable vgs_step
    lassign [dict get [device $name] vgs] low high
    set count [expr {int(round(($high - $low) / $vgs_step))}]
    set axis {}
    for {set k 0} {$k <= $count} {incr k} {
        lappend axis [format %.6g [expr {round(($low + $k * $vgs_step) * 1e6) / 1e6}]]
    }
    return $axis
}

# The seed of a mismatch run: 3000 plus the index of the device, corner and temperature
proc ::rainlight::tables::seed {name process temperature} {
    variable processes
    variable temperatures
    return [expr {3000 + [lsearch [devices] $name] * 100 + [lsearch $processes $process] * 10
                  + [lsearch $temperatures $temperature]}]
}

# +1 for an nfet, -1 for a pfet, whose table voltages are magnitudes
proc ::rainlight::tables::sign {name} {
    expr {[dict get [device $name] polarity] eq "p" ? -1 : 1}
}

# The master current of the servoed instances (sensed by vref), the source at VSB and the
# drain supply dd at VDS above it, as magnitudes turned by sign
proc ::rainlight::tables::servo_supplies {sign density vds vsb} {
    return "iref 0 ref $density\nvref ref 0 0\nvs s 0 [expr {$sign * $vsb}]\nvd dd s [expr {$sign * $vds}]\n"
}

proc ::rainlight::tables::header {title process temperature {section ""}} {
    variable gmin
    set library [rainlight::ngspice::library]
    return "* $title\n.lib $library $process$section\n.temp $temperature\n.option gmin=$gmin\n"
}

# Where gmin and source stepping fail, ngspice 45 takes the last point of a short transient as
# the operating point. A zero step turns that off, so such an op fails instead.
proc ::rainlight::tables::control {} {
    return ".control\noptran 1 1 1 0 1u 0\n"
}

proc ::rainlight::tables::vector {instance model quantity} {
    return "@m.$instance.msky130_fd_pr__$model\[$quantity\]"
}

# One dc sweep of VGS for every (VSB, VDS), with one instance for each length in parallel.
# Every terminal is stacked on the source, so the sweep keeps VDS and VSB fixed.
proc ::rainlight::tables::table_deck {name process temperature} {
    set sign [sign $name]
    set vgs [vgs_axis $name]

    set deck [header "rainlight characterise $name $process $temperature" $process $temperature]
    append deck "vsb s 0 0\nvgs g s 0\nvds d s 0\n"
    set index 0
    set saved {}
    foreach {width length} [sizes $name] {
        append deck "x$index d g s 0 sky130_fd_pr__$name w=$width l=$length\n"
        foreach quantity {id gm gmbs gds} {
            lappend saved [vector x$index $name $quantity]
        }
        incr index
    }

    append deck "[control]set wr_singlescale\nset appendwrite\nsave [join $saved]\nlet sweeps = 0\n"
    append deck "foreach vsb [join [vsb_axis]]\n  let source = $sign * \$vsb\n  alter vsb dc = \$&source\n"
    append deck "  foreach vds [join [vds_axis $name]]\n    let drain = $sign * \$vds\n    alter vds dc = \$&drain\n"
    variable vgs_step
    append deck "    dc vgs [expr {$sign * [lindex $vgs 0]}] [expr {$sign * [lindex $vgs end]}]\
        [expr {$sign * $vgs_step}]\n"
    append deck "    wrdata sweep.txt [join $saved]\n    let sweeps = sweeps + 1\n    destroy all\n  end\nend\n"
    append deck "echo \"sweeps = \$&sweeps\"\n.endc\n.end\n"
    return $deck
}

# Width and length of every tabulated instance, in the order of the deck
proc ::rainlight::tables::sizes {name} {
    set spec [device $name]
    set result {}
    foreach width [dict get $spec widths] {
        foreach length [dict get $spec lengths] {
            lappend result $width $length
        }
    }
    return $result
}

proc ::rainlight::tables::vsb_axis {} {
    variable vsb_axis
    return $vsb_axis
}

proc ::rainlight::tables::format_row {values} {
    set cells {}
    foreach value $values {
        lappend cells [format %.6g $value]
    }
    return [csv::join $cells]
}

# Writes the CSV beside its final name, then renames it, so a failed run leaves no table
proc ::rainlight::tables::write_csv {path columns rows} {
    file mkdir [file dirname $path]
    set channel [open $path.new w]
    puts $channel [csv::join $columns]
    foreach row $rows {
        puts $channel [format_row $row]
    }
    close $channel
    file rename -force $path.new $path
    return $path
}

# Turns the sweeps of one run into table rows: ID/(W/L) and the four conductances over ID
proc ::rainlight::tables::table_rows {name folder} {
    set sizes [sizes $name]
    set vgs [vgs_axis $name]
    set vds [vds_axis $name]
    set sign [sign $name]
    set columns [expr {1 + 2 * [llength $sizes]}]
    set expected [expr {[llength [vsb_axis]] * [llength $vds] * [llength $vgs]}]

    set path [file join $folder sweep.txt]
    if {![file readable $path]} {
        error "$folder: ngspice wrote no sweep.txt"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $lines] != $expected} {
        error "$folder: sweep.txt holds [llength $lines] points, not $expected"
    }

    set rows {}
    set line 0
    foreach source [vsb_axis] {
        foreach drain $vds {
            foreach gate $vgs {
                set values [lindex $lines $line]
                incr line
                if {[llength $values] != $columns} {
                    error "$folder: sweep.txt line $line has [llength $values] values, not $columns"
                }
                foreach value $values {
                    if {![rainlight::ngspice::number? $value]} {
                        error "$folder: sweep.txt line $line holds '$value'"
                    }
                }
                if {abs([lindex $values 0] - $sign * $gate) > 1e-6} {
                    error "$folder: sweep.txt line $line is at VGS [lindex $values 0], not [expr {$sign * $gate}]"
                }
                foreach {width length} $sizes {id gm gmb gds} [lrange $values 1 end] {
                    set id [expr {abs($id)}]
                    if {$id == 0} {
                        set ratios {0 0 0 0}
                    } else {
                        set ratios [list [expr {$gm / $id}] [expr {($gm + $gmb + $gds) / $id}] \
                            [expr {$gmb / $id}] [expr {$gds / $id}]]
                    }
                    lappend rows [list $width $length $drain $source $gate [expr {$id * $length / $width}] {*}$ratios]
                }
            }
        }
    }
    return $rows
}

# Sorted so that the reader finds each (W, L, VDS, VSB) node as one run of rows
proc ::rainlight::tables::sort_rows {rows} {
    lsort -real -index 0 [lsort -real -index 1 [lsort -real -index 2 [lsort -real -index 3 $rows]]]
}

proc ::rainlight::tables::characterise {name process temperature folder runs} {
    variable junctions
    variable table_columns
    check_corner $process $temperature
    set run [file join $runs [corner_name $process $temperature]]
    set target [table_path $folder $name $process $temperature]

    if {$name in $junctions} {
        return [junction $name $process $temperature $target $run]
    }
    device $name
    set sweeps [expr {[llength [vsb_axis]] * [llength [vds_axis $name]]}]
    set figures [rainlight::ngspice::run $run [table_deck $name $process $temperature] {sweeps}]
    if {[dict get $figures sweeps] != $sweeps} {
        error "$run: [dict get $figures sweeps] sweeps ran, not $sweeps"
    }
    set rows [sort_rows [table_rows $name $run]]
    write_csv $target $table_columns $rows
    file delete [file join $run sweep.txt]
    return $target
}

# Mismatch: each group is `samples` instances of one W and L whose gates settle where the
# drain current equals the group's share of one master current. The master is set to a
# current density and each instance draws density x W/L, at VDS 0.6 V and VSB 0.
proc ::rainlight::tables::mismatch_deck {name process temperature seed} {
    variable densities
    variable mismatch_vds
    set sign [sign $name]

    set deck [header "rainlight mismatch $name $process $temperature" $process $temperature _mm]
    append deck ".option seed=$seed\n"
    append deck [servo_supplies $sign [lindex $densities 0] $mismatch_vds 0]
    set groups {}
    set group 0
    foreach {width length} [sizes $name] {
        lappend groups $width $length
        append deck [servo_group g$group $name $sign $width $length dd s vref]
        incr group
    }

    # One raw file for each density: looking up thousands of vectors by name in ngspice
    # (wrdata, let) takes longer than the whole simulation.
    append deck "[control]set filetype=ascii\n"
    set index 0
    foreach density $densities {
        append deck "alter iref dc = $density\nop\nwrite mismatch_$index.raw\ndestroy all\n"
        incr index
    }
    append deck "echo \"groups = $group\"\n.endc\n.end\n"
    return [list $deck $groups]
}

# Instances whose gate is solved so that each carries `ratio` times the current in `sense`.
# The gate node has no other path, so its equation is exactly ID = ratio x I(sense).
proc ::rainlight::tables::servo_group {prefix name sign width length drain source sense {fingers 1} {count ""}} {
    variable samples
    if {$count eq ""} {
        set count $samples
    }
    set ratio [format %.10g [expr {double($width) / $length}]]
    set size "w=$width l=$length"
    if {$fingers != 1} {
        append size " nf=$fingers"
    }
    set text ""
    for {set i 0} {$i < $count} {incr i} {
        set node ${prefix}_$i
        if {$sign > 0} {
            append text "vm$node $drain d$node 0\nfs$node 0 g$node $sense $ratio\nff$node g$node 0 vm$node 1\n"
        } else {
            append text "vm$node d$node $drain 0\nfs$node g$node 0 $sense $ratio\nff$node 0 g$node vm$node 1\n"
        }
        append text "x$node d$node g$node $source 0 sky130_fd_pr__$name $size\n"
    }
    return $text
}

# The gate voltages of one servo group, from the raw file of an op
proc ::rainlight::tables::gate_voltages {raw prefix path} {
    variable samples
    set result {}
    for {set i 0} {$i < $samples} {incr i} {
        set name v(g${prefix}_$i)
        if {![dict exists $raw $name]} {
            error "$path: no gate voltage $name"
        }
        lappend result [lindex [dict get $raw $name] 0]
    }
    return $result
}

# Mean and sample standard deviation
proc ::rainlight::tables::statistics {values} {
    set count [llength $values]
    if {$count < 2} {
        error "a spread needs at least two values, not $count"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($squares / ($count - 1))}]]
}

proc ::rainlight::tables::mismatch {name process temperature folder runs} {
    variable densities
    variable mismatch_columns
    check_corner $process $temperature
    set sign [sign $name]
    set run [file join $runs [corner_name $process $temperature].mismatch]
    set seed [seed $name $process $temperature]
    lassign [mismatch_deck $name $process $temperature $seed] deck groups

    set figures [rainlight::ngspice::run $run $deck {groups}]
    if {[dict get $figures groups] != [llength $groups] / 2} {
        error "$run: [dict get $figures groups] groups, not [expr {[llength $groups] / 2}]"
    }
    set rows {}
    set index 0
    foreach density $densities {
        set path [file join $run mismatch_$index.raw]
        set raw [rainlight::ngspice::read_raw $path]
        set g 0
        foreach {width length} $groups {
            set gates [gate_voltages $raw g$g $path]
            lassign [statistics $gates] mean sigma
            lappend rows [list $width $length $density [expr {$sign * $mean}] $sigma \
                [expr {$sigma * sqrt($width * $length)}]]
            incr g
        }
        incr index
    }
    foreach path [glob -nocomplain -directory $run *.raw] {
        file delete $path
    }
    set target [table_path $folder $name $process $temperature mismatch]
    write_csv $target $mismatch_columns [lsort -real -index 2 [lsort -real -index 1 [lsort -real -index 0 $rows]]]
    return $target
}

# The time of one run of `samples` instances against `count` runs of one instance each, one
# after another on one core, for the first size of the device at 1 nA a square
proc ::rainlight::tables::speed {name process temperature runs count} {
    variable samples
    variable mismatch_vds
    check_corner $process $temperature
    set sign [sign $name]
    lassign [sizes $name] width length
    set seed [seed $name $process $temperature]

    set times {}
    foreach {kind instances runs_of_kind} [list many $samples 1 one 1 $count] {
        set start [clock milliseconds]
        for {set run 0} {$run < $runs_of_kind} {incr run} {
            set deck [header "rainlight mismatch-speed $name, $instances instance(s)" $process $temperature _mm]
            append deck ".option seed=[expr {$seed + $run}]\n"
            append deck [servo_supplies $sign 1e-9 $mismatch_vds 0]
            append deck [servo_group g $name $sign $width $length dd s vref 1 $instances]
            append deck "[control]set filetype=ascii\nop\nwrite gates.raw\necho \"instances = $instances\"\n.endc\n.end\n"
            rainlight::ngspice::run [file join $runs speed-$kind-$run] $deck {instances}
        }
        dict set times $kind [expr {[clock milliseconds] - $start}]
    }
    set scaled [expr {[dict get $times one] * double($samples) / $count}]
    return [dict create device $name width $width length $length samples $samples \
        one_run_s [expr {[dict get $times many] / 1000.0}] single_runs $count \
        single_runs_s [expr {[dict get $times one] / 1000.0}] scaled_s [expr {$scaled / 1000.0}] \
        ratio [expr {$scaled / [dict get $times many]}]]
}

# The junction: a square and a strip of equal area, so the difference is edge alone. Leakage
# and conductance come less gmin, which ngspice adds across every junction.
proc ::rainlight::tables::junction_deck {name process temperature} {
    variable junction_square
    variable junction_strip
    variable reverse_biases
    variable gmin
    set deck [header "rainlight characterise $name $process $temperature" $process $temperature]
    lassign $junction_square area perimeter
    append deck "va ca 0 0\nxa 0 ca sky130_fd_pr__$name area=$area perim=$perimeter\n"
    lassign $junction_strip area perimeter
    append deck "vb cb 0 0\nxb 0 cb sky130_fd_pr__$name area=$area perim=$perimeter\n"
    append deck [control]
    set index 0
    foreach bias $reverse_biases {
        append deck "alter va dc = $bias\nalter vb dc = $bias\nop\n"
        foreach diode {a b} {
            set device "@d.x$diode.dsky130_fd_pr__$name"
            append deck "let leak_${diode}_$index = -i(v$diode) - $gmin * $bias\n"
            append deck "let g_${diode}_$index = $device\[gd\] - $gmin\n"
            append deck "let cap_${diode}_$index = $device\[cd\]\n"
            foreach quantity {leak g cap} {
                append deck "echo \"${quantity}_${diode}_$index = \$&${quantity}_${diode}_$index\"\n"
            }
        }
        append deck "destroy all\n"
        incr index
    }
    append deck ".endc\n.end\n"
    return $deck
}

proc ::rainlight::tables::junction {name process temperature target run} {
    variable junction_square
    variable junction_strip
    variable reverse_biases
    variable junction_columns
    set expected {}
    for {set index 0} {$index < [llength $reverse_biases]} {incr index} {
        foreach quantity {leak g cap} {
            lappend expected ${quantity}_a_$index ${quantity}_b_$index
        }
    }
    set figures [rainlight::ngspice::run $run [junction_deck $name $process $temperature] $expected]

    set rows {}
    set index 0
    foreach bias $reverse_biases {
        set row [list $bias]
        foreach quantity {leak g cap} {
            lappend row {*}[split_geometry [dict get $figures ${quantity}_a_$index] \
                [dict get $figures ${quantity}_b_$index] $junction_square $junction_strip]
        }
        lappend rows $row
        incr index
    }
    return [write_csv $target $junction_columns $rows]
}

# A figure of two junctions, each given as {area perimeter}, split into its part per um2 and
# its part per um of edge
proc ::rainlight::tables::split_geometry {first second first_size second_size} {
    lassign $first_size area_a perimeter_a
    lassign $second_size area_b perimeter_b
    set determinant [expr {double($area_a) * $perimeter_b - double($area_b) * $perimeter_a}]
    if {$determinant == 0} {
        error "the two junctions have proportional sizes, so area and edge cannot be told apart"
    }
    set per_area [expr {($first * $perimeter_b - $second * $perimeter_a) / $determinant}]
    set per_edge [expr {($area_a * $second - $area_b * $first) / $determinant}]
    return [list $per_area $per_edge]
}

# Reading

proc ::rainlight::tables::read_csv {path columns} {
    if {![file readable $path]} {
        error "$path: table not found (make tables builds it)"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    if {[lindex $lines end] eq ""} {
        set lines [lrange $lines 0 end-1]
    }
    if {[llength $lines] < 2} {
        error "$path: table has no rows"
    }
    set header [csv::split [lindex $lines 0]]
    if {$header ne $columns} {
        error "$path: columns are '[join $header ,]', not '[join $columns ,]'"
    }
    set count [llength $columns]
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set cells [csv::split $line]
        if {[llength $cells] != $count} {
            error "$path: line $number has [llength $cells] cells, not $count"
        }
        foreach cell $cells column $columns {
            if {![rainlight::ngspice::number? $cell]} {
                error "$path: line $number, column $column: '$cell' is not a number"
            }
        }
        lappend rows $cells
    }
    return $rows
}

# A transistor table as a dict: the axes w, l, vds and vsb (ascending), and for each node
# "h,i,j,k" of those axes the lists vgs, id_wl, gm_id, gms_id, gmb_id and gds_id along VGS
proc ::rainlight::tables::read_table {path} {
    variable table_columns
    set rows [read_csv $path $table_columns]

    set nodes {}
    foreach row $rows {
        dict lappend nodes [lrange $row 0 3] $row
    }
    set table [dict merge [dict create path $path] [axes $rows {w l vds vsb}]]
    set expected 1
    foreach name {w l vds vsb} {
        set expected [expr {$expected * [llength [dict get $table $name]]}]
    }
    if {[dict size $nodes] != $expected} {
        error "$path: [dict size $nodes] grid nodes of W, L, VDS and VSB, not the full $expected"
    }

    set gates {}
    foreach h [range [dict get $table w]] {
        foreach i [range [dict get $table l]] {
            foreach j [range [dict get $table vds]] {
                foreach k [range [dict get $table vsb]] {
                    set key {}
                    foreach name {w l vds vsb} index [list $h $i $j $k] {
                        lappend key [lindex [dict get $table $name] $index]
                    }
                    set node {}
                    foreach row [lsort -real -index 4 [dict get $nodes $key]] {
                        lassign $row - - - - vgs id_wl gm_id gms_id gmb_id gds_id
                        foreach name {vgs id_wl gm_id gms_id gmb_id gds_id} {
                            dict lappend node $name [set $name]
                        }
                    }
                    if {$gates eq ""} {
                        set gates [dict get $node vgs]
                    } elseif {[dict get $node vgs] ne $gates} {
                        error "$path: the VGS sweep at W, L, VDS and VSB of $key differs from the first node's"
                    }
                    dict set table nodes $h,$i,$j,$k $node
                }
            }
        }
    }
    return $table
}

# The distinct values of the leading columns of rows, each sorted, as a dict by name
proc ::rainlight::tables::axes {rows names} {
    set result {}
    set column 0
    foreach name $names {
        set values {}
        foreach row $rows {
            dict set values [lindex $row $column] 1
        }
        dict set result $name [lsort -real [dict keys $values]]
        incr column
    }
    return $result
}

proc ::rainlight::tables::range {list} {
    set result {}
    for {set i 0} {$i < [llength $list]} {incr i} {
        lappend result $i
    }
    return $result
}

# A mismatch table as a dict: the axes w, l and density, and sigma_area (V um) at "i,j,k"
proc ::rainlight::tables::read_mismatch {path} {
    variable mismatch_columns
    set rows [read_csv $path $mismatch_columns]
    set values {}
    foreach row $rows {
        lassign $row w l density vgs sigma sigma_area
        if {!($sigma_area > 0)} {
            error "$path: sigma at W $w L $l and $density A is '$sigma_area', not positive"
        }
        dict set values [list $w $l $density] $sigma_area
    }
    set table [dict merge [dict create path $path] [axes $rows {w l density}]]
    foreach i [range [dict get $table w]] {
        foreach j [range [dict get $table l]] {
            foreach k [range [dict get $table density]] {
                set key [list [lindex [dict get $table w] $i] [lindex [dict get $table l] $j] \
                    [lindex [dict get $table density] $k]]
                if {![dict exists $values $key]} {
                    error "$path: no row for W [lindex $key 0], L [lindex $key 1] and [lindex $key 2] A"
                }
                dict set table sigma_area $i,$j,$k [dict get $values $key]
            }
        }
    }
    return $table
}

proc ::rainlight::tables::read_junction {path} {
    variable junction_columns
    set rows [read_csv $path $junction_columns]
    set table [dict create path $path]
    foreach row [lsort -real -index 0 $rows] {
        foreach name $junction_columns value $row {
            dict lappend table $name $value
        }
    }
    return $table
}

package provide rainlight::tables 0.1
