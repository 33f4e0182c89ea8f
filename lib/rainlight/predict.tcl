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

    # Below 50 mV of VDS a device is in triode and its current is proportional to VDS, so each
    # VDS node is read at the density scaled by its own VDS over the point's. At equal density
    # the lower node of a bracket may not carry the current at any tabulated VGS.
    set triode [expr {$vds < 0.05}]
    set points {}
    set factors {}
    foreach {h wh} $widths {
        foreach {i wi} $lengths {
            foreach {j wj} $drains {
                set node_vds [lindex [dict get $table vds] $j]
                set node_density [expr {$triode ? $density * $node_vds / $vds : $density}]
                foreach {k wk} $sources {
                    set where "W [lindex [dict get $table w] $h] um, L [lindex [dict get $table l] $i] um,\
                        VDS $node_vds V, VSB [lindex [dict get $table vsb] $k] V"
                    lappend points [along_gate [dict get $table nodes $h,$i,$j,$k] $node_density $where]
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

# The pixel

namespace eval ::rainlight::predict {
    variable models {
        m1 nfet_01v8_lvt
        m2 nfet_03v3_nvt
        m3 nfet_03v3_nvt
        m4 nfet_01v8
        d1 diode_pw2nd_05v5
    }

    # M1's stripes across each finger as layout/pixel.tcl draws them (um): the inner source
    # stripe on PD, shared by the two fingers, and the two outer drain stripes
    variable m1_source 0.28
    variable m1_drain 0.36

    # The dc bench's grid: 50 pA x 10^(k/4), secants from k = 0 to 16, slope_mid over k = 6 to 10
    variable grid_base 50e-12
    variable grid_last 16
    variable mid_first 6
    variable mid_last 10
}

# M1's source stripe on PD as a junction (um2, um). Its long edges lie under the two gates,
# where the diode table's field-edge perimeter does not apply, so only its two ends count.
# With the full 12.56 um of W 12 the table gives 5.75 pA at sf, 85 C and 0.95 V, where the lvt
# card's own junction leaks 1.55 pA; with the ends it gives 0.93 pA.
proc ::rainlight::predict::m1_stripe {record} {
    variable m1_source
    set finger [expr {double([dict get $record m1 w]) / [dict get $record m1 nf]}]
    list [expr {round($m1_source * $finger * 1e6) / 1e6}] [expr {round(2e6 * $m1_source) / 1e6}]
}

# Dark current (A) and junction conductance (S) on PD at the voltage pd: D1 and M1's stripe
proc ::rainlight::predict::dark {record pd process temperature} {
    variable models
    lassign [m1_stripe $record] area perimeter
    set area [expr {$area + [dict get $record d1 area]}]
    set perimeter [expr {$perimeter + [dict get $record d1 perimeter]}]
    set junction [junction [dict get $models d1] $area $perimeter $pd $process $temperature]
    list [dict get $junction leak] [dict get $junction g]
}

# Root of an increasing function between low and high, by bisection to a part in 2^steps
proc ::rainlight::predict::root {function low high what {steps 32}} {
    set below [{*}$function $low]
    set above [{*}$function $high]
    if {$below > 0 || $above < 0} {
        error "no $what between $low and $high V"
    }
    for {set step 0} {$step < $steps} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[{*}$function $middle] < 0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

proc ::rainlight::predict::transistor {record key id process temperature vds vsb} {
    variable models
    if {[catch {device [dict get $models $key] [dict get $record $key w] [dict get $record $key l]             $id $process $temperature $vds $vsb} result]} {
        error "[string toupper $key]: $result"
    }
    return $result
}

# The VGS a device needs for a current, while a root is searched. Where the current density
# lies past the top of the table's VGS sweep the gate would need more than the sweep holds,
# and past the bottom less, so the search is told 10 V or -10 V there. Any other error stands.
proc ::rainlight::predict::needed_gate {record key id process temperature vds vsb} {
    if {[catch {transistor $record $key $id $process $temperature $vds $vsb} result options]} {
        if {[regexp {current density at [^)]* ([-+0-9.e]+) A a square is outside the table's axis \(([-+0-9.e]+) to ([-+0-9.e]+) A a square\)} \
                $result -> density low high]} {
            return [expr {$density > $high ? 10.0 : -10.0}]
        }
        return -options $options $result
    }
    return [dict get $result vgs]
}

# M1 carries the photocurrent and the dark current, with its gate and drain at the supply
proc ::rainlight::predict::load_balance {record iph process temperature vdd pd} {
    lassign [dark $record $pd $process $temperature] leak
    set vgs [needed_gate $record m1 [expr {$iph + $leak}] $process $temperature [expr {$vdd - $pd}] $pd]
    expr {$vgs - ($vdd - $pd)}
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

# Least and greatest value of one axis of a device's table
proc ::rainlight::predict::span {kind key axis process temperature} {
    variable models
    set values [dict get [load $kind [dict get $models $key] $process $temperature] $axis]
    list [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]
}

# PD (V) at the photocurrent iph (A), searched where M1's VDS and VSB and D1's bias are tabulated
proc ::rainlight::predict::pd_voltage {record iph process temperature vdd} {
    lassign [span table m1 vds $process $temperature] vds_low vds_high
    lassign [span table m1 vsb $process $temperature] vsb_low vsb_high
    lassign [span junction d1 vr $process $temperature] vr_low vr_high
    set low [expr {max($vdd - $vds_high, $vsb_low, $vr_low)}]
    set high [expr {min($vdd - $vds_low, $vsb_high, $vr_high)}]
    root [list ::rainlight::predict::load_balance $record $iph $process $temperature $vdd] \
        $low $high "PD voltage for M1 at $iph A"
}

# FS (V), with PD at pd and the column current through M2
proc ::rainlight::predict::fs_voltage {record pd process temperature vdd} {
    set current [expr {[dict get $record column current_na] * 1e-9}]
    lassign [span table m2 vds $process $temperature] vds_low vds_high
    lassign [span table m2 vsb $process $temperature] vsb_low vsb_high
    set low [expr {max($vdd - $vds_high, $vsb_low)}]
    set high [expr {min($vdd - $vds_low, $vsb_high)}]
    root [list ::rainlight::predict::follower_balance $record $current $process $temperature $vdd $pd] \
        $low $high "FS voltage for M2 at $current A"
}

# M3's VDS (V), deep in triode, with FS at fs; searched up to 50 mV
proc ::rainlight::predict::switch_drop {record fs process temperature vdd} {
    set current [expr {[dict get $record column current_na] * 1e-9}]
    lassign [span table m3 vds $process $temperature] vds_low vds_high
    lassign [span table m3 vsb $process $temperature] vsb_low vsb_high
    set low [expr {max($vds_low, $fs - $vsb_high)}]
    set high [expr {min(0.05, $vds_high, $fs - $vsb_low)}]
    set logvds [root [list ::rainlight::predict::switch_balance $record $current $process $temperature $vdd $fs] \
        [expr {log($low)}] [expr {log($high)}] "VDS of M3 at $current A"]
    expr {exp($logvds)}
}

# PD, FS and COL of a selected pixel at the photocurrent iph (A), with every small-signal
# figure the slope and the offset need
proc ::rainlight::predict::operating_point {record iph process temperature vdd} {
    set current [expr {[dict get $record column current_na] * 1e-9}]
    set pd [pd_voltage $record $iph $process $temperature $vdd]
    lassign [dark $record $pd $process $temperature] leak gj
    set m1 [transistor $record m1 [expr {$iph + $leak}] $process $temperature [expr {$vdd - $pd}] $pd]

    set fs [fs_voltage $record $pd $process $temperature $vdd]
    set m2 [transistor $record m2 $current $process $temperature [expr {$vdd - $fs}] $fs]

    set vds3 [switch_drop $record $fs $process $temperature $vdd]
    set col [expr {$fs - $vds3}]
    set m3 [transistor $record m3 $current $process $temperature $vds3 $col]
    set m4 [transistor $record m4 $current $process $temperature $col 0]
    set reference [transistor $record m4 $current $process $temperature [dict get $m4 vgs] 0]

    set gain [follower_gain [dict get $m2 gm] [dict get $m2 gmb] [dict get $m2 gds] [dict get $m4 gds]]
    dict create iph $iph idark $leak gj $gj pd $pd fs $fs col $col vds3 $vds3 gain $gain \
        m1 $m1 m2 $m2 m3 $m3 m4 $m4 reference $reference \
        slope [slope $iph [dict get $m1 gms] $gj $gain]
}

# The follower's gain onto its source, loaded by the column source's output conductance
proc ::rainlight::predict::follower_gain {gm gmb gds gload} {
    expr {$gm / ($gm + $gmb + $gds + $gload)}
}

# Output slope in V/dec against the photocurrent. M1 carries Iph + Idark, so only Iph of it
# moves with the light, and every junction on PD loads M1's source conductance.
proc ::rainlight::predict::slope {iph gms gj gain} {
    expr {log(10.0) * $iph / ($gms + $gj) * $gain}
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
        m1 [list [dict get $m1 sigma_vgs] [expr {[dict get $m1 gm] / ([dict get $m1 gms] + [dict get $point gj]) * $gain}]] \
        m2 [list [dict get $m2 sigma_vgs] $gain] \
        m3 [list [dict get $m3 sigma_vgs] [expr {[dict get $m3 gm] / [dict get $m3 gds]}]] \
        m4 [list [dict get $m4 sigma_vgs] [expr {[dict get $m4 gm] / $source}]] \
        reference [list [dict get $reference sigma_vgs] [expr {[dict get $m4 gm] / $source}]]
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
