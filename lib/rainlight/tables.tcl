# Characterisation tables of the kit's devices, written into the table store

package require rainlight::ngspice
package require rainlight::grid
package require rainlight::bins
package require rainlight::store

namespace eval ::rainlight::tables {
    namespace export devices corner_name table_path characterise mismatch junction source store timed profile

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
                       mismatch_widths {1 5 40} mismatch_lengths {0.15 0.25 0.35 0.5 1 4}
                       mismatch_densities {1e-13 1e-12 1e-9 1e-6 1e-5}
                       vgs {-0.3 1.2} triode 0 binned 0 vds_low {0.02 0.025 0.03 0.035 0.04 0.045}}
        pfet_01v8_lvt {polarity p widths {0.42 0.55 1 3 5 7 20} lengths {0.35 0.5 0.75 1 1.5 2 3 4}
                       mismatch_widths {0.42 1 20} mismatch_lengths {0.35 0.5 1 2 4}
                       vgs {-0.3 1.2} triode 0 binned 0 vds_low {}}
        nfet_03v3_nvt {polarity n widths {0.42 2 8} lengths {0.5 0.7 0.8 0.9 0.905}
                       mismatch_widths {0.42 8} mismatch_lengths {0.5 0.75 0.905}
                       vgs {-0.9 1.2} triode 1 binned 1 vds_low {}
                       vds_skip {0.06 0.07 0.09 0.11 0.13 0.14}}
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
    variable triode_densities {1.78e-8 5.62e-8 1.78e-7 5.62e-7}

    # A mismatch deck's time is the kit's parse (about 0.4 s), the setting up of its instances
    # (about 1 ms each) and its ops, and it grows faster than the count of instances: ten native
    # sizes at 11 conditions took 27 s in one deck of 2000 instances and 10 s in five decks of
    # 400, side by side with three other such runs. The sizes are therefore shared among decks
    # of at most this many instances, each with its own seed, and each deck runs its conditions
    # at the three temperatures in turn, so that its instances are set up once for all three.
    variable deck_instances 400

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
    variable temperatures
    check_process $process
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

# The mismatch fragment of one process, which holds its three temperatures
proc ::rainlight::tables::mismatch_path {folder device process} {
    return [file join $folder $device $process.mismatch.db]
}

# The fragment of one run of `runs`: where is a corner, or a process for a mismatch run
proc ::rainlight::tables::run_path {folder run} {
    lassign $run device kind where
    return [file join $folder $device [expr {$kind eq "dc" ? $where : "$where.$kind"}].db]
}

proc ::rainlight::tables::check_process {process} {
    variable processes
    if {$process ni $processes} {
        error "unknown corner '$process'; the kit's corners are [join $processes {, }]"
    }
}

proc ::rainlight::tables::vds_axis {name} {
    variable vds_axis
    set axis [concat [dict get [device $name] vds_low] $vds_axis]
    if {[dict exists [device $name] vds_skip]} {
        set skip [dict get [device $name] vds_skip]
        set axis [lmap vds $axis {if {$vds in $skip} continue; set vds}]
    }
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

# The seed of a mismatch deck: 100000 plus 10000 times the device's index, 1000 times the
# process's, and the deck's share of the sizes, which must stay under 1000 so that no two decks
# share a seed. A deck serves the three temperatures, so they have no digit of their own.
proc ::rainlight::tables::seed {name process {share 0}} {
    variable processes
    if {![string is integer -strict $share] || $share < 0 || $share > 999} {
        error "mismatch deck share '$share' of $name is not a whole number from 0 to 999"
    }
    return [expr {100000 + [lsearch [devices] $name] * 10000 + [lsearch $processes $process] * 1000 + $share}]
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

# The deck's first lines: the kit's library section of the corner (with _mm for mismatch),
# written out line by line as ngspice would read it from `.lib`, the temperature and gmin
proc ::rainlight::tables::header {title process temperature {section ""}} {
    variable gmin
    set library [rainlight::ngspice::library]
    set lines [rainlight::ngspice::section $library $process$section]
    return "* $title\n* section $process$section of $library\n$lines.temp $temperature\n.option gmin=$gmin\n"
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

    append deck "[control]set filetype=binary\nset appendwrite\nsave [join $saved]\nlet sweeps = 0\n"
    append deck "foreach vsb [join [vsb_axis]]\n  let source = $sign * \$vsb\n  alter vsb dc = \$&source\n"
    append deck "  foreach vds [join [vds_axis $name]]\n    let drain = $sign * \$vds\n    alter vds dc = \$&drain\n"
    variable vgs_step
    append deck "    dc vgs [expr {$sign * [lindex $vgs 0]}] [expr {$sign * [lindex $vgs end]}]\
        [expr {$sign * $vgs_step}]\n"
    append deck "    write sweep.raw\n    let sweeps = sweeps + 1\n    destroy all\n  end\nend\n"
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

# Turns the sweeps of one run into the nodes of the store: for every instance, VDS and VSB the
# lists ID/(W/L), gm/ID, gms/ID, gmb/ID and gds/ID along the VGS sweep. ngspice writes each sweep
# as a plot of a binary raw file (writing text took about a third of the run), and each plot
# is turned into nodes as it is read.
proc ::rainlight::tables::table_nodes {name folder process temperature command} {
    variable converting
    set sizes [sizes $name]
    set vgs [vgs_axis $name]
    set sign [sign $name]
    set path [file join $folder sweep.raw]

    # The vectors as ngspice writes the saved ones: the scale, then each instance in the order
    # of the deck with its gds, gm, gmbs and ID
    set names {v(v-sweep)}
    for {set index 0} {$index < [llength $sizes] / 2} {incr index} {
        foreach quantity {gds gm gmbs} {
            lappend names [vector x$index $name $quantity]
        }
        lappend names i([vector x$index $name id])
    }
    set points {}
    foreach source [vsb_axis] {
        foreach drain [vds_axis $name] {
            lappend points [list $source $drain]
        }
    }
    set squares {}
    set counts {}
    foreach {width length} $sizes {
        lappend squares [expr {double($length) / $width}]
        lappend counts [rainlight::grid::count $width] [rainlight::grid::count $length]
    }
    set floats [rainlight::store::floats $vgs]
    $command eval {INSERT INTO sweeps VALUES($name, $process, $temperature, @floats)}

    set converting [dict create path $path name $name process $process temperature $temperature \
        command $command names $names columns [llength $names] points $points squares $squares \
        counts $counts gates [lmap gate $vgs {expr {$sign * $gate}}] done 0]
    rainlight::ngspice::read_binary $path ::rainlight::tables::plot_nodes
    if {[dict get $converting done] != [llength $points]} {
        error "$path: [dict get $converting done] sweeps, not [llength $points]"
    }
}

# One sweep (plot number, counted from 1) of table_nodes' run into its nodes
proc ::rainlight::tables::plot_nodes {number plot} {
    variable converting
    dict with converting {}
    if {$number > [llength $points]} {
        error "$path: more than the [llength $points] sweeps of the deck"
    }
    lassign [lindex $points $number-1] source drain
    if {[dict get $plot names] ne $names} {
        foreach want $names have [dict get $plot names] {
            if {$want ne $have} {
                error "$path: sweep $number holds '$have' where the deck's order has '$want'"
            }
        }
    }
    if {[dict get $plot points] != [llength $gates]} {
        error "$path: sweep $number has [dict get $plot points] points, not [llength $gates]"
    }
    set values [dict get $plot values]
    set first 0
    set total 0.0
    foreach gate $gates {
        set at [lindex $values $first]
        if {!(abs($at - $gate) <= 1e-6)} {
            error "$path: sweep $number is at VGS $at, not $gate"
        }
        set index 0
        foreach {gds gm gmb id} [lrange $values $first+1 [expr {$first + $columns - 1}]] square $squares {
            # Tcl refuses NaN in arithmetic and carries infinity into the total
            if {[catch {expr {$total + $gds + $gm + $gmb + $id}} total] || abs($total) == Inf} {
                error "$path: sweep $number (VSB $source, VDS $drain) holds a value that is not finite"
            }
            set id [expr {abs($id)}]
            if {$id == 0} {
                foreach quantity {id gm gms gmb gds} {
                    lappend sweep($quantity,$index) 0
                }
            } else {
                lappend sweep(id,$index) [expr {$id * $square}]
                lappend sweep(gm,$index) [expr {$gm / $id}]
                lappend sweep(gms,$index) [expr {($gm + $gmb + $gds) / $id}]
                lappend sweep(gmb,$index) [expr {$gmb / $id}]
                lappend sweep(gds,$index) [expr {$gds / $id}]
            }
            incr index
        }
        incr first $columns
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
    dict incr converting done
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
    file delete [file join $run sweep.raw]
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
# current density and each instance draws density x W/L, at the condition's VDS and VSB. The
# conditions run at each temperature in turn (`option temp`), so every instance keeps the draw
# it was given for all three; the kit's cards of these devices take temperature inside BSIM4
# alone, and an op after the switch equals, digit for digit, one in a deck written at that
# temperature.
proc ::rainlight::tables::mismatch_deck {name process seed sizes conditions} {
    variable temperatures
    set sign [sign $name]

    set deck [header "rainlight mismatch $name $process" $process [lindex $temperatures 0] _mm]
    append deck ".option seed=$seed\n"
    lassign [lindex $conditions 0] vds vsb density
    append deck [servo_supplies $sign $density $vds $vsb]
    set group 0
    foreach {width length} $sizes {
        append deck [servo_group g$group $name $sign $width $length dd s vref]
        incr group
    }

    # One binary raw file for each temperature and condition, of the source and the gates alone:
    # looking up thousands of vectors by name in ngspice (wrdata, let) takes longer than the
    # whole simulation, and reading text raw files took a third of a deck's time.
    set saved {v(s)}
    for {set g 0} {$g < $group} {incr g} {
        for {set i 0} {$i < $::rainlight::tables::samples} {incr i} {
            lappend saved v(gg${g}_$i)
        }
    }
    while {[llength $saved]} {
        append deck ".save [join [lrange $saved 0 15]]\n"
        set saved [lrange $saved 16 end]
    }
    append deck "[control]set filetype=binary\n"
    set t 0
    foreach temperature $temperatures {
        append deck "option temp=$temperature\n"
        set index 0
        foreach condition $conditions {
            lassign $condition vds vsb density
            append deck "alter vs dc = [expr {$sign * $vsb}]\nalter vd dc = [expr {$sign * $vds}]\n"
            append deck "alter iref dc = $density\nop\nwrite mismatch_${t}_$index.raw\ndestroy all\n"
            incr index
        }
        incr t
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
        set value [lindex [dict get $raw $name] 0]
        if {![string is double -strict $value] || !($value == $value) || abs($value) == Inf} {
            error "$path: gate voltage $name is '$value', not a finite number"
        }
        lappend result $value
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

proc ::rainlight::tables::mismatch {name process folder runs} {
    variable samples
    variable deck_instances
    variable temperatures
    check_process $process
    set sign [sign $name]
    set sizes [sizes $name mismatch]
    set step [expr {2 * max(1, $deck_instances / $samples)}]

    set conditions [mismatch_conditions $name]
    set jobs {}
    set share 0
    for {set first 0} {$first < [llength $sizes]} {incr first $step} {
        set part [lrange $sizes $first [expr {$first + $step - 1}]]
        set seed [seed $name $process $share]
        lappend jobs [dict create folder [file join $runs $process.mismatch.$share] \
            expected {groups} sizes $part \
            deck [mismatch_deck $name $process $seed $part $conditions]]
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
        set t 0
        foreach temperature $temperatures {
            set index 0
            foreach condition $conditions {
                lassign $condition vds vsb density
                set path [file join $run mismatch_${t}_$index.raw]
                set plots [rainlight::ngspice::read_binary $path]
                if {[llength $plots] != 1} {
                    error "$path: [llength $plots] plots, not the one of an op"
                }
                set raw [rainlight::ngspice::plot_vectors [lindex $plots 0]]
                set g 0
                foreach {width length} [dict get $job sizes] {
                    set gates [gate_voltages $raw g$g $path]
                    lassign [statistics $gates] mean sigma
                    lappend rows [list $temperature [rainlight::grid::count $width] [rainlight::grid::count $length] \
                        [rainlight::store::microvolts $vds] [rainlight::store::microvolts $vsb] $density \
                        [expr {$sign * ($mean - [lindex [dict get $raw v(s)] 0])}] $sigma \
                        [expr {$sigma * sqrt($width * $length)}]]
                    incr g
                }
                incr index
            }
            incr t
        }
    }
    set target [mismatch_path $folder $name $process]
    rainlight::store::fragment $target [list apply {{name process rows command} {
        foreach row $rows {
            lassign $row temperature w l vds vsb density vgs sigma area
            $command eval {INSERT INTO mismatch VALUES($name, $process, $temperature, $w, $l, $vds, $vsb,
                $density, $vgs, $sigma, $area)}
        }
    }} $name $process $rows]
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
    set seed [seed $name $process]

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

# The wall time of one table run, kept under the tables' folder for the profile: a line of
# device, kind (dc, mismatch or source), where (the corner, or the process of a mismatch run
# that serves its three temperatures), and the start and end in ms of the epoch
proc ::rainlight::tables::profile_path {folder name where kind} {
    return [file join $folder profile $name $where.$kind]
}

proc ::rainlight::tables::timed {folder kind name where script} {
    set start [clock milliseconds]
    set result [uplevel 1 $script]
    set end [clock milliseconds]
    set path [profile_path $folder $name $where $kind]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel "$name $kind $where $start $end"
    close $channel
    return $result
}

# The runs that make the store, each {device kind where}
proc ::rainlight::tables::runs {} {
    variable devices
    variable junctions
    variable sources
    variable processes
    variable temperatures
    set result {}
    foreach process $processes {
        foreach name [dict keys $devices] {
            lappend result [list $name mismatch $process]
        }
        foreach temperature $temperatures {
            set corner [corner_name $process $temperature]
            foreach name [concat [dict keys $devices] $junctions] {
                lappend result [list $name dc $corner]
            }
            foreach name $sources {
                lappend result [list $name source $corner]
            }
        }
    }
    return $result
}

# Every run of the store's fragments with its wall time, as {device kind where start end}.
# A run without its line, or a line that is not one, stops the profile.
proc ::rainlight::tables::read_profile {folder} {
    set rows {}
    foreach run [runs] {
        lassign $run name kind where
        set path [profile_path $folder $name $where $kind]
        if {![file readable $path]} {
            error "$path: no wall time of the $kind run of $name at $where (make tables writes it)"
        }
        set channel [open $path]
        set text [string trim [read $channel]]
        close $channel
        if {![regexp {^(\S+) (\S+) (\S+) ([0-9]+) ([0-9]+)$} $text -> device what at start end]
                || $device ne $name || $what ne $kind || $at ne $where || $end < $start} {
            error "$path: '$text' is not a line of '$name $kind $where START_MS END_MS'"
        }
        lappend rows [list $name $kind $where $start $end]
    }
    return $rows
}

# The profile of the last build: runs, summed and longest wall time by device and kind, the sum
# of every run, and the span from the first start to the last end
proc ::rainlight::tables::profile {folder} {
    set rows [read_profile $folder]
    set groups {}
    set first ""
    set last ""
    set total 0
    foreach row $rows {
        lassign $row name kind corner start end
        set seconds [expr {($end - $start) / 1000.0}]
        set key [list $name $kind]
        if {![dict exists $groups $key]} {
            dict set groups $key [dict create runs 0 sum 0.0 longest -1 at ""]
        }
        set entry [dict get $groups $key]
        dict incr entry runs
        dict set entry sum [expr {[dict get $entry sum] + $seconds}]
        if {$seconds > [dict get $entry longest]} {
            dict set entry longest $seconds
            dict set entry at $corner
        }
        dict set groups $key $entry
        set total [expr {$total + $seconds}]
        if {$first eq "" || $start < $first} {
            set first $start
        }
        if {$last eq "" || $end > $last} {
            set last $end
        }
    }
    set text [format "%-18s %-9s %5s %10s %10s  %s\n" device kind runs "sum (s)" "longest" "at"]
    foreach key [lsort -real -decreasing -index 1 [lmap {key entry} $groups {list $key [dict get $entry sum]}]] {
        set key [lindex $key 0]
        set entry [dict get $groups $key]
        append text [format "%-18s %-9s %5d %10.1f %10.1f  %s\n" {*}$key [dict get $entry runs] \
            [dict get $entry sum] [dict get $entry longest] [dict get $entry at]]
    }
    append text [format "every run: %.1f s; first start to last end: %.1f s\n" $total [expr {($last - $first) / 1000.0}]]
    return $text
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
    set fragments [lmap run [runs] {run_path $folder $run}]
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
