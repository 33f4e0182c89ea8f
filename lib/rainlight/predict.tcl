# Device prediction from the characterisation tables

package require rainlight::tables

namespace eval ::rainlight::predict {
    namespace export device bracket along_gate

    variable tables [file join $::rainlight::tables::root build tables]
    if {[info exists ::env(RAINLIGHT_TABLES)] && $::env(RAINLIGHT_TABLES) ne ""} {
        set tables $::env(RAINLIGHT_TABLES)
    }
    variable cache {}
}

proc ::rainlight::predict::load {kind device process temperature} {
    variable tables
    variable cache
    set path [rainlight::tables::table_path $tables $device $process $temperature \
        [expr {$kind eq "mismatch" ? "mismatch" : ""}]]
    if {![dict exists $cache $path]} {
        switch -- $kind {
            table    {dict set cache $path [rainlight::tables::read_table $path]}
            mismatch {dict set cache $path [rainlight::tables::read_mismatch $path]}
            junction {dict set cache $path [rainlight::tables::read_junction $path]}
            default  {error "unknown table kind '$kind'"}
        }
    }
    return [dict get $cache $path]
}

# The two neighbours of value on axis (ascending or descending) and the weight of the
# second: {i0 i1 t}. With scale log the weight is taken in log value, with inverse in 1/value.
# A value off either end is an error that names the axis.
proc ::rainlight::predict::bracket {axis value name unit {scale linear}} {
    set count [llength $axis]
    if {$count == 0} {
        error "the table has no $name axis"
    }
    # Each end is widened by a part in 10^9 of itself, for values that went through text
    set low [tcl::mathfunc::min {*}$axis]
    set high [tcl::mathfunc::max {*}$axis]
    if {$value < $low - 1e-9 * abs($low) || $value > $high + 1e-9 * abs($high)} {
        error "$name $value $unit is outside the table's axis ($low to $high $unit)"
    }
    if {$count == 1} {
        return {0 0 0.0}
    }
    for {set i 0} {$i < $count - 1} {incr i} {
        set a [lindex $axis $i]
        set b [lindex $axis $i+1]
        if {($value - $a) * ($value - $b) <= 0 || abs($value - $a) <= 1e-9 * abs($a)} {
            if {$a == $b} {
                return [list $i $i 0.0]
            }
            set t [expr {([coordinate $value $scale] - [coordinate $a $scale])
                         / ([coordinate $b $scale] - [coordinate $a $scale])}]
            return [list $i [expr {$i + 1}] [expr {min(max($t, 0.0), 1.0)}]]
        }
    }
    return [list [expr {$count - 1}] [expr {$count - 1}] 0.0]
}

proc ::rainlight::predict::coordinate {value scale} {
    switch -- $scale {
        linear  {return $value}
        log     {return [expr {log($value)}]}
        inverse {return [expr {1.0 / $value}]}
        default {error "unknown axis scale '$scale'"}
    }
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

# The quantities of one grid node at a current density, found along its VGS sweep. Only the
# top of the sweep where the density rises with VGS is used; below it the table ends.
proc ::rainlight::predict::along_gate {node density where} {
    set densities [dict get $node id_wl]
    set top [expr {[llength $densities] - 1}]
    set bottom $top
    while {$bottom > 0 && [lindex $densities $bottom-1] > 0
           && [lindex $densities $bottom-1] < [lindex $densities $bottom]} {
        incr bottom -1
    }
    set axis [lrange $densities $bottom $top]
    if {[lindex $axis 0] <= 0} {
        error "no current flows at $where"
    }
    lassign [bracket $axis $density "current density at $where" "A a square" log] i0 i1 t
    incr i0 $bottom
    incr i1 $bottom
    set result {}
    foreach name {vgs gm_id gms_id gmb_id gds_id} {
        set a [lindex [dict get $node $name] $i0]
        set b [lindex [dict get $node $name] $i1]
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

# gm, gms, gmb, gds and VGS of a transistor of total width w and length l (um) carrying id (A),
# at VDS and VSB (V), with sigma(VGS) from the mismatch table. Voltages of the pfet are
# magnitudes. Interpolation is in log L, log VDS, VSB and log current density, and for the
# native device's mismatch in 1/W.
proc ::rainlight::predict::device {name w l id process temperature {vds 0.6} {vsb 0}} {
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
    set table [load table $name $process $temperature]
    set density [expr {$id * $l / $w}]

    set widths [width_weights $table $w]
    set lengths [weights [bracket [dict get $table l] $l L um log]]
    set drains [weights [bracket [dict get $table vds] $vds VDS V log]]
    set sources [weights [bracket [dict get $table vsb] $vsb VSB V]]

    set points {}
    set factors {}
    foreach {h wh} $widths {
        foreach {i wi} $lengths {
            foreach {j wj} $drains {
                foreach {k wk} $sources {
                    set where "W [lindex [dict get $table w] $h] um, L [lindex [dict get $table l] $i] um,\
                        VDS [lindex [dict get $table vds] $j] V, VSB [lindex [dict get $table vsb] $k] V"
                    lappend points [along_gate [dict get $table nodes $h,$i,$j,$k] $density $where]
                    lappend factors [expr {$wh * $wi * $wj * $wk}]
                }
            }
        }
    }

    set result [dict create device $name w $w l $l id $id vds $vds vsb $vsb density $density]
    set gates {}
    foreach point $points {
        lappend gates [dict get $point vgs]
    }
    set vgs 0.0
    foreach gate $gates factor $factors {
        set vgs [expr {$vgs + $factor * $gate}]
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
    dict set result sigma_vgs [sigma $name $w $l $density $process $temperature]
    return $result
}

# Only the native device is tabulated against width, in 1/W; a single width stands for all
proc ::rainlight::predict::width_weights {table w} {
    if {[llength [dict get $table w]] == 1} {
        return {0 1.0}
    }
    return [weights [bracket [dict get $table w] $w W um inverse]]
}

# sigma(VGS) in V: the tabulated sigma x sqrt(WL), over sqrt(WL)
proc ::rainlight::predict::sigma {name w l density process temperature} {
    set table [load mismatch $name $process $temperature]
    set widths [width_weights $table $w]
    set lengths [weights [bracket [dict get $table l] $l L um log]]
    set densities [weights [bracket [dict get $table density] $density "current density" "A a square" log]]
    set values {}
    set factors {}
    foreach {i wi} $widths {
        foreach {j wj} $lengths {
            foreach {k wk} $densities {
                lappend values [dict get $table sigma_area $i,$j,$k]
                lappend factors [expr {$wi * $wj * $wk}]
            }
        }
    }
    return [expr {[blend $values $factors] / sqrt($w * $l)}]
}

# Leakage (A), conductance (S) and capacitance (F) of a junction of area (um2) and perimeter
# (um) at a reverse bias vr (V), each part interpolated in bias
proc ::rainlight::predict::junction {name area perimeter vr process temperature} {
    foreach {label value} [list area $area perimeter $perimeter "reverse bias" $vr] {
        if {![rainlight::ngspice::number? $value] || $value < 0} {
            error "$label '$value' is not a number of at least 0"
        }
    }
    set table [load junction $name $process $temperature]
    set biases [weights [bracket [dict get $table vr] $vr "reverse bias" V]]
    set result [dict create device $name area $area perimeter $perimeter vr $vr]
    foreach quantity {leak g cap} {
        set total 0.0
        foreach part {area perimeter} size [list $area $perimeter] {
            set values {}
            set factors {}
            foreach {i weight} $biases {
                lappend values [lindex [dict get $table ${quantity}_$part] $i]
                lappend factors $weight
            }
            set total [expr {$total + $size * [blend $values $factors]}]
        }
        dict set result $quantity $total
    }
    return $result
}

package provide rainlight::predict 0.1
