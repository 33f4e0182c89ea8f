# Characterisation tables of the kit's devices, written into the table store

package require rainlight::ngspice
package require rainlight::grid
package require rainlight::bins
package require rainlight::store

namespace eval ::rainlight::tables {
    namespace export devices corner_name table_path characterise mismatch junction source store

    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    # Every transistor is tabulated at the finger widths and lengths below, with VGS from the
    # first to the second value of vgs. Voltages of the pfet are magnitudes (VSG, VSD, VBS).
    # The native device reaches about -0.7 V of VGS at 1 pA a square, and its selected row
    # switch works near 1.3 mV of VDS, so it gets a wider VGS range and a log-spaced VDS axis.
    # Its bins were converted from discrete models and do not join, so it is tabulated on both
    # sides of every edge of its cards as well (binned). The lvt devices' bins join, but their
    # thresholds move linearly in 1/W inside each width bin and are flat above 7 um, so they have
    # a width axis on those edges. The lvt load also sits under 50 mV of VDS at the dark, hot end
    # when it is wide, hence its low VDS points.
    variable devices {
        nfet_01v8_lvt {polarity n widths {1 3 5 7 40} lengths {0.15 0.25 0.35 0.5 0.7 1 2 4}
                       mismatch_widths {1 5 40} mismatch_densities {1e-13 1e-12 1e-9 1e-6 1e-5}
                       vgs {-0.3 1.2} triode 0 binned 0 vds_low {0.02 0.025 0.03 0.035 0.04 0.045}}
        pfet_01v8_lvt {polarity p widths {0.42 0.55 1 3 5 7 20} lengths {0.35 0.5 0.75 1 1.5 2 3 4}
                       mismatch_widths {0.42 1 20}
                       vgs {-0.3 1.2} triode 0 binned 0 vds_low {}}
        nfet_03v3_nvt {polarity n widths {0.42 2 8} lengths {0.5 0.7 0.8 0.9 0.905}
                       mismatch_widths {0.42 8} mismatch_lengths {0.5 0.75 0.905}
                       vgs {-0.9 1.2} triode 1 binned 1 vds_low {}}
        nfet_01v8     {polarity n widths {4} lengths {0.5 1 2 4 8}
                       vgs {-0.3 1.2} triode 0 binned 0 vds_low {}}
    }
    variable junctions {diode_pw2nd_05v5}

    # The load's own source junction from its BSIM4 card, as a part of the lvt's tables
    variable sources {nfet_01v8_lvt}

    variable processes {tt ss ff sf fs}
    variable temperatures {-20 27 85}

    # Axes shared by every transistor. gds/ID bends sharply below 0.15 V of VDS.
    variable vgs_step 0.025
    variable vds_axis {0.05 0.06 0.07 0.08 0.09 0.10 0.11 0.12 0.13 0.14 0.15 0.175 0.2 0.25 0.3
                       0.4 0.5 0.6 0.8 1.0 1.2}
    variable vsb_axis {0 0.2 0.4 0.6 0.8 1.0 1.2}

    # Mismatch: 200 instances a group, in saturation at four current densities (A a square),
    # VDS 0.6 V and VSB 0. A wide load sits near 0.5 pA a square at 50 pA, so the lvt starts a
    # decade lower (mismatch_densities); the nfet_01v8 at fs, 27 C fails every op down there.
    # A device with a triode axis also gets one triode column, VDS 2 mV and
    # VSB 0.8 V at four densities a decade, which is read at the density scaled by VDS. In deep
    # triode the spread of VGS depends on that scaled density alone (within 0.3 %), and VSB moves
    # it by 2 % at most where the row switch works. The column follows the saturation rows in
    # the same deck, from low to high density, because an op at high density fails from a cold
    # start.
    variable samples 200
    variable densities {1e-12 1e-9 1e-6 1e-5}
    variable mismatch_vds 0.6
    variable triode_vds 0.002
    variable triode_vsb 0.8
    variable triode_densities {1.78e-8 3.16e-8 5.62e-8 1e-7 1.78e-7 3.16e-7 5.62e-7}

    # An op of the servoed instances takes time that grows faster than their count (30 s for
    # 8000 against 4 s for 4000), so the sizes are shared among decks of at most this many
    # instances, each with its own seed
    variable deck_instances 2000

    # Junction geometries (area um2, perimeter um): a square and a strip of the same area
    variable junction_square {10000 400}
    variable junction_strip {10000 20002}
    variable reverse_biases {0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2}
    variable gmin 1e-15

    # Source junctions of the lvt card, each {as ps W} in um2 and um, at one length. BSIM4 with
    # perMod 1 takes the sidewall as ps less the gate edge, so a width part and a constant part
    # stand beside area and perimeter, and four geometries tell them apart.
    variable source_geometries {{10 20 8} {30 40 8} {10 40 16} {20 60 12}}
    variable source_length 0.35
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

# The store of every table, and the fragment that one run writes (kind "" for the DC table)
proc ::rainlight::tables::store_path {folder} {
    return [file join $folder tables.db]
}

proc ::rainlight::tables::table_path {folder device process temperature {kind ""}} {
    set name [corner_name $process $temperature]
    if {$kind ne ""} {
        append name .$kind
    }
    return [file join $folder $device $name.db]
}

proc ::rainlight::tables::vds_axis {name} {
    variable vds_axis
    set axis [concat [dict get [device $name] vds_low] $vds_axis]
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

# The model bins of a device, from the kit's cards
proc ::rainlight::tables::bins {name} {
    rainlight::bins::read [rainlight::bins::library] $name
}

# Nodes of one axis (w or l) as grid counts: the given ones, and for a binned device the grid
# points on either side of every edge of its cards
proc ::rainlight::tables::axis_nodes {name axis {kind ""}} {
    set spec [device $name]
    set key [expr {$axis eq "w" ? "widths" : "lengths"}]
    if {$kind eq "mismatch" && [dict exists $spec mismatch_$key]} {
        set key mismatch_$key
    }
    set given [lmap value [dict get $spec $key] {rainlight::grid::count $value "$name $key"}]
    if {![dict get $spec binned]} {
        return [lsort -integer -unique $given]
    }
    rainlight::bins::nodes $given [bins $name] $axis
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

# The seed of a mismatch deck: 30000 plus the indices of the device, corner, temperature and
# the deck's share of the sizes
proc ::rainlight::tables::seed {name process temperature {share 0}} {
    variable processes
    variable temperatures
    return [expr {30000 + [lsearch [devices] $name] * 1000 + [lsearch $processes $process] * 100
                  + [lsearch $temperatures $temperature] * 10 + $share}]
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

# Width and length of every tabulated instance in um, in the order of the deck
proc ::rainlight::tables::sizes {name {kind ""}} {
    set result {}
    foreach width [axis_nodes $name w $kind] {
        foreach length [axis_nodes $name l $kind] {
            lappend result [rainlight::grid::um $width] [rainlight::grid::um $length]
        }
    }
    return $result
}

proc ::rainlight::tables::vsb_axis {} {
    variable vsb_axis
    return $vsb_axis
}

# A line of numbers as ngspice writes them
proc ::rainlight::tables::numbers? {line} {
    regexp {^\s*([-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?\s+)*[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?\s*$} $line
}

# Turns the sweeps of one run into the nodes of the store: for every instance, VDS and VSB the
# lists ID/(W/L), gm/ID, gms/ID, gmb/ID and gds/ID along the VGS sweep
proc ::rainlight::tables::table_nodes {name folder process temperature command} {
    set sizes [sizes $name]
    set vgs [vgs_axis $name]
    set vds [vds_axis $name]
    set sign [sign $name]
    set count [llength $vgs]
    set columns [expr {1 + 2 * [llength $sizes]}]
    set expected [expr {[llength [vsb_axis]] * [llength $vds] * $count}]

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

    set gates [lmap gate $vgs {expr {$sign * $gate}}]
    set floats [rainlight::store::floats $vgs]
    $command eval {INSERT INTO sweeps VALUES($name, $process, $temperature, @floats)}
    set squares {}
    set counts {}
    foreach {width length} $sizes {
        lappend squares [expr {double($length) / $width}]
        lappend counts [rainlight::grid::count $width] [rainlight::grid::count $length]
    }

    set line 0
    foreach source [vsb_axis] {
        foreach drain $vds {
            array unset sweep
            foreach gate $gates {
                set text [lindex $lines $line]
                incr line
                if {![numbers? $text]} {
                    foreach value $text {
                        if {![rainlight::ngspice::number? $value]} {
                            error "$folder: sweep.txt line $line holds '$value'"
                        }
                    }
                    error "$folder: sweep.txt line $line is not a line of numbers"
                }
                if {[llength $text] != $columns} {
                    error "$folder: sweep.txt line $line has [llength $text] values, not $columns"
                }
                if {abs([lindex $text 0] - $gate) > 1e-6} {
                    error "$folder: sweep.txt line $line is at VGS [lindex $text 0], not $gate"
                }
                set index 0
                foreach {id gm gmb gds} [lrange $text 1 end] {
                    set id [expr {abs($id)}]
                    if {$id == 0} {
                        foreach quantity {id gm gms gmb gds} {
                            lappend sweep($quantity,$index) 0
                        }
                    } else {
                        lappend sweep(id,$index) [expr {$id * [lindex $squares $index]}]
                        lappend sweep(gm,$index) [expr {$gm / $id}]
                        lappend sweep(gms,$index) [expr {($gm + $gmb + $gds) / $id}]
                        lappend sweep(gmb,$index) [expr {$gmb / $id}]
                        lappend sweep(gds,$index) [expr {$gds / $id}]
                    }
                    incr index
                }
            }

            set vds_key [rainlight::store::microvolts $drain]
            set vsb_key [rainlight::store::microvolts $source]
            set index 0
            foreach {width length} $counts {
                foreach quantity {id gm gms gmb gds} {
                    set $quantity [rainlight::store::floats $sweep($quantity,$index)]
                }
                $command eval {INSERT INTO nodes VALUES($name, $process, $temperature, $width, $length,
                    $vds_key, $vsb_key, @id, @gm, @gms, @gmb, @gds)}
                incr index
            }
        }
    }
}

proc ::rainlight::tables::characterise {name process temperature folder runs} {
    variable junctions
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
    rainlight::store::fragment $target [list ::rainlight::tables::table_nodes $name $run $process $temperature]
    file delete [file join $run sweep.txt]
    return $target
}

# The conditions of a mismatch deck, each {VDS VSB density}: saturation, then the triode
# column of a device with a triode axis, from low to high density
proc ::rainlight::tables::mismatch_conditions {name} {
    variable densities
    variable mismatch_vds
    variable triode_vds
    variable triode_vsb
    variable triode_densities
    set spec [device $name]
    set saturation $densities
    if {[dict exists $spec mismatch_densities]} {
        set saturation [dict get $spec mismatch_densities]
    }
    set result [lmap density $saturation {list $mismatch_vds 0 $density}]
    if {[dict get $spec triode]} {
        lappend result {*}[lmap density $triode_densities {list $triode_vds $triode_vsb $density}]
    }
    return $result
}

# Mismatch: each group is `samples` instances of one W and L whose gates settle where the
# drain current equals the group's share of one master current. The master is set to a
# current density and each instance draws density x W/L, at the condition's VDS and VSB.
proc ::rainlight::tables::mismatch_deck {name process temperature seed sizes conditions} {
    set sign [sign $name]

    set deck [header "rainlight mismatch $name $process $temperature" $process $temperature _mm]
    append deck ".option seed=$seed\n"
    lassign [lindex $conditions 0] vds vsb density
    append deck [servo_supplies $sign $density $vds $vsb]
    set group 0
    foreach {width length} $sizes {
        append deck [servo_group g$group $name $sign $width $length dd s vref]
        incr group
    }

    # One raw file for each condition: looking up thousands of vectors by name in ngspice
    # (wrdata, let) takes longer than the whole simulation.
    append deck "[control]set filetype=ascii\n"
    set index 0
    foreach condition $conditions {
        lassign $condition vds vsb density
        append deck "alter vs dc = [expr {$sign * $vsb}]\nalter vd dc = [expr {$sign * $vds}]\n"
        append deck "alter iref dc = $density\nop\nwrite mismatch_$index.raw\ndestroy all\n"
        incr index
    }
    append deck "echo \"groups = $group\"\n.endc\n.end\n"
    return $deck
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
    variable samples
    variable deck_instances
    check_corner $process $temperature
    set sign [sign $name]
    set sizes [sizes $name mismatch]
    set step [expr {2 * max(1, $deck_instances / $samples)}]

    set conditions [mismatch_conditions $name]
    set jobs {}
    set share 0
    for {set first 0} {$first < [llength $sizes]} {incr first $step} {
        set part [lrange $sizes $first [expr {$first + $step - 1}]]
        set seed [seed $name $process $temperature $share]
        lappend jobs [dict create folder [file join $runs [corner_name $process $temperature].mismatch.$share] \
            expected {groups} sizes $part \
            deck [mismatch_deck $name $process $temperature $seed $part $conditions]]
        incr share
    }
    set results [rainlight::ngspice::run_all $jobs 1]

    set rows {}
    foreach job $jobs figures $results {
        set run [dict get $job folder]
        set groups [expr {[llength [dict get $job sizes]] / 2}]
        if {[dict get $figures groups] != $groups} {
            error "$run: [dict get $figures groups] groups, not $groups"
        }
        set index 0
        foreach condition $conditions {
            lassign $condition vds vsb density
            set path [file join $run mismatch_$index.raw]
            set raw [rainlight::ngspice::read_raw $path]
            set g 0
            foreach {width length} [dict get $job sizes] {
                set gates [gate_voltages $raw g$g $path]
                lassign [statistics $gates] mean sigma
                lappend rows [list [rainlight::grid::count $width] [rainlight::grid::count $length] \
                    [rainlight::store::microvolts $vds] [rainlight::store::microvolts $vsb] $density \
                    [expr {$sign * ($mean - [lindex [dict get $raw v(s)] 0])}] $sigma \
                    [expr {$sigma * sqrt($width * $length)}]]
                incr g
            }
            incr index
        }
    }
    set target [table_path $folder $name $process $temperature mismatch]
    rainlight::store::fragment $target [list apply {{name process temperature rows command} {
        foreach row $rows {
            lassign $row w l vds vsb density vgs sigma area
            $command eval {INSERT INTO mismatch VALUES($name, $process, $temperature, $w, $l, $vds, $vsb,
                $density, $vgs, $sigma, $area)}
        }
    }} $name $process $temperature $rows]
    foreach job $jobs {
        foreach path [glob -nocomplain -directory [dict get $job folder] *.raw] {
            file delete $path
        }
    }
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
            append deck [junction_lines ${diode}_$index "-i(v$diode) - $gmin * $bias" \
                "$device\[gd\] - $gmin" "$device\[cd\]"]
        }
        append deck "destroy all\n"
        incr index
    }
    append deck ".endc\n.end\n"
    return $deck
}

# Leakage, conductance and capacitance of one junction at one bias, as figures the log prints
proc ::rainlight::tables::junction_lines {suffix leak g cap} {
    set text ""
    foreach quantity {leak g cap} expression [list $leak $g $cap] {
        append text "let ${quantity}_$suffix = $expression\n"
    }
    foreach quantity {leak g cap} {
        append text "echo \"${quantity}_$suffix = \$&${quantity}_$suffix\"\n"
    }
    return $text
}

# The figures that junction_lines prints for each suffix
proc ::rainlight::tables::junction_names {suffixes} {
    set result {}
    foreach suffix $suffixes {
        foreach quantity {leak g cap} {
            lappend result ${quantity}_$suffix
        }
    }
    return $result
}

proc ::rainlight::tables::junction {name process temperature target run} {
    variable junction_square
    variable junction_strip
    variable reverse_biases
    set suffixes {}
    for {set index 0} {$index < [llength $reverse_biases]} {incr index} {
        lappend suffixes a_$index b_$index
    }
    set figures [rainlight::ngspice::run $run [junction_deck $name $process $temperature] \
        [junction_names $suffixes]]

    set rows {}
    set index 0
    foreach bias $reverse_biases {
        set row [list [rainlight::store::microvolts $bias]]
        foreach quantity {leak g cap} {
            lappend row {*}[split_geometry [dict get $figures ${quantity}_a_$index] \
                [dict get $figures ${quantity}_b_$index] $junction_square $junction_strip] 0.0
        }
        lappend rows $row
        incr index
    }
    write_junctions $target $name $process $temperature $rows
}

proc ::rainlight::tables::write_junctions {target name process temperature rows} {
    rainlight::store::fragment $target [list apply {{name process temperature rows command} {
        foreach row $rows {
            lassign $row vr leak_area leak_perimeter leak_width g_area g_perimeter g_width \
                cap_area cap_perimeter cap_width
            $command eval {INSERT INTO junctions VALUES($name, $process, $temperature, $vr,
                $leak_area, $leak_perimeter, $leak_width, $g_area, $g_perimeter, $g_width,
                $cap_area, $cap_perimeter, $cap_width)}
        }
    }} $name $process $temperature $rows]
}

# The source junction of a transistor's own card: off devices of four geometries with source
# and drain at the reverse bias, read from the junction's own figures (ibs, gbs, capbs), less
# the gmin that BSIM4 puts across it
proc ::rainlight::tables::source_deck {name process temperature} {
    variable source_geometries
    variable source_length
    variable reverse_biases
    variable gmin
    set sign [sign $name]
    set deck [header "rainlight source $name $process $temperature" $process $temperature]
    append deck "vr c 0 0\n"
    set index 0
    foreach geometry $source_geometries {
        lassign $geometry area perimeter width
        append deck "x$index c 0 c 0 sky130_fd_pr__$name w=$width l=$source_length as=$area ps=$perimeter ad=0 pd=0\n"
        incr index
    }
    append deck [control]
    set bias_index 0
    foreach bias $reverse_biases {
        append deck "alter vr dc = [expr {$sign * $bias}]\nop\n"
        for {set index 0} {$index < [llength $source_geometries]} {incr index} {
            append deck [junction_lines ${index}_$bias_index \
                "[expr {-$sign}] * [vector x$index $name ibs] - $gmin * $bias" \
                "[vector x$index $name gbs] - $gmin" [vector x$index $name capbs]]
        }
        append deck "destroy all\n"
        incr bias_index
    }
    append deck ".endc\n.end\n"
    return $deck
}

proc ::rainlight::tables::source {name process temperature folder runs} {
    variable sources
    variable source_geometries
    variable reverse_biases
    variable gmin
    check_corner $process $temperature
    if {$name ni $sources} {
        error "no source junction is tabulated for '$name'; it is for [join $sources {, }]"
    }
    set run [file join $runs [corner_name $process $temperature].source]
    set suffixes {}
    for {set bias 0} {$bias < [llength $reverse_biases]} {incr bias} {
        for {set index 0} {$index < [llength $source_geometries]} {incr index} {
            lappend suffixes ${index}_$bias
        }
    }
    set figures [rainlight::ngspice::run $run [source_deck $name $process $temperature] \
        [junction_names $suffixes]]

    set matrix [lmap geometry $source_geometries {list {*}$geometry 1.0}]
    set rows {}
    set bias_index 0
    foreach bias $reverse_biases {
        set row [list [rainlight::store::microvolts $bias]]
        foreach quantity {leak g cap} {
            set values {}
            for {set index 0} {$index < [llength $source_geometries]} {incr index} {
                lappend values [dict get $figures ${quantity}_${index}_$bias_index]
            }
            # The constant part stands for a gate edge that BSIM4 narrows; it must stay small,
            # down to the tenth digit of gmin that the figures are taken less
            lassign [solve $matrix $values] area perimeter width constant
            if {abs($constant) > max(1e-3 * abs([lindex $values 0]), 1e-9 * $gmin)} {
                error "$run: the $quantity of the source junction at $bias V holds a constant part of\
                    $constant, more than a thousandth of the smallest geometry's [lindex $values 0]"
            }
            lappend row $area $perimeter $width
        }
        lappend rows $row
        incr bias_index
    }
    write_junctions [table_path $folder $name $process $temperature source] $name.source \
        $process $temperature $rows
}

# Gaussian elimination with partial pivoting of a square system given as rows
proc ::rainlight::tables::solve {matrix values} {
    set size [llength $matrix]
    set rows {}
    foreach row $matrix value $values {
        lappend rows [concat $row [list $value]]
    }
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row $column} {$row < $size} {incr row} {
            if {abs([lindex $rows $row $column]) > abs([lindex $rows $pivot $column])} {
                set pivot $row
            }
        }
        if {[lindex $rows $pivot $column] == 0} {
            error "the geometries do not tell the parts apart"
        }
        set swap [lindex $rows $pivot]
        lset rows $pivot [lindex $rows $column]
        lset rows $column $swap
        for {set row 0} {$row < $size} {incr row} {
            if {$row == $column} continue
            set factor [expr {[lindex $rows $row $column] / double([lindex $rows $column $column])}]
            set updated {}
            foreach a [lindex $rows $row] b [lindex $rows $column] {
                lappend updated [expr {$a - $factor * $b}]
            }
            lset rows $row $updated
        }
    }
    set result {}
    for {set row 0} {$row < $size} {incr row} {
        lappend result [expr {[lindex $rows $row end] / double([lindex $rows $row $row])}]
    }
    return $result
}

# Every run's fragment, merged into the store with the bins of every transistor
proc ::rainlight::tables::store {folder} {
    variable devices
    variable junctions
    variable sources
    variable processes
    variable temperatures
    set fragments {}
    foreach process $processes {
        foreach temperature $temperatures {
            foreach name [concat [dict keys $devices] $junctions] {
                lappend fragments [table_path $folder $name $process $temperature]
            }
            foreach name [dict keys $devices] {
                lappend fragments [table_path $folder $name $process $temperature mismatch]
            }
            foreach name $sources {
                lappend fragments [table_path $folder $name $process $temperature source]
            }
        }
    }
    set bins {}
    foreach name [dict keys $devices] {
        dict set bins $name [bins $name]
    }
    rainlight::store::merge [store_path $folder] $fragments $bins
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

package provide rainlight::tables 0.1
