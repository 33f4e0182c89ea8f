# Behavioural Verilog-A model of rl_pixel: fitted to the predictor at every corner, written,
# compiled by OpenVAF and compared with the transistor-level pixel in ngspice

package require rainlight::sizing
package require rainlight::spec
package require rainlight::predict
package require rainlight::settle
package require rainlight::check
package require rainlight::ngspice
package require rainlight::tables
package require rainlight::geometry

namespace eval ::rainlight::model {
    namespace export fit text write compile worst verdict main

    variable processes {tt ss ff sf fs}
    variable temperatures {-20 27 85}

    # Fitted from 28 pA to 1.6 uA, an eighth of a decade a point, so that the checked range of
    # 50 pA to 500 nA lies inside with room at both ends
    variable fit_first -4
    variable fit_last 36
    variable degree 4

    # The project's own bounds on the model against the transistor-level pixel
    variable bound_mv 2.0
    variable bound_slope_pct 2.0
    variable bound_sigma_pct 10.0
    variable bound_settle_pct 25.0

    # Conditions of the comparison, and the offset and step checks
    variable compared {{tt 27} {ss -20} {ff 85}}
    variable sigma_count 200
    variable sigma_seed 7100
    variable sigma_current 1e-9

    # Where SEL switches the output, from VDD / 2 over this width (V)
    variable select_width 0.02
}

# Linear least squares of a polynomial of the given degree: the coefficients from the constant up
proc ::rainlight::model::polyfit {xs ys degree} {
    if {[llength $xs] != [llength $ys] || [llength $xs] <= $degree} {
        error "a fit of degree $degree needs more than $degree points, and as many values as points"
    }
    set size [expr {$degree + 1}]
    set matrix {}
    set vector {}
    for {set row 0} {$row < $size} {incr row} {
        set line {}
        for {set column 0} {$column < $size} {incr column} {
            set sum 0.0
            foreach x $xs {
                set sum [expr {$sum + $x ** ($row + $column)}]
            }
            lappend line $sum
        }
        lappend matrix $line
        set sum 0.0
        foreach x $xs y $ys {
            set sum [expr {$sum + $y * $x ** $row}]
        }
        lappend vector $sum
    }
    solve $matrix $vector
}

# Gaussian elimination with partial pivoting
proc ::rainlight::model::solve {matrix vector} {
    set size [llength $vector]
    for {set pivot 0} {$pivot < $size} {incr pivot} {
        set best $pivot
        for {set row [expr {$pivot + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $pivot]) > abs([lindex $matrix $best $pivot])} {
                set best $row
            }
        }
        if {[lindex $matrix $best $pivot] == 0} {
            error "the fit's equations are singular"
        }
        if {$best != $pivot} {
            set line [lindex $matrix $pivot]
            lset matrix $pivot [lindex $matrix $best]
            lset matrix $best $line
            set value [lindex $vector $pivot]
            lset vector $pivot [lindex $vector $best]
            lset vector $best $value
        }
        for {set row [expr {$pivot + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $pivot] / [lindex $matrix $pivot $pivot]}]
            for {set column $pivot} {$column < $size} {incr column} {
                lset matrix $row $column [expr {[lindex $matrix $row $column] - $factor * [lindex $matrix $pivot $column]}]
            }
            lset vector $row [expr {[lindex $vector $row] - $factor * [lindex $vector $pivot]}]
        }
    }
    set result [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set column [expr {$row + 1}]} {$column < $size} {incr column} {
            set sum [expr {$sum - [lindex $matrix $row $column] * [lindex $result $column]}]
        }
        lset result $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $result
}

proc ::rainlight::model::polynomial {coefficients x} {
    set sum 0.0
    foreach coefficient [lreverse $coefficients] {
        set sum [expr {$sum * $x + $coefficient}]
    }
    return $sum
}

# The nominal supply of the corners and the lowest supply that a row of the configuration names
proc ::rainlight::model::supplies {config} {
    set nominal {}
    foreach corner [dict get $config corners] {
        lappend nominal [dict get $corner vdd]
    }
    set nominal [lsort -real -unique $nominal]
    if {[llength $nominal] != 1} {
        error "the corners have more than one supply ([join $nominal {, }] V), and the model is fitted at one"
    }
    set low $nominal
    foreach row [dict get $config specs] {
        if {[dict exists $row at vdd]} {
            set low [expr {min($low, [dict get $row at vdd])}]
        }
    }
    if {$low == $nominal} {
        error "no row of the configuration names a supply other than the corners' [lindex $nominal 0] V"
    }
    list [lindex $nominal 0] $low
}

# The figures of one process and temperature: the output's polynomial in
# u = log10((iph + idark) / 1 nA), the dark current, M1's VGS at 1 nA, the output's supply
# sensitivity, PD's capacitance, the output conductance of M2 through M3, and the offset sigma
proc ::rainlight::model::fit_one {record process temperature nominal low} {
    variable fit_first
    variable fit_last
    variable degree
    set base $rainlight::predict::grid_base

    set points {}
    for {set eighth $fit_first} {$eighth <= $fit_last} {incr eighth} {
        set iph [expr {$base * 10 ** ($eighth / 8.0)}]
        lappend points $iph [rainlight::predict::operating_point $record $iph $process $temperature $nominal]
    }
    set idark [dict get [rainlight::predict::operating_point $record $base $process $temperature $nominal] idark]
    set us {}
    set outputs {}
    foreach {iph point} $points {
        lappend us [expr {log10(($iph + $idark) / 1e-9)}]
        lappend outputs [dict get $point col]
    }
    set coefficients [polyfit $us $outputs $degree]

    set point [rainlight::predict::operating_point $record 1e-9 $process $temperature $nominal]
    set lowered [rainlight::predict::operating_point $record 1e-9 $process $temperature $low]
    set settling [rainlight::settle::estimate $record $process $temperature $nominal]
    set sigma [dict get [rainlight::predict::pixel_sigma $record 1e-9 $process $temperature $nominal] sigma]

    dict create coefficients $coefficients idark $idark vgs [expr {$nominal - [dict get $point pd]}] \
        supply [expr {([dict get $point col] - [dict get $lowered col]) / ($nominal - $low)}] \
        cpd [expr {[dict get $settling c_pd_ff] * 1e-15}] \
        gout [rainlight::predict::follower_output $point] sigma $sigma
}

# Every process and temperature of the configuration's corners: {nominal low sets}, sets being
# keyed by {process temperature}
proc ::rainlight::model::fit {record config} {
    variable processes
    variable temperatures
    lassign [supplies $config] nominal low
    set sets {}
    foreach process $processes {
        foreach temperature $temperatures {
            dict set sets [list $process $temperature] [fit_one $record $process $temperature $nominal $low]
        }
    }
    foreach corner [dict get $config corners] {
        set key [list [dict get $corner process] [dict get $corner temp]]
        if {![dict exists $sets $key]} {
            error "corner [dict get $corner name] ([join $key {, }] C) is not one of the model's processes and temperatures"
        }
    }
    list $nominal $low $sets
}

proc ::rainlight::model::number {value} {
    format %.6g $value
}

# The Verilog-A text. Each figure is a quadratic through the three temperatures, the dark
# current's logarithm too, selected by the corner.
proc ::rainlight::model::text {record fitted command} {
    variable processes
    variable temperatures
    variable degree
    variable select_width
    lassign $fitted nominal low sets
    set names {v0 c1 c2 c3 c4 log_idark vgs supply cpd gout sigma}

    set lines {}
    lappend lines "// Written by `$command`; `make veriloga` refreshes veriloga/rl_pixel.va"
    lappend lines "// rl_pixel as a log law fitted to the pixel predictor of rainlight-sizer at each corner:"
    lappend lines "// M1 W [dict get $record m1 w] L [dict get $record m1 l] in [dict get $record m1 nf] fingers,\
        M2 W [dict get $record m2 w] L [dict get $record m2 l], M3 W [dict get $record m3 w] L [dict get $record m3 l],\
        D1 [dict get $record d1 area] um2, [dict get $record column current_na] nA a column"
    lappend lines "" {`include "disciplines.vams"} {`include "constants.vams"} ""
    lappend lines "module rl_pixel(VDD, VSS, PD, SEL, COL);"
    lappend lines "    inout VDD, VSS, PD, SEL, COL;"
    lappend lines "    electrical VDD, VSS, PD, SEL, COL;"
    lappend lines ""
    lappend lines "    // Process corner: [join [lmap process $processes {format "%d %s" [lsearch $processes $process] $process}] {, }]"
    lappend lines "    parameter integer corner = 0 from \[0:[expr {[llength $processes] - 1}]\];"
    lappend lines "    // The instance's offset in standard deviations of the pixel's offset"
    lappend lines "    (*type=\"instance\"*) parameter real mismatch = 0;"
    lappend lines ""
    lappend lines "    real [join [lmap name $names {format "%s_cold, %s_room, %s_hot" $name $name $name}] {, }];"
    lappend lines "    real celsius, ut, [join $names {, }], idark, u, vout, selected;"
    lappend lines ""
    lappend lines "    analog function real across;"
    lappend lines "        input t, cold, room, hot;"
    lappend lines "        real t, cold, room, hot;"
    lassign $temperatures t1 t2 t3
    lappend lines "        across = cold * (t - $t2.0) * (t - $t3.0) / (([expr {$t1 - $t2}].0) * ([expr {$t1 - $t3}].0))"
    lappend lines "            + room * (t - ($t1.0)) * (t - $t3.0) / (([expr {$t2 - $t1}].0) * ([expr {$t2 - $t3}].0))"
    lappend lines "            + hot * (t - ($t1.0)) * (t - $t2.0) / (([expr {$t3 - $t1}].0) * ([expr {$t3 - $t2}].0));"
    lappend lines "    endfunction"
    lappend lines ""
    lappend lines "    analog begin"
    set first 1
    foreach process $processes {
        set index [lsearch $processes $process]
        lappend lines [expr {$first ? "        if (corner == $index) begin" : "        end else if (corner == $index) begin"}]
        set first 0
        foreach temperature $temperatures suffix {cold room hot} {
            set set [dict get $sets [list $process $temperature]]
            set values [dict get $set coefficients]
            lappend values [expr {log([dict get $set idark])}]
            foreach key {vgs supply cpd gout sigma} {
                lappend values [dict get $set $key]
            }
            set assignments {}
            foreach name $names value $values {
                lappend assignments "${name}_$suffix = [number $value];"
            }
            lappend lines "            // $process, $temperature C"
            for {set at 0} {$at < [llength $assignments]} {incr at 4} {
                lappend lines "            [join [lrange $assignments $at $at+3] { }]"
            }
        }
    }
    lappend lines "        end"
    lappend lines ""
    lappend lines "        celsius = \$temperature - `P_CELSIUS0;"
    lappend lines "        ut = \$vt;"
    foreach name $names {
        lappend lines "        $name = across(celsius, ${name}_cold, ${name}_room, ${name}_hot);"
    }
    lappend lines "        idark = exp(log_idark);"
    lappend lines ""
    lappend lines "        // PD: the load carries the photocurrent and the dark current, with PD's capacitance"
    lappend lines "        I(VDD, PD) <+ 1e-9 * limexp((V(VDD, PD) - vgs) / ut);"
    lappend lines "        I(PD, VSS) <+ idark + ddt(cpd * V(PD, VSS));"
    lappend lines ""
    lappend lines "        // Output at the fitted column current [dict get $record column current_na] nA, through the follower's conductance"
    lappend lines "        u = (V(VDD, PD) - vgs) / (ut * ln(10.0));"
    lappend lines "        vout = v0 + supply * (V(VDD, VSS) - $nominal) + u * (c1 + u * (c2 + u * (c3 + u * c4))) + mismatch * sigma;"
    lappend lines "        selected = 1.0 / (1.0 + limexp(-(V(SEL, VSS) - 0.5 * V(VDD, VSS)) / $select_width));"
    lappend lines "        I(VDD, COL) <+ selected * ([number [expr {[dict get $record column current_na] * 1e-9}]] + gout * (vout - V(COL, VSS)));"
    lappend lines "    end"
    lappend lines "endmodule"
    return [join $lines \n]\n
}

# Fits the record and writes DIR/veriloga/rl_pixel.va
proc ::rainlight::model::write {sizing configuration tables folder command} {
    set record [rainlight::sizing::read $sizing]
    set config [rainlight::spec::read $configuration]
    rainlight::predict::use $tables
    set text [text $record [fit $record $config] $command]
    set path [file join $folder veriloga rl_pixel.va]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Compiles a model into an OSDI library, which must then exist and be new
proc ::rainlight::model::compile {source library} {
    if {![file readable $source]} {
        error "$source: Verilog-A file not found"
    }
    file mkdir [file dirname $library]
    file delete -force $library
    if {[catch {exec openvaf [file normalize $source] -o [file normalize $library] 2>@1} output]} {
        error "openvaf could not compile $source: [string trim $output]"
    }
    if {![file exists $library] || [file size $library] == 0} {
        error "openvaf left no library $library: [string trim $output]"
    }
    return $library
}

# The model's lines in a deck: the library loaded before the circuit, the pixel on its
# column source
proc ::rainlight::model::loading {library} {
    return ".control\npre_osdi [file normalize $library]\n.endc\n"
}

proc ::rainlight::model::corner_index {process} {
    variable processes
    set index [lsearch -exact $processes $process]
    if {$index < 0} {
        error "process '$process' is not one of the model's: $processes"
    }
    return $index
}

proc ::rainlight::model::devices {record process} {
    set junctions [rainlight::geometry::junctions $record]
    set lines ".model rl_pixel_model rl_pixel corner=[corner_index $process]\n"
    append lines "npixel vdd 0 pd vdd col rl_pixel_model mismatch=0\n"
    append lines [rainlight::check::column_source $record $junctions]
    return $lines
}

# Offset deck: count pixels at one photocurrent, each on its own ideal column sink, with
# mismatch drawn from a fixed seed
proc ::rainlight::model::sigma_deck {record library process temperature vdd count seed current} {
    set deck [rainlight::tables::header "rainlight check-model offset of $count pixels" $process $temperature]
    set deck [rainlight::check::after_title $deck [loading $library]]
    append deck "vdd vdd 0 $vdd\n.model rl_pixel_model rl_pixel corner=[corner_index $process]\n"
    set draws [normals $count $seed]
    set column [expr {[dict get $record column current_na] * 1e-9}]
    for {set index 0} {$index < $count} {incr index} {
        append deck "iphoto$index pd$index 0 [number $current]\n"
        append deck "npixel$index vdd 0 pd$index vdd col$index rl_pixel_model mismatch=[format %.8g [lindex $draws $index]]\n"
        append deck "icol$index col$index 0 [number $column]\n"
    }
    append deck [rainlight::tables::control]
    append deck "op\n"
    for {set index 0} {$index < $count} {incr index} {
        append deck "echo \"col_$index = \$&v(col$index)\"\n"
    }
    append deck ".endc\n.end\n"
    return $deck
}

# count standard normal numbers, by Box and Muller from Tcl's generator seeded with seed
proc ::rainlight::model::normals {count seed} {
    expr {srand($seed)}
    set result {}
    while {[llength $result] < $count} {
        set radius [expr {sqrt(-2.0 * log(1.0 - rand()))}]
        set angle [expr {2.0 * acos(-1.0) * rand()}]
        lappend result [expr {$radius * cos($angle)}] [expr {$radius * sin($angle)}]
    }
    lrange $result 0 [expr {$count - 1}]
}

# The sample standard deviation
proc ::rainlight::model::deviation {values} {
    set count [llength $values]
    if {$count < 2} {
        error "a standard deviation needs two values or more"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    expr {sqrt($sum / ($count - 1))}
}

# The comparison

# The largest of {label value} pairs by absolute value: {label value}
proc ::rainlight::model::worst {pairs} {
    set best {}
    foreach {label value} $pairs {
        if {![string is double -strict $value]} {
            error "'$value' at $label is not a number"
        }
        if {$best eq "" || abs($value) > abs([lindex $best 1])} {
            set best [list $label $value]
        }
    }
    if {$best eq ""} {
        error "nothing to compare"
    }
    return $best
}

# Differences of the model from the transistor-level pixel on the dc grid: the output (mV) at
# each point and the quarter-decade secants (%) between neighbours, each as its worst
# {label value}
proc ::rainlight::model::differences {model transistor} {
    set last $rainlight::predict::grid_last
    set outputs {}
    set slopes {}
    for {set k 0} {$k <= $last} {incr k} {
        foreach figures [list $model $transistor] {
            if {![dict exists $figures col_$k]} {
                error "no output at grid point $k"
            }
        }
        lappend outputs k$k [expr {([dict get $model col_$k] - [dict get $transistor col_$k]) * 1e3}]
        if {$k > 0} {
            set before [expr {$k - 1}]
            set modelled [expr {[dict get $model col_$before] - [dict get $model col_$k]}]
            set simulated [expr {[dict get $transistor col_$before] - [dict get $transistor col_$k]}]
            if {!($simulated > 0)} {
                error "the transistor-level output does not fall with light between grid points $before and $k"
            }
            lappend slopes k$before-$k [expr {($modelled / $simulated - 1.0) * 100}]
        }
    }
    list [worst $outputs] [worst $slopes]
}

# HOLD or MISS of a figure against its bound
proc ::rainlight::model::verdict {value bound} {
    expr {abs($value) <= $bound ? "HOLD" : "MISS"}
}

# Runs the comparison and prints its table; returns the count of misses
proc ::rainlight::model::main {sizing configuration tables library runs parallel} {
    variable compared
    variable bound_mv
    variable bound_slope_pct
    variable bound_sigma_pct
    variable bound_settle_pct
    variable sigma_count
    variable sigma_seed
    variable sigma_current
    set record [rainlight::sizing::read $sizing]
    if {![file readable $library]} {
        error "$library: compiled model not found"
    }
    set nominal [lindex [supplies [rainlight::spec::read $configuration]] 0]
    rainlight::predict::use $tables
    set expected {}
    for {set k 0} {$k <= $rainlight::predict::grid_last} {incr k} {
        lappend expected col_$k
    }

    set jobs {}
    foreach condition $compared {
        lassign $condition process temperature
        set label ${process}_[string map {- m} $temperature]
        lappend jobs [dict create folder [file join $runs model dc_$label] expected $expected \
            deck [rainlight::check::pixel_deck $record $process $temperature $nominal \
                [devices $record $process] [loading $library]]]
        lappend jobs [dict create folder [file join $runs transistor dc_$label] expected $expected \
            deck [rainlight::check::pixel_deck $record $process $temperature $nominal]]
    }
    set settle_figures {settle_us col_start col_final wander c_pd}
    lappend jobs [dict create folder [file join $runs model step_tt_27] expected $settle_figures \
        deck [rainlight::settle::deck $record tt 27 $nominal [devices $record tt] [loading $library]]]
    lappend jobs [dict create folder [file join $runs transistor step_tt_27] expected $settle_figures \
        deck [rainlight::settle::deck $record tt 27 $nominal]]
    set offsets {}
    for {set index 0} {$index < $sigma_count} {incr index} {
        lappend offsets col_$index
    }
    lappend jobs [dict create folder [file join $runs model sigma_tt_27] expected $offsets \
        deck [sigma_deck $record $library tt 27 $nominal $sigma_count $sigma_seed $sigma_current]]
    set results [rainlight::ngspice::run_all $jobs $parallel]

    set misses 0
    puts [format "%-8s %-26s %-26s %s" condition "output (mV), worst" "local slope (%), worst" verdict]
    set index 0
    foreach condition $compared {
        lassign $condition process temperature
        set label ${process}_[string map {- m} $temperature]
        lassign [differences [lindex $results $index] [lindex $results $index+1]] output slope
        incr index 2
        set verdicts [list [verdict [lindex $output 1] $bound_mv] [verdict [lindex $slope 1] $bound_slope_pct]]
        foreach figure {output slope} outcome $verdicts {
            if {$outcome eq "MISS"} {
                puts "MISS $label $figure"
                incr misses
            }
        }
        puts [format "%-8s %+8.3f at %-14s %+8.3f at %-14s %s" $label [lindex $output 1] [lindex $output 0] \
            [lindex $slope 1] [lindex $slope 0] [join $verdicts /]]
    }

    set model_step [dict get [lindex $results $index] settle_us]
    set transistor_step [dict get [lindex $results $index+1] settle_us]
    set step_error [expr {($model_step / $transistor_step - 1.0) * 100}]
    set outcome [verdict $step_error $bound_settle_pct]
    puts [format "settling 1 nA to 10 nA at tt_27: model %.4f us, transistor-level %.4f us (%+.1f %%) %s" \
        $model_step $transistor_step $step_error $outcome]
    if {$outcome eq "MISS"} {
        puts "MISS tt_27 settling"
        incr misses
    }

    set offsets [dict values [lindex $results end]]
    set sigma [deviation $offsets]
    set predicted [dict get [rainlight::predict::pixel_sigma $record $sigma_current tt 27 $nominal] sigma]
    set sigma_error [expr {($sigma / $predicted - 1.0) * 100}]
    set outcome [verdict $sigma_error $bound_sigma_pct]
    puts [format "offset sigma of %d model pixels at tt_27, 1 nA: %.4f mV, predictor %.4f mV (%+.1f %%) %s" \
        $sigma_count [expr {$sigma * 1e3}] [expr {$predicted * 1e3}] $sigma_error $outcome]
    if {$outcome eq "MISS"} {
        puts "MISS tt_27 sigma"
        incr misses
    }
    puts "bounds: output $bound_mv mV, local slope $bound_slope_pct %, settling $bound_settle_pct %, sigma $bound_sigma_pct %"
    return $misses
}

package provide rainlight::model 0.1
