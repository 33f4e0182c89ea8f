# Device prediction from the characterisation tables

package require rainlight::tables
package require rainlight::store
package require rainlight::grid
package require rainlight::bins
package require rainlight::geometry

namespace eval ::rainlight::predict {
    namespace export device gate bracket junction source

    variable tables [file join $::rainlight::tables::root build tables]
    if {[info exists ::env(RAINLIGHT_TABLES)] && $::env(RAINLIGHT_TABLES) ne ""} {
        set tables $::env(RAINLIGHT_TABLES)
    }

    # Tables and sizes read so far, by key, and nodes by table and indices
    variable cache {}
    variable nodes
    array set nodes {}
}

# Forgets what was read, for a new folder of tables
proc ::rainlight::predict::use {folder} {
    variable tables
    variable cache
    variable nodes
    rainlight::store::close_all
    set tables $folder
    set cache {}
    array unset nodes
}

proc ::rainlight::predict::store_path {} {
    variable tables
    rainlight::tables::store_path $tables
}

# The sweep, axes and bins of a transistor at one corner. Axes are in um and V, ascending.
proc ::rainlight::predict::table {name process temperature} {
    variable cache
    set key [list table $name $process $temperature]
    if {[dict exists $cache $key]} {
        return [dict get $cache $key]
    }
    set spec [rainlight::tables::device $name]
    known_corner $name $process $temperature
    set path [store_path]
    set sweep [rainlight::store::sweep $path $name $process $temperature]
    set table [dict create name $name process $process temperature $temperature prefix $key \
        binned [dict get $spec binned] triode [dict get $spec triode] \
        bins [rainlight::store::bins $path $name] w_counts [dict get $sweep w] l_counts [dict get $sweep l] \
        vds_keys [dict get $sweep vds] vsb_keys [dict get $sweep vsb] vgs [dict get $sweep vgs]]
    dict set table w [lmap count [dict get $sweep w] {rainlight::grid::um $count}]
    dict set table l [lmap count [dict get $sweep l] {rainlight::grid::um $count}]
    dict set table vds [lmap microvolts [dict get $sweep vds] {rainlight::store::volts $microvolts}]
    dict set table vsb [lmap microvolts [dict get $sweep vsb] {rainlight::store::volts $microvolts}]
    dict set cache $key $table
    return $table
}

# A corner outside the tables is named with the corners that make tables builds
proc ::rainlight::predict::known_corner {name process temperature} {
    if {[catch {rainlight::tables::check_corner $process $temperature} message]} {
        error "no table of $name at $process $temperature C: $message"
    }
}

# The supply must be a number that every tabulated axis of voltage reaches
proc ::rainlight::predict::check_supply {vdd} {
    variable supply_top
    if {![info exists supply_top]} {
        set supply_top [tcl::mathfunc::min [lindex $rainlight::tables::vds_axis end] \
            [lindex $rainlight::tables::vsb_axis end] [lindex $rainlight::tables::reverse_biases end]]
    }
    set top $supply_top
    if {![rainlight::ngspice::number? $vdd] || !($vdd > 0 && $vdd <= $top)} {
        error "supply '$vdd' V is outside the tables: their VDS, VSB and junction bias axes end at $top V,\
            so the predictor takes a supply above 0 and up to $top V"
    }
}

# One node, ready for lookups along VGS. Only the top of the sweep where the density rises
# with VGS is used; below it the table ends. The density is kept in log.
proc ::rainlight::predict::node {table h i j k} {
    variable nodes
    set key "[dict get $table prefix] $h $i $j $k"
    if {[info exists nodes($key)]} {
        return $nodes($key)
    }
    set name [dict get $table name]
    set process [dict get $table process]
    set temperature [dict get $table temperature]
    set lists [rainlight::store::node [store_path] $name $process $temperature \
        [lindex [dict get $table w_counts] $h] [lindex [dict get $table l_counts] $i] \
        [lindex [dict get $table vds_keys] $j] [lindex [dict get $table vsb_keys] $k]]
    set densities [dict get $lists id_wl]
    if {[llength $densities] != [llength [dict get $table vgs]]} {
        error "[store_path]: $name at [rainlight::tables::corner_name $process $temperature] has a node\
            whose sweep is not as long as VGS's"
    }
    set top [expr {[llength $densities] - 1}]
    set bottom $top
    while {$bottom > 0 && [lindex $densities $bottom-1] > 0
           && [lindex $densities $bottom-1] < [lindex $densities $bottom]} {
        incr bottom -1
    }
    set where "W [lindex [dict get $table w] $h] um, L [lindex [dict get $table l] $i] um,\
        VDS [lindex [dict get $table vds] $j] V, VSB [lindex [dict get $table vsb] $k] V"
    set node [dict create where $where]
    if {[lindex $densities $bottom] > 0} {
        dict set node log [lmap density [lrange $densities $bottom end] {expr {log($density)}}]
        dict set node vgs [lrange [dict get $table vgs] $bottom end]
        foreach ratio {gm_id gms_id gmb_id gds_id} {
            dict set node $ratio [lrange [dict get $lists $ratio] $bottom end]
        }
    } else {
        dict set node log {}
    }
    set nodes($key) $node
    return $node
}

# The two neighbours of value on axis (ascending or descending) and the weight of the
# second: {i0 i1 t}. With scale log the weight is taken in log value, with inverse in 1/value.
# A value off either end is an error that names the axis, and scope, where given, the bin.
proc ::rainlight::predict::bracket {axis value name unit {scale linear} {scope ""}} {
    set count [llength $axis]
    if {$count == 0} {
        error "the table has no $name axis"
    }
    set first [lindex $axis 0]
    set last [lindex $axis end]
    set rising [expr {$first <= $last}]
    set low [expr {$rising ? $first : $last}]
    set high [expr {$rising ? $last : $first}]

    # Each end is widened by a part in 10^9 of itself, for values that went through text
    if {$value < $low - 1e-9 * abs($low) || $value > $high + 1e-9 * abs($high)} {
        error "$name $value $unit is outside the table's axis$scope ($low to $high $unit)"
    }
    if {$count == 1} {
        return {0 0 0.0}
    }
    if {$rising} {
        set i [lsearch -bisect -real $axis $value]
    } else {
        set i [lsearch -bisect -real -decreasing $axis $value]
    }
    set i [expr {min(max($i, 0), $count - 2)}]
    set a [lindex $axis $i]
    set b [lindex $axis $i+1]
    if {$a == $b} {
        return [list $i $i 0.0]
    }
    switch -- $scale {
        linear  {set t [expr {($value - $a) / double($b - $a)}]}
        log     {set t [expr {log($value / double($a)) / log($b / double($a))}]}
        inverse {set t [expr {(1.0 / $value - 1.0 / $a) / (1.0 / $b - 1.0 / $a)}]}
        default {error "unknown axis scale '$scale'"}
    }
    list $i [expr {$i + 1}] [expr {min(max($t, 0.0), 1.0)}]
}

# Positive quantities are blended in log, so that exponential and power laws stay exact
proc ::rainlight::predict::blend {values weights} {
    set positive 1
    foreach value $values {
        if {!($value > 0)} {
            set positive 0
        }
    }
    set sum 0.0
    foreach value $values weight $weights {
        set sum [expr {$sum + $weight * ($positive ? log($value) : $value)}]
    }
    return [expr {$positive ? exp($sum) : $sum}]
}

# Where a node's sweep holds the log density x: {i0 t}, with x between entries i0 and i0 + 1
proc ::rainlight::predict::locate {node x} {
    set axis [dict get $node log]
    set last [expr {[llength $axis] - 1}]
    if {$last < 0} {
        error "no current flows at [dict get $node where]"
    }
    set i [lsearch -bisect -real $axis $x]
    if {$i < 0 || $x > [lindex $axis end] + 1e-12 || $last == 0} {
        if {$last == 0 && abs($x - [lindex $axis 0]) <= 1e-12} {
            return {0 0.0}
        }
        error "current density at [dict get $node where] [expr {exp($x)}] A a square is outside the\
            table's axis ([expr {exp([lindex $axis 0])}] to [expr {exp([lindex $axis end])}] A a square)"
    }
    if {$i >= $last} {
        set i [expr {$last - 1}]
    }
    set a [lindex $axis $i]
    set t [expr {($x - $a) / ([lindex $axis $i+1] - $a)}]
    list $i [expr {min(max($t, 0.0), 1.0)}]
}

# The quantities of one node at a current density (A a square), found along its VGS sweep
proc ::rainlight::predict::along_gate {node density} {
    lassign [locate $node [expr {log($density)}]] i t
    set result {}
    foreach name {vgs gm_id gms_id gmb_id gds_id} {
        set a [lindex [dict get $node $name] $i]
        set b [lindex [dict get $node $name] $i+1]
        if {$b eq ""} {
            set b $a
        }
        if {$name eq "vgs" || !($a > 0 && $b > 0)} {
            dict set result $name [expr {$a + $t * ($b - $a)}]
        } else {
            dict set result $name [expr {exp(log($a) + $t * (log($b) - log($a)))}]
        }
    }
    return $result
}

# Pairs of (index, weight) along one axis, leaving out a neighbour of no weight
proc ::rainlight::predict::weights {bracket} {
    lassign $bracket i0 i1 t
    set result {}
    if {$t < 1.0} {
        lappend result $i0 [expr {1.0 - $t}]
    }
    if {$t > 0.0 && $i1 != $i0} {
        lappend result $i1 $t
    }
    return $result
}

proc ::rainlight::predict::indices {count} {
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        lappend result $index
    }
    return $result
}

# The nodes of W and L that a size may blend, as indices into the table's axes: every node for
# a device whose bins join, and only the nodes of the size's own bin for a binned one. The size
# must lie in a bin of the card in any case, or ngspice would refuse it.
proc ::rainlight::predict::size {table w l nf} {
    variable cache
    set key [list size [dict get $table name] [dict get $table process] [dict get $table temperature] $w $l $nf]
    if {[dict exists $cache $key]} {
        return [dict get $cache $key]
    }
    set w_count [rainlight::grid::count $w W]
    set l_count [rainlight::grid::count $l L]
    if {![string is integer -strict $nf] || $nf < 1} {
        error "nf '$nf' is not a whole number of fingers"
    }
    set bin [rainlight::bins::select [dict get $table bins] $w_count $l_count $nf]
    set finger [expr {$nf == 1 ? [rainlight::grid::um $w_count] : [rainlight::grid::pm $w_count] * 1e-6 / $nf}]
    set scope [expr {[dict get $table binned] ? " of bin [dict get $bin name]" : ""}]
    set result [dict create bin $bin binned [dict get $table binned] finger $finger \
        length [rainlight::grid::um $l_count] scope $scope]
    dict set result widths [axis_weights $result [dict get $table w_counts] w]
    dict set result lengths [axis_weights $result [dict get $table l_counts] l]
    dict set cache $key $result
    return $result
}

# Weights over the nodes of one axis (w or l, as grid counts) for a size, as {position weight}
# pairs into the list of counts: in 1/W of one finger or in log L, over the nodes of the size's
# own bin for a binned device. A single width stands for every width.
proc ::rainlight::predict::axis_weights {size counts axis} {
    if {$axis eq "w" && [llength $counts] == 1} {
        return {0 1.0}
    }
    set bin [dict get $size bin]
    set positions [indices [llength $counts]]
    if {[dict get $size binned]} {
        set positions [lmap position $positions {
            expr {[rainlight::bins::holds $bin $axis [lindex $counts $position]] ? $position : [continue]}}]
    }
    set values [lmap position $positions {rainlight::grid::um [lindex $counts $position]}]
    if {$axis eq "w"} {
        set bracket [bracket $values [dict get $size finger] W um inverse [dict get $size scope]]
    } else {
        set bracket [bracket $values [dict get $size length] L um log [dict get $size scope]]
    }
    set result {}
    foreach {index weight} [weights $bracket] {
        lappend result [lindex $positions $index] $weight
    }
    return $result
}

# Every node a point blends, each {node weight density}. Below 50 mV of VDS a device with a
# triode axis is in deep triode and its current is proportional to VDS, so each VDS node is
# read at the density scaled by its own VDS over the point's. At equal density the lower node
# of a bracket may not carry the current at any tabulated VGS.
proc ::rainlight::predict::points {table size density vds vsb} {
    variable nodes
    set axis [dict get $table vds]
    set drains [weights [bracket $axis $vds VDS V log]]
    set sources [weights [bracket [dict get $table vsb] $vsb VSB V]]
    set triode [expr {[dict get $table triode] && $vds < 0.05}]
    set prefix [dict get $table prefix]
    set result {}
    foreach {h wh} [dict get $size widths] {
        foreach {i wi} [dict get $size lengths] {
            foreach {j wj} $drains {
                set node_density [expr {$triode ? $density * [lindex $axis $j] / $vds : $density}]
                foreach {k wk} $sources {
                    set key "$prefix $h $i $j $k"
                    if {![info exists nodes($key)]} {
                        node $table $h $i $j $k
                    }
                    lappend result $nodes($key) [expr {$wh * $wi * $wj * $wk}] $node_density
                }
            }
        }
    }
    return $result
}

proc ::rainlight::predict::check_inputs {w l id vds vsb} {
    foreach {label value} [list W $w L $l ID $id VDS $vds VSB $vsb] {
        if {![rainlight::ngspice::number? $value]} {
            error "$label '$value' is not a number"
        }
    }
    foreach {label value} [list W $w L $l ID $id VDS $vds] {
        if {!($value > 0)} {
            error "$label must be positive, not $value"
        }
    }
    if {$vsb < 0} {
        error "VSB must not be negative, not $vsb"
    }
}

# VGS alone, for the root searches of the pixel
proc ::rainlight::predict::gate {name w l id process temperature vds vsb {nf 1}} {
    set table [table $name $process $temperature]
    set size [size $table $w $l $nf]
    set density [expr {$id * $l / $w}]
    set vgs 0.0
    foreach {node factor node_density} [points $table $size $density $vds $vsb] {
        lassign [locate $node [expr {log($node_density)}]] i t
        set gates [dict get $node vgs]
        set a [lindex $gates $i]
        set b [lindex $gates $i+1]
        if {$b eq ""} {
            set b $a
        }
        set vgs [expr {$vgs + $factor * ($a + $t * ($b - $a))}]
    }
    return $vgs
}

# gm, gms, gmb, gds and VGS of a transistor of total width w and length l (um) in nf fingers
# carrying id (A), at VDS and VSB (V), with sigma(VGS) from the mismatch table unless spread is
# 0. Voltages of the pfet are magnitudes. Interpolation is in 1/W (the width of one finger),
# log L, log VDS, VSB and log current density.
proc ::rainlight::predict::device {name w l id process temperature {vds 0.6} {vsb 0} {nf 1} {spread 1}} {
    check_inputs $w $l $id $vds $vsb
    set table [table $name $process $temperature]
    set size [size $table $w $l $nf]
    set density [expr {$id * $l / $w}]

    set points {}
    set factors {}
    foreach {node factor node_density} [points $table $size $density $vds $vsb] {
        lappend points [along_gate $node $node_density]
        lappend factors $factor
    }

    set result [dict create device $name w $w l $l nf $nf id $id vds $vds vsb $vsb density $density \
        process $process temperature $temperature bin [dict get $size bin name]]
    set vgs 0.0
    foreach point $points factor $factors {
        set vgs [expr {$vgs + $factor * [dict get $point vgs]}]
    }
    dict set result vgs $vgs
    foreach ratio {gm_id gms_id gmb_id gds_id} quantity {gm gms gmb gds} {
        set values {}
        foreach point $points {
            lappend values [dict get $point $ratio]
        }
        dict set result $ratio [blend $values $factors]
        dict set result $quantity [expr {[dict get $result $ratio] * $id}]
    }
    if {$spread} {
        dict set result sigma_vgs [spread $result]
    }
    return $result
}

# sigma(VGS) of a device that `device` predicted
proc ::rainlight::predict::spread {point} {
    sigma {*}[lmap key {device w l density process temperature vds vsb nf} {dict get $point $key}]
}

# The mismatch table of a transistor at one corner: sigma_area by key "w l vds vsb density",
# the W and L axes (grid counts), and the densities of each condition "vds vsb"
proc ::rainlight::predict::mismatch_table {name process temperature} {
    variable cache
    set key [list mismatch $name $process $temperature]
    if {[dict exists $cache $key]} {
        return [dict get $cache $key]
    }
    known_corner $name $process $temperature
    set values [dict get [rainlight::store::mismatch [store_path] $name $process $temperature] sigma_area]
    set table [dict create values $values w_keys {} l_keys {} densities {}]
    set widths {}
    set lengths {}
    set densities {}
    foreach row [dict keys $values] {
        lassign $row w l vds vsb density
        dict set widths $w 1
        dict set lengths $l 1
        dict set densities [list $vds $vsb] $density 1
    }
    dict set table w_keys [lsort -integer [dict keys $widths]]
    dict set table l_keys [lsort -integer [dict keys $lengths]]
    dict for {condition list} $densities {
        dict set table densities $condition [lsort -real [dict keys $list]]
    }
    dict set cache $key $table
    return $table
}

# sigma(VGS) in V: the tabulated sigma x sqrt(WL), over sqrt(WL), interpolated in 1/W for a
# device with a width axis, log L and log current density. In deep triode (under 50 mV of VDS)
# a device with a triode column reads it at the density scaled by the column's VDS over the
# point's. Below the column's lowest density the spread is within 2 % of saturation's, so the
# column's lowest value stands there.
proc ::rainlight::predict::sigma {name w l density process temperature {vds 0.6} {vsb 0} {nf 1}} {
    set table [mismatch_table $name $process $temperature]
    set spec [rainlight::tables::device $name]
    set size [size [table $name $process $temperature] $w $l $nf]
    foreach axis {w l} {
        set keys [dict get $table ${axis}_keys]
        set pairs($axis) {}
        foreach {position weight} [axis_weights $size $keys $axis] {
            lappend pairs($axis) [lindex $keys $position] $weight
        }
    }

    # The rows of the saturation condition, or of the triode column
    set triode [expr {[dict get $spec triode] && $vds < 0.05}]
    set condition [list [rainlight::store::microvolts $rainlight::tables::mismatch_vds] 0]
    set read $density
    if {$triode} {
        set condition [list [rainlight::store::microvolts $rainlight::tables::triode_vds] \
            [rainlight::store::microvolts $rainlight::tables::triode_vsb]]
        set read [expr {$density * $rainlight::tables::triode_vds / $vds}]
    }
    if {![dict exists $table densities $condition]} {
        error "[store_path]: the mismatch table of $name at [rainlight::tables::corner_name $process $temperature]\
            has no rows at VDS [rainlight::store::volts [lindex $condition 0]] V"
    }
    set densities [dict get $table densities $condition]
    if {$triode} {
        set read [expr {max($read, [lindex $densities 0])}]
    }
    set density_pairs [weights [bracket $densities $read "current density" "A a square" log]]
    set values {}
    set factors {}
    foreach {width wh} $pairs(w) {
        foreach {length wl} $pairs(l) {
            foreach {k wk} $density_pairs {
                set key [list $width $length {*}$condition [lindex $densities $k]]
                if {![dict exists $table values $key]} {
                    error "[store_path]: the mismatch table of $name at\
                        [rainlight::tables::corner_name $process $temperature] has no row at $key"
                }
                lappend values [dict get $table values $key]
                lappend factors [expr {$wh * $wl * $wk}]
            }
        }
    }
    return [expr {[blend $values $factors] / sqrt($w * $l)}]
}

# A junction table at one corner
proc ::rainlight::predict::junction_table {name process temperature} {
    variable cache
    set key [list junction $name $process $temperature]
    if {![dict exists $cache $key]} {
        known_corner $name $process $temperature
        dict set cache $key [rainlight::store::junction [store_path] $name $process $temperature]
    }
    return [dict get $cache $key]
}

# Leakage (A), conductance (S) and capacitance (F) of a junction of area (um2), perimeter (um)
# and gate edge width (um) at a reverse bias vr (V), each part interpolated in bias
proc ::rainlight::predict::junction {name area perimeter vr process temperature {width 0}} {
    foreach {label value} [list area $area perimeter $perimeter "reverse bias" $vr width $width] {
        if {![rainlight::ngspice::number? $value] || $value < 0} {
            error "$label '$value' is not a number of at least 0"
        }
    }
    set result [dict create device $name area $area perimeter $perimeter width $width vr $vr]
    foreach quantity {leak g cap} value [junction_at $name $area $perimeter $width $vr $process $temperature {leak g cap}] {
        dict set result $quantity $value
    }
    return $result
}

# The quantities of a junction at one bias, without checking the sizes
proc ::rainlight::predict::junction_at {name area perimeter width vr process temperature quantities} {
    set table [junction_table $name $process $temperature]
    set biases [weights [bracket [dict get $table vr] $vr "reverse bias" V]]
    set result {}
    foreach quantity $quantities {
        set total 0.0
        foreach part {area perimeter width} size [list $area $perimeter $width] {
            if {$size == 0} {
                continue
            }
            set values {}
            set factors {}
            foreach {i weight} $biases {
                lappend values [lindex [dict get $table ${quantity}_$part] $i]
                lappend factors $weight
            }
            set total [expr {$total + $size * [blend $values $factors]}]
        }
        lappend result $total
    }
    return $result
}

# The source junction of a transistor from its own card: as (um2), ps (um) and the width of
# the gate edge along it (um), for one finger
proc ::rainlight::predict::source {name as ps width vr process temperature} {
    junction $name.source $as $ps $vr $process $temperature $width
}

# The pixel

namespace eval ::rainlight::predict {
    variable models {
        m1 nfet_01v8_lvt
        m2 nfet_03v3_nvt
        m3 nfet_03v3_nvt
        m4 nfet_01v8
        d1 diode_pw2nd_05v5
    }

    # M1's diffusions by its sizes
    variable diffusions {}

    # The dc bench's grid: 50 pA x 10^(k/4), secants from k = 0 to 16, slope_mid over k = 6 to 10
    variable grid_base 50e-12
    variable grid_last 16
    variable mid_first 6
    variable mid_last 10
}

# M1's diffusions for one finger as the layout draws them (um2, um). Every finger has the same
# PD side, half of an inner stripe, so the first finger stands for all. The root search asks
# for them at every step, so they are kept by M1's sizes.
proc ::rainlight::predict::m1_diffusions {record} {
    variable diffusions
    set sizes [dict get $record m1]
    if {![dict exists $diffusions $sizes]} {
        set m1 [rainlight::geometry::m1 $record]
        dict set diffusions $sizes [dict merge [dict create finger [rainlight::grid::um [dict get $m1 finger]]] \
            [lindex [dict get $m1 fingers] 0]]
    }
    dict get $diffusions $sizes
}

# M1's kit device: the lvt nfet unless the record's m1 entry names the lvt pfet
proc ::rainlight::predict::load {record} {
    if {![dict exists $record m1 device]} {
        return nfet_01v8_lvt
    }
    set device [dict get $record m1 device]
    if {$device ni {nfet_01v8_lvt pfet_01v8_lvt}} {
        error "key m1.device must be nfet_01v8_lvt or pfet_01v8_lvt, not '$device'"
    }
    return $device
}

proc ::rainlight::predict::pfet_load? {record} {
    expr {[load $record] eq "pfet_01v8_lvt"}
}

# The kit device of one of the pixel's transistors
proc ::rainlight::predict::model {record key} {
    variable models
    if {$key eq "m1"} {
        return [load $record]
    }
    dict get $models $key
}

# kT/q (V) at a temperature in C
proc ::rainlight::predict::thermal_voltage {temperature} {
    expr {1.380649e-23 * ($temperature + 273.15) / 1.602176634e-19}
}

# Dark current (A) and junction conductance (S) on PD at the voltage pd: D1 from the diode
# table, and M1's source stripe from the lvt card's own junction, finger by finger. The stripe's
# long edges lie under the gates, which the card takes out of ps with the gate width.
proc ::rainlight::predict::dark {record pd process temperature} {
    variable models
    lassign [junction_at [dict get $models d1] [dict get $record d1 area] [dict get $record d1 perimeter] 0 \
        $pd $process $temperature {leak g}] diode_leak diode_g

    # The pfet load's drain junction is left out, and the tables hold none of the pfet card. It is
    # p+ in the n-well at VDD and leaks into PD, about 0.07 pA for W 1 at ff 85 C (one-off op),
    # against 50 pA. It would only lower VSD further, and the option fails row 2 at the bright
    # end anyway, where M1 leaves weak inversion.
    if {[pfet_load? $record]} {
        return [list $diode_leak $diode_g]
    }
    set m1 [m1_diffusions $record]
    lassign [junction_at [dict get $models m1].source [dict get $m1 as] [dict get $m1 ps] [dict get $m1 finger] \
        $pd $process $temperature {leak g}] stripe_leak stripe_g
    set fingers [dict get $record m1 nf]
    list [expr {$diode_leak + $fingers * $stripe_leak}] [expr {$diode_g + $fingers * $stripe_g}]
}

# Root of an increasing function between low and high (Brent's method), to within tolerance
proc ::rainlight::predict::root {function low high what {tolerance 1e-7}} {
    set a $low
    set b $high
    set fa [{*}$function $a]
    set fb [{*}$function $b]
    if {$fa > 0 || $fb < 0} {
        error [format "no %s between %.4g and %.4g V" $what $low $high]
    }
    if {$fa == 0} {
        return $a
    }
    if {$fb == 0} {
        return $b
    }
    set c $a
    set fc $fa
    set d [expr {$b - $a}]
    set e $d
    for {set step 0} {$step < 200} {incr step} {
        if {($fb > 0) == ($fc > 0)} {
            set c $a
            set fc $fa
            set d [expr {$b - $a}]
            set e $d
        }
        if {abs($fc) < abs($fb)} {
            set a $b
            set b $c
            set c $a
            set fa $fb
            set fb $fc
            set fc $fa
        }
        set bound [expr {2.2e-16 * abs($b) + 0.5 * $tolerance}]
        set half [expr {0.5 * ($c - $b)}]
        if {abs($half) <= $bound || $fb == 0} {
            return $b
        }
        if {abs($e) >= $bound && abs($fa) > abs($fb)} {
            set s [expr {$fb / $fa}]
            if {$a == $c} {
                set p [expr {2.0 * $half * $s}]
                set q [expr {1.0 - $s}]
            } else {
                set q [expr {$fa / $fc}]
                set r [expr {$fb / $fc}]
                set p [expr {$s * (2.0 * $half * $q * ($q - $r) - ($b - $a) * ($r - 1.0))}]
                set q [expr {($q - 1.0) * ($r - 1.0) * ($s - 1.0)}]
            }
            if {$p > 0} {
                set q [expr {-$q}]
            } else {
                set p [expr {-$p}]
            }
            if {2.0 * $p < min(3.0 * $half * $q - abs($bound * $q), abs($e * $q))} {
                set e $d
                set d [expr {$p / $q}]
            } else {
                set d $half
                set e $d
            }
        } else {
            set d $half
            set e $d
        }
        set a $b
        set fa $fb
        set b [expr {abs($d) > $bound ? $b + $d : $b + ($half > 0 ? $bound : -$bound)}]
        set fb [{*}$function $b]
    }
    error [format "no convergence for %s between %.4g and %.4g V" $what $low $high]
}

proc ::rainlight::predict::transistor {record key id process temperature vds vsb} {
    if {[catch {device [model $record $key] [dict get $record $key w] [dict get $record $key l] \
            $id $process $temperature $vds $vsb [dict get $record $key nf] 0} result]} {
        error "[string toupper $key]: $result"
    }
    return $result
}

# The VGS a device needs for a current, while a root is searched. Where the current density
# lies past the top of the table's VGS sweep the gate would need more than the sweep holds,
# and past the bottom less, so the search is told 10 V or -10 V there. Any other error stands.
proc ::rainlight::predict::needed_gate {record key id process temperature vds vsb} {
    if {[catch {gate [model $record $key] [dict get $record $key w] [dict get $record $key l] \
            $id $process $temperature $vds $vsb [dict get $record $key nf]} result options]} {
        if {[regexp {current density at [^)]* ([-+0-9.e]+) A a square is outside the table's axis \(([-+0-9.e]+) to ([-+0-9.e]+) A a square\)} \
                $result -> density low high]} {
            return [expr {$density > $high ? 10.0 : -10.0}]
        }
        return -options $options "[string toupper $key]: $result"
    }
    return $result
}

# M1 carries the photocurrent and the dark current. The nfet has its gate and drain at the
# supply and its body at VSS; the pfet its source and body at the supply and gate and drain on PD.
proc ::rainlight::predict::load_balance {record iph process temperature vdd pd} {
    lassign [dark $record $pd $process $temperature] leak
    if {[pfet_load? $record]} {
        set vgs [pfet_gate $record [expr {$iph + $leak}] $process $temperature [expr {$vdd - $pd}]]
    } else {
        set vgs [needed_gate $record m1 [expr {$iph + $leak}] $process $temperature [expr {$vdd - $pd}] $pd]
    }
    expr {$vgs - ($vdd - $pd)}
}

# Below the table's least VSD the pfet load is deep in weak inversion, because its VSG equals
# its VSD, and at a fixed VSG its current goes as 1 - exp(-VSD/UT). At the dark end of the warm
# and fast corners it sits there (2.6 mV at 50 pA at ff 85 C for W 1, L 2), so it is read at the
# least VSD at the current it would carry there. Returns that VSD, the current's ratio and what
# the law adds to gds/ID.
proc ::rainlight::predict::pfet_drain {vsd process temperature} {
    set floor [lindex [span m1 vds $process $temperature pfet_01v8_lvt] 0]
    if {$vsd >= $floor} {
        return [list $vsd 1.0 0.0]
    }
    set thermal [thermal_voltage $temperature]
    set ratio [expr {(1.0 - exp(-$floor / $thermal)) / (1.0 - exp(-$vsd / $thermal))}]
    set added [expr {1.0 / ($thermal * (exp($vsd / $thermal) - 1.0)) - 1.0 / ($thermal * (exp($floor / $thermal) - 1.0))}]
    list $floor $ratio $added
}

# VSG the pfet load needs for a current at VSD, with VBS 0
proc ::rainlight::predict::pfet_gate {record id process temperature vsd} {
    lassign [pfet_drain $vsd $process $temperature] read ratio
    needed_gate $record m1 [expr {$id * $ratio}] $process $temperature $read 0
}

# The pfet load's figures at its own current and VSD. Below the table's least VSD, gm/ID and
# gmb/ID hold at the same VSG and gds/ID gains the law's part; density and spread stay as read.
proc ::rainlight::predict::pfet_transistor {record id process temperature vsd} {
    lassign [pfet_drain $vsd $process $temperature] read ratio added
    set result [transistor $record m1 [expr {$id * $ratio}] $process $temperature $read 0]
    if {$ratio == 1.0} {
        return $result
    }
    dict set result id $id
    dict set result vds $vsd
    dict set result gds_id [expr {[dict get $result gds_id] + $added}]
    foreach ratio_name {gm_id gmb_id gds_id} quantity {gm gmb gds} {
        dict set result $quantity [expr {[dict get $result $ratio_name] * $id}]
    }
    dict set result gms [expr {[dict get $result gm] + [dict get $result gmb] + [dict get $result gds]}]
    dict set result gms_id [expr {[dict get $result gms] / $id}]
    return $result
}

proc ::rainlight::predict::follower_balance {record current process temperature vdd pd fs} {
    set vgs [needed_gate $record m2 $current $process $temperature [expr {$vdd - $fs}] $fs]
    expr {$vgs - ($pd - $fs)}
}

# The row switch's VDS in log: the gate drive it has less the one it needs
proc ::rainlight::predict::switch_balance {record current process temperature vdd fs logvds} {
    set vds [expr {exp($logvds)}]
    set col [expr {$fs - $vds}]
    set vgs [needed_gate $record m3 $current $process $temperature $vds $col]
    expr {($vdd - $col) - $vgs}
}

# Least and greatest value of one axis of a device's DC table, or of the junction's bias
proc ::rainlight::predict::span {key axis process temperature {name ""}} {
    variable models
    if {$name eq ""} {
        set name [dict get $models $key]
    }
    if {$key eq "d1"} {
        set values [dict get [junction_table $name $process $temperature] vr]
    } else {
        set values [dict get [table $name $process $temperature] $axis]
    }
    list [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]
}

# PD (V) at the photocurrent iph (A), searched where M1's VDS and VSB and D1's bias are tabulated
proc ::rainlight::predict::pd_voltage {record iph process temperature vdd} {
    set device [load $record]
    lassign [span m1 vds $process $temperature $device] vds_low vds_high
    lassign [span d1 vr $process $temperature] vr_low vr_high
    if {$device eq "pfet_01v8_lvt"} {
        return [pfet_pd_voltage $record $iph $process $temperature $vdd $vds_low $vds_high $vr_low $vr_high]
    }
    lassign [span m1 vsb $process $temperature] vsb_low vsb_high
    set low [expr {max($vdd - $vds_high, $vsb_low, $vr_low)}]
    set high [expr {min($vdd - $vds_low, $vsb_high, $vr_high)}]
    root [list ::rainlight::predict::load_balance $record $iph $process $temperature $vdd] \
        $low $high "PD voltage for M1 at $iph A"
}

# PD with the pfet load, whose VBS is 0 wherever PD sits, searched down to 1 uV of VSD
proc ::rainlight::predict::pfet_pd_voltage {record iph process temperature vdd vds_low vds_high vr_low vr_high} {
    set low [expr {max($vdd - $vds_high, $vr_low)}]
    set high [expr {min($vdd - 1e-6, $vr_high)}]
    root [list ::rainlight::predict::load_balance $record $iph $process $temperature $vdd] \
        $low $high "PD voltage for M1 at $iph A"
}

# FS (V), with PD at pd and the column current through M2
proc ::rainlight::predict::fs_voltage {record pd process temperature vdd} {
    set current [expr {[dict get $record column current_na] * 1e-9}]
    lassign [span m2 vds $process $temperature] vds_low vds_high
    lassign [span m2 vsb $process $temperature] vsb_low vsb_high
    set low [expr {max($vdd - $vds_high, $vsb_low)}]
    set high [expr {min($vdd - $vds_low, $vsb_high)}]
    root [list ::rainlight::predict::follower_balance $record $current $process $temperature $vdd $pd] \
        $low $high "FS voltage for M2 at $current A"
}

# M3's VDS (V), deep in triode, with FS at fs; searched up to 50 mV
proc ::rainlight::predict::switch_drop {record fs process temperature vdd} {
    set current [expr {[dict get $record column current_na] * 1e-9}]
    lassign [span m3 vds $process $temperature] vds_low vds_high
    lassign [span m3 vsb $process $temperature] vsb_low vsb_high
    set low [expr {max($vds_low, $fs - $vsb_high)}]
    set high [expr {min(0.05, $vds_high, $fs - $vsb_low)}]
    set logvds [root [list ::rainlight::predict::switch_balance $record $current $process $temperature $vdd $fs] \
        [expr {log($low)}] [expr {log($high)}] "VDS of M3 at $current A" 1e-6]
    expr {exp($logvds)}
}

# PD, FS and COL of a selected pixel at the photocurrent iph (A), with every small-signal
# figure the slope and the offset need
proc ::rainlight::predict::operating_point {record iph process temperature vdd} {
    check_supply $vdd
    set current [expr {[dict get $record column current_na] * 1e-9}]
    set pd [pd_voltage $record $iph $process $temperature $vdd]
    lassign [dark $record $pd $process $temperature] leak gj
    if {[pfet_load? $record]} {
        set m1 [pfet_transistor $record [expr {$iph + $leak}] $process $temperature [expr {$vdd - $pd}]]
    } else {
        set m1 [transistor $record m1 [expr {$iph + $leak}] $process $temperature [expr {$vdd - $pd}] $pd]
    }

    set fs [fs_voltage $record $pd $process $temperature $vdd]
    set m2 [transistor $record m2 $current $process $temperature [expr {$vdd - $fs}] $fs]

    set vds3 [switch_drop $record $fs $process $temperature $vdd]
    set col [expr {$fs - $vds3}]
    set m3 [transistor $record m3 $current $process $temperature $vds3 $col]
    set m4 [transistor $record m4 $current $process $temperature $col 0]
    set reference [transistor $record m4 $current $process $temperature [dict get $m4 vgs] 0]

    set pass [switch_pass [dict get $m3 gms] [dict get $m3 gds] [dict get $m4 gds]]
    set gain [expr {$pass * [follower_gain [dict get $m2 gm] [dict get $m2 gmb] [dict get $m2 gds] \
        [expr {$pass * [dict get $m4 gds]}]]}]
    dict create iph $iph idark $leak gj $gj pd $pd fs $fs col $col vds3 $vds3 pass $pass gain $gain \
        m1 $m1 m2 $m2 m3 $m3 m4 $m4 reference $reference \
        slope [slope $iph [load_conductance $m1] $gj $gain]
}

# M1's conductance seen at PD. PD is the nfet's source, so gm + gmb + gds, and the pfet's gate
# and drain, whose source and body sit at the supply, so gm + gds.
proc ::rainlight::predict::load_conductance {m1} {
    if {[dict get $m1 device] eq "pfet_01v8_lvt"} {
        return [expr {[dict get $m1 gm] + [dict get $m1 gds]}]
    }
    dict get $m1 gms
}

# The follower's gain onto its source, loaded by the column source's output conductance
proc ::rainlight::predict::follower_gain {gm gmb gds gload} {
    expr {$gm / ($gm + $gmb + $gds + $gload)}
}

# The conductance that the selected follower shows at COL: M2's source conductance in series
# with M3's channel
proc ::rainlight::predict::follower_output {point} {
    set m2 [dict get $point m2]
    set source [expr {[dict get $m2 gm] + [dict get $m2 gmb] + [dict get $m2 gds]}]
    set channel [dict get $point m3 gds]
    expr {$source * $channel / ($source + $channel)}
}

# The share of a step at FS that the selected row switch passes to COL. M3 carries a fixed
# current with its gate at the supply, so where COL falls its gate drive and body effect rise
# and its VDS shrinks: gds3 / (gms3 + gload). At 1.3 uA and 1.08 V the switch's gate drive is
# only 0.16 V at the dark end and this takes about 2 % of the slope there.
proc ::rainlight::predict::switch_pass {gms gds gload} {
    expr {$gds / ($gms + $gload)}
}

# Output slope in V/dec against the photocurrent. M1 carries Iph + Idark, so only Iph of it
# moves with the light, and every junction on PD adds to M1's conductance there.
proc ::rainlight::predict::slope {iph conductance gj gain} {
    expr {log(10.0) * $iph / ($conductance + $gj) * $gain}
}

# Output offset sigma (V) of a pixel with its own column source and reference: each device's
# threshold spread times its sensitivity, added in quadrature
proc ::rainlight::predict::offset_terms {point} {
    set gain [dict get $point gain]
    set m1 [dict get $point m1]
    set m2 [dict get $point m2]
    set m3 [dict get $point m3]
    set m4 [dict get $point m4]
    set reference [dict get $point reference]
    set source [expr {[dict get $m2 gms] + [dict get $m4 gds]}]
    dict create \
        m1 [list [spread $m1] [expr {[dict get $m1 gm] / ([load_conductance $m1] + [dict get $point gj]) * $gain}]] \
        m2 [list [spread $m2] $gain] \
        m3 [list [spread $m3] [expr {[dict get $m3 gm] / [dict get $m3 gds]}]] \
        m4 [list [spread $m4] [expr {[dict get $m4 gm] / $source}]] \
        reference [list [spread $reference] [expr {[dict get $m4 gm] / $source}]]
}

# Quadrature sum of {spread sensitivity} pairs
proc ::rainlight::predict::quadrature {terms} {
    set sum 0.0
    dict for {name term} $terms {
        lassign $term spread sensitivity
        set sum [expr {$sum + ($spread * $sensitivity) ** 2}]
    }
    expr {sqrt($sum)}
}

# Secant slopes (V/dec) of the dc grid from the local slope at every grid point and half
# point, by Simpson's rule over each quarter decade
proc ::rainlight::predict::secants {locals} {
    set result {}
    for {set k 0} {$k + 2 < [llength $locals]} {incr k 2} {
        lassign [lrange $locals $k $k+2] a m b
        lappend result [expr {($a + 4.0 * $m + $b) / 6.0}]
    }
    return $result
}

# slope_mid (mV/dec) over the mid decade and slope_dev (%), the largest deviation of the
# quarter-decade secants from it, as the dc bench takes them
proc ::rainlight::predict::deviation {secants} {
    variable mid_first
    variable mid_last
    set mid [lrange $secants $mid_first [expr {$mid_last - 1}]]
    set slope_mid [expr {[tcl::mathop::+ {*}$mid] / [llength $mid]}]
    if {!($slope_mid > 0)} {
        error "the predicted output does not fall with light at mid-range"
    }
    set largest 0.0
    foreach secant $secants {
        set largest [expr {max($largest, abs($secant - $slope_mid))}]
    }
    list [expr {$slope_mid * 1000}] [expr {$largest / $slope_mid * 100}]
}

# slope_mid and slope_dev of the pixel at one corner and supply, with the local slopes
proc ::rainlight::predict::pixel_slope {record process temperature vdd} {
    variable grid_base
    variable grid_last
    set locals {}
    for {set half 0} {$half <= 2 * $grid_last} {incr half} {
        set iph [expr {$grid_base * 10 ** ($half / 8.0)}]
        lappend locals [dict get [operating_point $record $iph $process $temperature $vdd] slope]
    }
    set secants [secants $locals]
    lassign [deviation $secants] slope_mid slope_dev
    dict create slope_mid $slope_mid slope_dev $slope_dev secants $secants
}

# The worst of several {name figure} pairs by figure, the larger or the smaller
proc ::rainlight::predict::worst {pairs {sense larger}} {
    set best {}
    foreach {name figure} $pairs {
        if {$best eq "" || ($sense eq "larger" ? $figure > [lindex $best 1] : $figure < [lindex $best 1])} {
            set best [list $name $figure]
        }
    }
    if {$best eq ""} {
        error "no figures to pick from"
    }
    return $best
}

# Output sigma in V and in decades, with each device's part, at one photocurrent
proc ::rainlight::predict::pixel_sigma {record iph process temperature vdd} {
    set point [operating_point $record $iph $process $temperature $vdd]
    set terms [offset_terms $point]
    set sigma [quadrature $terms]
    set parts {}
    dict for {name term} $terms {
        dict set parts $name [expr {[tcl::mathop::* {*}$term]}]
    }
    dict create sigma $sigma decades [expr {$sigma / [dict get $point slope]}] parts $parts point $point
}

package provide rainlight::predict 0.1
