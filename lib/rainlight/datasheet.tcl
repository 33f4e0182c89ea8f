# The datasheet of rl_tile, written from signoff's last whole run, the sizing record and the
# predictor, and the check that a fresh datasheet agrees with the committed one

package require rainlight::sizing
package require rainlight::spec
package require rainlight::predict
package require rainlight::settle
package require rainlight::ngspice
package require rainlight::geometry
package require rainlight::model

namespace eval ::rainlight::datasheet {
    namespace export read_values worst noise_check write compare

    variable header {row where value unit netlist}

    # The hand calculation of the temporal noise must come within this share of the bench
    variable noise_bound 0.25
    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19
    variable noise_current 1e-9

    # Rows whose figure is not what their description names, with what the bench reads instead
    variable measured_as {
        log_range {quarter-decade secants}
        log_range_hot_low_supply {quarter-decade secants}
    }

    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}

# A list of {row where value unit netlist} from signoff's spec/values.csv
proc ::rainlight::datasheet::read_values {path} {
    variable header
    if {![file readable $path]} {
        error "$path: not found; run signoff first"
    }
    set channel [open $path r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    if {[lindex $lines 0] ne [join $header ,]} {
        error "$path: line 1 is '[lindex $lines 0]', not the header [join $header ,]"
    }
    set result {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [csv_fields $line]
        if {[llength $fields] != [llength $header]} {
            error "$path: line $number has [llength $fields] fields, not [llength $header]: $line"
        }
        lassign $fields row where value unit netlist
        if {$row eq "" || ![string is double -strict $value]} {
            error "$path: line $number has no row name or no number for its value: $line"
        }
        lappend result [dict create row $row where $where value $value unit $unit netlist $netlist]
    }
    return $result
}

# The fields of one CSV line, where a field in double quotes may hold commas and "" is a quote
proc ::rainlight::datasheet::csv_fields {line} {
    set fields {}
    set field ""
    set quoted 0
    set length [string length $line]
    for {set at 0} {$at < $length} {incr at} {
        set char [string index $line $at]
        if {$quoted} {
            if {$char eq "\"" && [string index $line $at+1] eq "\""} {
                append field \"
                incr at
            } elseif {$char eq "\""} {
                set quoted 0
            } else {
                append field $char
            }
        } elseif {$char eq "\"" && $field eq ""} {
            set quoted 1
        } elseif {$char eq ","} {
            lappend fields $field
            set field ""
        } else {
            append field $char
        }
    }
    if {$quoted} {
        error "a quoted field is not closed"
    }
    lappend fields $field
    return $fields
}

# The entries of one row, which must be there
proc ::rainlight::datasheet::entries {values row path} {
    set found {}
    foreach entry $values {
        if {[dict get $entry row] eq $row} {
            lappend found $entry
        }
    }
    if {![llength $found]} {
        error "$path: no value for row $row"
    }
    return $found
}

# The worst of a row's entries: the least for a lower limit, otherwise the greatest. The first
# of equal values is kept.
proc ::rainlight::datasheet::worst {entries sense} {
    if {$sense ni {min max}} {
        error "a worst is the least (min) or the greatest (max), not '$sense'"
    }
    set best {}
    foreach entry $entries {
        set value [dict get $entry value]
        if {$best eq "" || ($sense eq "min" ? $value < [dict get $best value] : $value > [dict get $best value])} {
            set best $entry
        }
    }
    if {$best eq ""} {
        error "no values to pick the worst from"
    }
    return $best
}

# The named figures of one of signoff's runs, from the run.log at path, read as the tool reads
# its own runs
proc ::rainlight::datasheet::figures {path names} {
    if {[file tail $path] ne "run.log"} {
        error "$path: not a run.log"
    }
    rainlight::ngspice::check [file dirname $path] 0 $names
}

# The hand calculation of the output noise at 1 nA, tt 27 C: at PD the load's and the
# photocurrent's noise densities over PD's conductance I/UT and capacitance, which integrate
# to S UT / (4 I C_PD), taken to the output by the follower's gain. The physical load's shot
# noise 2qI alone gives kT / (2 C_PD), and with the photocurrent's shot noise kT / C_PD.
proc ::rainlight::datasheet::noise_hand {record device_density vdd} {
    variable boltzmann
    variable charge
    variable noise_current
    set point [rainlight::predict::operating_point $record $noise_current tt 27 $vdd]
    set ut [rainlight::predict::thermal_voltage 27]
    set parts [rainlight::settle::capacitance $record [dict get $point pd] \
        [expr {[dict get $point gain] / [dict get $point pass]}] tt 27]
    set capacitance [dict get $parts total]
    set gain [dict get $point gain]
    set shot [expr {2.0 * $charge * $noise_current}]
    set density [expr {$device_density ** 2 + $shot}]
    set kelvin [expr {27 + 273.15}]
    dict create capacitance_ff [expr {$capacitance * 1e15}] gain $gain \
        physical_uv [expr {$gain * sqrt($boltzmann * $kelvin / $capacitance) * 1e6}] \
        hand_uv [expr {$gain * sqrt($density * $ut / (4.0 * $noise_current * $capacitance)) * 1e6}]
}

# HOLD when the hand calculation lies within the bound of the bench's figure, else an error
proc ::rainlight::datasheet::noise_check {hand bench} {
    variable noise_bound
    if {!($bench > 0) || !($hand > 0)} {
        error "noise figures must be positive: bench $bench uV, hand $hand uV"
    }
    set error [expr {$hand / $bench - 1.0}]
    if {abs($error) > $noise_bound} {
        error [format "the hand calculation of the output noise, %.1f uV, is %+.1f %% off the bench's %.1f uV, past %.0f %%" \
            $hand [expr {100 * $error}] $bench [expr {100 * $noise_bound}]]
    }
    return $error
}


# What the datasheet is written from

# The signed-off run: {verdict date dc mc step noise}, each a dict of logs' figures
proc ::rainlight::datasheet::run_data {run config} {
    set report [file join $run report.json]
    if {![file readable $report]} {
        error "$report: not found; run signoff first"
    }
    set channel [open $report r]
    set text [read $channel]
    close $channel
    if {![regexp {"verdict":\s*"([A-Z]+)"} $text -> verdict]} {
        error "$report: no verdict"
    }
    if {![regexp {"not_run":\s*\[\s*\]} $text]} {
        error "$report: not a whole run (some checks were left out); run signoff without --only"
    }
    set date [clock format [file mtime $report] -format "%Y-%m-%d %H:%M" -gmt 1]
    set spec [file join $run spec]

    set grid {}
    for {set index 0} {$index <= 20} {incr index} {
        lappend grid grid_$index
    }
    set dc {}
    set step {}
    foreach corner [dict get $config corners] {
        set name [dict get $corner name]
        dict set dc $name [figures [file join $spec dc $name run.log] [concat slope_mid slope_dev vout_100p vout_1n vout_100n $grid]]
        dict set step $name [figures [file join $spec step $name run.log] {settle_us settle_10n_1n_us settle_100p_1n_us}]
    }
    set samples [lsort -dictionary [glob -nocomplain -directory [file join $spec mc] -tails tt_27_sample_*]]
    if {![llength $samples]} {
        error "[file join $spec mc]: no Monte Carlo samples at tt_27"
    }
    set mc {}
    foreach sample $samples {
        lappend mc [figures [file join $spec mc $sample run.log] {offset_dec_1n dev_1n}]
    }
    set noise [figures [file join $spec noise tt_27 run.log] {vout_rms onoise_uv density_fa device_fa}]
    dict create verdict $verdict date $date dc $dc step $step mc $mc noise $noise
}

# The step of the pixel-level deck at tt 27 C, 1 nA to 10 nA: {time_us col_mv} pairs
proc ::rainlight::datasheet::step_wave {record vdd folder} {
    set deck [rainlight::settle::deck $record tt 27 $vdd]
    set marker "let col_start"
    set at [string first $marker $deck]
    if {$at < 0} {
        error "the step deck has no line '$marker' to write its wave after"
    }
    set deck "[string range $deck 0 $at-1]wrdata wave.txt col\n[string range $deck $at end]"
    rainlight::ngspice::run $folder $deck {settle_us}
    set channel [open [file join $folder wave.txt] r]
    set pairs {}
    foreach line [split [string trim [read $channel]] \n] {
        lassign $line time value
        if {![string is double -strict $time] || ![string is double -strict $value]} {
            error "[file join $folder wave.txt]: a line that is not two numbers: $line"
        }
        lappend pairs [expr {$time * 1e6}] [expr {$value * 1e3}]
    }
    close $channel
    return $pairs
}

# Plots

proc ::rainlight::datasheet::spit {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Line styles of the corner curves: one colour a temperature, one dash and point type a process,
# so that the 15 curves are told apart without gnuplot's eight repeating colours
proc ::rainlight::datasheet::corner_styles {corners} {
    set colours {m20 #1f5fbf 27 #2a9d3a 85 #c8281e}
    set processes {tt 1 ss 2 ff 3 sf 4 fs 5}
    set points {tt 7 ss 5 ff 9 sf 11 fs 13}
    set result {{} {} {}}
    foreach corner $corners {
        if {![regexp {^([a-z]+)_(m20|27|85)$} $corner -> process temperature] || ![dict exists $processes $process]} {
            error "corner '$corner' has no line style: a datasheet corner is a process of\
                [join [dict keys $processes] {, }] and a temperature of m20, 27 or 85"
        }
        lset result 0 end+1 [dict get $colours $temperature]
        lset result 1 end+1 [dict get $processes $process]
        lset result 2 end+1 [dict get $points $process]
    }
    lmap list $result {join $list " "}
}

proc ::rainlight::datasheet::gnuplot {folder name script} {
    set path [spit [file join $folder $name.gp] $script]
    if {[catch {exec gnuplot $path 2>@1} output]} {
        error "gnuplot failed on $path: $output"
    }
}

proc ::rainlight::datasheet::plots {data record work images} {
    set base $rainlight::predict::grid_base
    set corners [dict keys [dict get $data dc]]

    # Transfer curves and local slopes, a block per corner
    set curves ""
    set slopes ""
    foreach corner $corners {
        set figures [dict get $data dc $corner]
        append curves "# $corner\n"
        append slopes "# $corner\n"
        for {set index 0} {$index <= 20} {incr index} {
            set current [expr {$base * 10 ** (($index - 2) / 4.0)}]
            append curves [format "%.6g %.6g\n" $current [dict get $figures grid_$index]]
            if {$index > 0} {
                set middle [expr {$base * 10 ** (($index - 2.5) / 4.0)}]
                set secant [expr {4.0 * ([dict get $figures grid_[expr {$index - 1}]] - [dict get $figures grid_$index])}]
                append slopes [format "%.6g %.6g\n" $middle $secant]
            }
        }
        append curves "\n\n"
        append slopes "\n\n"
    }
    spit [file join $work curves.dat] $curves
    spit [file join $work slopes.dat] $slopes
    set count [llength $corners]
    set titles [join [lmap corner $corners {format "\"%s\"" $corner}] " "]
    lassign [corner_styles $corners] colours dashes points
    set common "set terminal pngcairo size 900,600 font 'sans,11' dashlength 1.5\nset logscale x\nset grid\nset key outside right noenhanced\n"
    append common "set xrange \[1e-11:2e-6\]\n"
    append common "set xlabel 'photocurrent (A)'\nset format x '10^{%L}'\ntitles = '$titles'\n"
    append common "colours = '$colours'\ndashes = '$dashes'\npoints = '$points'\n"
    set style "lw 1.5 lc rgb word(colours, i + 1) dt int(word(dashes, i + 1)) pt int(word(points, i + 1)) ps 0.7"
    gnuplot $work transfer "$common\nset output '[file join $images transfer.png]'\nset ylabel 'COL0 (mV)'
plot for \[i=0:[expr {$count - 1}]\] '[file join $work curves.dat]' index i with linespoints $style title word(titles, i + 1) noenhanced\n"
    gnuplot $work slope "$common\nset output '[file join $images slope.png]'\nset ylabel 'local slope (mV/dec)'
set arrow from 50e-12, graph 0 to 50e-12, graph 1 nohead dt 2
set arrow from 500e-9, graph 0 to 500e-9, graph 1 nohead dt 2
plot for \[i=0:[expr {$count - 1}]\] '[file join $work slopes.dat]' index i with linespoints $style title word(titles, i + 1) noenhanced\n"

    # Offsets of R0C0 from its tile's mean over the Monte Carlo samples
    set offsets ""
    foreach sample [dict get $data mc] {
        append offsets [format "%.6g\n" [dict get $sample dev_1n]]
    }
    spit [file join $work offsets.dat] $offsets
    gnuplot $work offsets "set terminal pngcairo size 700,450 font 'sans,11'\nset output '[file join $images offsets.png]'
set xlabel 'offset of R0C0 from its tile mean at 1 nA (mV)'\nset ylabel 'samples'\nset grid
set boxwidth 0.9\nset style fill solid 0.5\nbin(x) = floor(x) + 0.5
plot '[file join $work offsets.dat]' using (bin(\$1)):(1.0) smooth frequency with boxes notitle\n"

    # The step at tt 27 C
    set wave ""
    foreach {time value} [dict get $data wave] {
        append wave [format "%.6g %.6g\n" $time $value]
    }
    spit [file join $work wave.dat] $wave
    gnuplot $work step "set terminal pngcairo size 700,450 font 'sans,11'\nset output '[file join $images step.png]'
set xlabel 'time (us)'\nset ylabel 'COL (mV)'\nset grid\nset xrange \[0.5:3\]
plot '[file join $work wave.dat]' with lines lw 2 notitle\n"
}

# The layout picture, drawn by KLayout with the kit's layer colours
proc ::rainlight::datasheet::picture {gds image} {
    variable root
    set script [file join $root layout picture.rb]
    set colours [file join $::env(PDK_ROOT) sky130A libs.tech klayout tech sky130A.lyp]
    if {![file readable $gds]} {
        error "$gds: layout not found"
    }
    file delete -force $image
    if {[catch {exec klayout -b -r $script -rd gds=[file normalize $gds] -rd lyp=$colours -rd png=[file normalize $image] 2>@1} output]
            || ![file exists $image]} {
        error "klayout drew no picture of $gds: $output"
    }
}


# The text

proc ::rainlight::datasheet::limit_text {row} {
    set parts {}
    if {[dict exists $row min]} {
        lappend parts "at least [dict get $row min]"
    }
    if {[dict exists $row max]} {
        lappend parts "at most [dict get $row max]"
    }
    expr {[llength $parts] ? [join $parts ", "] : "no limit"}
}

proc ::rainlight::datasheet::sense {row} {
    expr {[dict exists $row min] && ![dict exists $row max] ? "min" : "max"}
}

# A figure as the datasheet prints it: four significant digits, or the noise in mV to 0.1 mV,
# because its transient scatters by about 2 % from run to run
proc ::rainlight::datasheet::shown {row value} {
    if {[dict get $row name] eq "temporal_noise"} {
        return [list [format %.1f [expr {$value / 1000.0}]] mV]
    }
    set unit [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]
    list [format %.4g $value] $unit
}

# {worst where margin status} of a specification row
proc ::rainlight::datasheet::judged {row values path} {
    set name [dict get $row name]
    set stretch [expr {[dict exists $row stretch] && [dict get $row stretch]}]
    if {[catch {entries $values $name $path} found]} {
        return [list "" "" "" [expr {$stretch ? "not measured (stretch)" : "not measured"}]]
    }
    set worst [worst $found [sense $row]]
    set value [dict get $worst value]
    set margin ""
    set status "measured"
    if {[dict exists $row min]} {
        set margin [format "%+.1f %%" [expr {100.0 * ($value - [dict get $row min]) / abs([dict get $row min])}]]
        set status [expr {$value >= [dict get $row min] ? "met" : "missed"}]
    }
    if {[dict exists $row max]} {
        set margin [format "%+.1f %%" [expr {100.0 * ([dict get $row max] - $value) / abs([dict get $row max])}]]
        set status [expr {$value <= [dict get $row max] ? "met" : "missed"}]
    }
    if {$stretch} {
        append status " (stretch)"
    }
    set where [dict get $worst where]
    if {[dict exists $::rainlight::datasheet::measured_as $name]} {
        append where ", [dict get $::rainlight::datasheet::measured_as $name]"
    }
    list $worst $where $margin $status
}

proc ::rainlight::datasheet::table {heading rows} {
    set text "| [join $heading { | }] |\n|[string repeat ---| [llength $heading]]\n"
    foreach row $rows {
        append text "| [join $row { | }] |\n"
    }
    return $text
}

proc ::rainlight::datasheet::text {record config values data predicted hand pitch command images} {
    set nominal [lindex [rainlight::model::supplies $config] 0]
    set low [lindex [rainlight::model::supplies $config] 1]
    set current [dict get $record column current_na]
    set specs [dict get $config specs]
    set path values.csv

    set lines {}
    lappend lines "<!-- Written by `$command`; `make datasheet` refreshes doc/datasheet.md and its pictures -->"
    lappend lines "# rl_tile: logarithmic pixel tile on SKY130 at $nominal V" ""
    set slopes [entries $values slope_mid $path]
    set least [worst $slopes min]
    set most [worst $slopes max]
    lappend lines "rl_tile is a 4 by 4 array of continuous-time logarithmic pixels with their column bias, for high-dynamic-range machine vision. Each pixel is Mead's receptor: the photodiode current is supplied by a subthreshold nfet, so the photodiode node sits a logarithmic function of the light below the supply, with no reset and no integration time. A native source follower and a row switch put that voltage on the pixel's column line, where a current source of the column bias loads it. The output falls by [format %.1f [dict get $least value]] mV per decade of photocurrent at mid-range at [dict get $least where] and by [format %.1f [dict get $most value]] mV at [dict get $most where], over the range of 50 pA to 500 nA that the specification covers."
    lappend lines ""
    lappend lines "The figures below come from the signoff run of [dict get $data date] (verdict [dict get $data verdict]) on the RC-extracted tile, drawn from design/pixel.sizing, at the 15 corners of the kit's five processes at -20 C, 27 C and 85 C. Predicted figures come from the sizing tool's tables of the kit's models."
    lappend lines "" "## Devices" ""
    lappend lines [table {Device Kit\ device Size Role} [list \
        [list D1 sky130_fd_pr__diode_pw2nd_05v5 "[dict get $record d1 area] um2, [dict get $record d1 perimeter] um of edge" "photodiode, cathode on PD"] \
        [list M1 sky130_fd_pr__nfet_01v8_lvt "W [dict get $record m1 w] um, L [dict get $record m1 l] um, [dict get $record m1 nf] fingers" "load, gate and drain at VDD, source on PD"] \
        [list M2 sky130_fd_pr__nfet_03v3_nvt "W [dict get $record m2 w] um, L [dict get $record m2 l] um" "source follower"] \
        [list M3 sky130_fd_pr__nfet_03v3_nvt "W [dict get $record m3 w] um, L [dict get $record m3 l] um" "row switch, gate on SEL"] \
        [list M4 sky130_fd_pr__nfet_01v8 "W [dict get $record m4 w] um, L [dict get $record m4 l] um" "column current source, one a column, and the reference"]]]
    lappend lines "## Pins" ""
    lappend lines [table {Pin Type Function} [list \
        [list VDD supply "$nominal V, and down to $low V"] \
        [list VSS ground "substrate and the guard ring"] \
        [list IBIAS "current in" "$current nA into the reference, copied 1:1 into each column source"] \
        [list "SEL0 to SEL3" input "row select: VDD connects the row's pixels to the columns, 0 V releases them"] \
        [list "COL0 to COL3" output "column lines, each driven by the selected pixel of its column"] \
        [list "PD_R0C0 to PD_R3C3" "test access" "photodiode node of each pixel, for injecting photocurrent in benches; leave open in use"]]]
    lappend lines "rl_pixel has the ports VDD, VSS, PD, SEL and COL, and veriloga/rl_pixel.va is a behavioural model with the same ports (doc/model.md)." ""
    lappend lines "## Supply and bias" ""
    lappend lines "Run the tile from $nominal V, with the rows that must hold at $low V proven there too. Feed $current nA into IBIAS: the reference M4 mirrors it 1:1 into every column, and the benches load each column with [dict get $record column cap_pf] pF. Select one row at a time by taking its SEL to VDD, with the other SEL lines at 0 V. The output then follows the light continuously, and a new row is ready to read once its column has settled. After a row change the dark end of the range settles far more slowly than the light steps below, because the select edges move PD through the follower's gate charge and only the photocurrent restores it, so the row time must allow for that."
    lappend lines ""
    lappend lines "## Transfer curve" ""
    lappend lines "!\[COL0 against photocurrent at the 15 corners\]($images/transfer.png)" ""
    lappend lines "In both pictures the colour gives the temperature (blue -20 C, green 27 C, red 85 C) and the line and point type the process." ""
    set rows {}
    dict for {corner figures} [dict get $data dc] {
        lappend rows [list $corner [format %.1f [dict get $figures vout_100p]] [format %.1f [dict get $figures vout_1n]] \
            [format %.1f [dict get $figures vout_100n]] [format %.2f [dict get $figures slope_mid]] [format %.2f [dict get $figures slope_dev]]]
    }
    lappend lines [table {Corner {COL at 100 pA (mV)} {at 1 nA (mV)} {at 100 nA (mV)} {slope_mid (mV/dec)} {slope_dev (%)}} $rows]
    lappend lines "slope_mid is the secant over the decade from 1.6 nA to 16 nA, and slope_dev the largest deviation of a quarter-decade secant from it between 50 pA and 500 nA. The local slope follows the thermal voltage, so it rises with temperature, and it climbs toward the top of the range, where the load leaves weak inversion. The derivative of the curve deviates further than these secants at the ends of the range, so the margins of log_range and log_range_hot_low_supply on the local slope itself are smaller than the specification table gives." ""
    lappend lines "!\[Quarter-decade secants against photocurrent at the 15 corners\]($images/slope.png)" ""

    lappend lines "## Step response" ""
    lappend lines "!\[COL after a 1 nA to 10 nA step at 1 us, tt 27 C, one pixel with its column source and [dict get $record column cap_pf] pF\]($images/step.png)" ""
    set rows {}
    dict for {corner figures} [dict get $data step] {
        lappend rows [list $corner [format %.3f [dict get $figures settle_us]] [format %.3f [dict get $figures settle_10n_1n_us]] \
            [format %.3f [dict get $figures settle_100p_1n_us]]]
    }
    lappend lines "Settling to within 2 mV of the final output on the extracted tile:" ""
    lappend lines [table {Corner {1 nA to 10 nA (us)} {10 nA to 1 nA (us)} {100 pA to 1 nA (us)}} $rows]
    lappend lines "The picture is the pixel-level step deck of the sizing tool (schematic devices with the junctions as drawn), which settles in [format %.3f [dict get $data wave_settle]] us at tt 27 C." ""

    lappend lines "## Offset" ""
    set sor [dict get [worst [entries $values sor_1n $path] max] value]
    set spread [dict get [worst [entries $values dev_1n $path] max] value]
    lappend lines "Each pixel's output differs from its neighbours' by a fixed offset, which the kit models as threshold spread. Over [llength [dict get $data mc]] Monte Carlo samples at tt 27 C the offset of pixel R0C0 from its tile's mean has a sigma of [format %.3f $spread] mV at 1 nA, or [format %.4f $sor] decade, a signal-to-offset ratio of [format %.1f [expr {1.0 / $sor}]]. In millivolts it hardly changes with the light, because a threshold step moves a weak-inversion node by the same voltage at any current." ""
    lappend lines "!\[Offsets of R0C0 from its tile mean at 1 nA over the samples\]($images/offsets.png)" ""

    lappend lines "## Low supply" ""
    set yield [dict get [worst [entries $values yield_low_supply $path] min] value]
    set crossing [worst [entries $values log_range_hot_low_supply $path] max]
    lappend lines "At $low V, ss, -20 C, [format %.0f [expr {100 * $yield}]] % of the Monte Carlo samples keep both the slope and the slope deviation rows. At the hot corners and $low V the quarter-decade slope deviation reaches [format %.2f [dict get $crossing value]] % ([dict get $crossing where])." ""

    lappend lines "## Temporal noise" ""
    set noise [dict get $data noise]
    lappend lines "At 1 nA and tt 27 C the output noise is [format %.1f [expr {[dict get $noise vout_rms] / 1000.0}]] mV rms (the transient of the bench scatters by about 2 % from run to run). The bench reads the noise density at PD from a small-signal noise analysis ([format %.1f [dict get $noise device_fa]] fA/rtHz from the devices at 100 kHz), adds the photocurrent's shot noise, and runs a transient with white noise of that density. The hand calculation from the same density, PD's capacitance of [format %.2f [dict get $hand capacitance_ff]] fF and the follower's gain of [format %.3f [dict get $hand gain]] gives [format %.2f [expr {[dict get $hand hand_uv] / 1000.0}]] mV, within [format %.0f [expr {100 * $::rainlight::datasheet::noise_bound}]] % of the bench as `make test` requires. With the physical shot noise of the load alone, kT / C at PD would give [format %.2f [expr {[dict get $hand physical_uv] / 1000.0}]] mV: the kit's model gives M1 about twice that noise in weak inversion. Flicker noise is left out of the transient." ""

    lappend lines "## Predicted against signed off" ""
    set rows {}
    foreach item $predicted {
        lassign $item name where unit value signed
        lappend rows [list $name $where [format %.4g $value] [format %.4g $signed] $unit [format "%+.1f %%" [expr {100.0 * ($value / $signed - 1.0)}]]]
    }
    lappend lines [table {Row Where Predicted {Signed off} Unit Difference} $rows]

    lappend lines "## Layout" ""
    lappend lines "!\[rl_tile as drawn, the column bias at the bottom and the p+ guard ring around it\]($images/layout.png)" ""
    lappend lines "The pixel is [dict get $pitch width_um] um wide and [dict get $pitch height_um] um tall, the tile with its ring [dict get $pitch tile_width_um] by [dict get $pitch tile_height_um] um. D1 takes [dict get $pitch d1_area_um2] um2, [dict get $pitch fill_pct] % of the pixel. A closed p+ ring, contacted along its whole length and tied to VSS, surrounds the array and the column bias." ""

    lappend lines "## Specification" ""
    set rows {}
    foreach row $specs {
        lassign [judged $row $values $path] worst where margin status
        if {$worst eq ""} {
            lappend rows [list [dict get $row name] [dict get $row about] [limit_text $row] "" "" "" "" $status]
            continue
        }
        lassign [shown $row [dict get $worst value]] value unit
        lappend rows [list [dict get $row name] [dict get $row about] [limit_text $row] $value $unit $where $margin $status]
    }
    lappend lines [table {Row Description Limit Worst Unit Where Margin Status} $rows]
    return [join $lines \n]\n
}


# The process, temperature and supply of a values.csv place such as "sf_85 vdd=1.08" or
# "tt_27, sigma of 40 samples"
proc ::rainlight::datasheet::condition {config where nominal} {
    set name [lindex [split [string map {, " "} $where]] 0]
    set vdd $nominal
    regexp {vdd=([0-9.]+)} $where -> vdd
    foreach corner [dict get $config corners] {
        if {[dict get $corner name] eq $name} {
            return [list [dict get $corner process] [dict get $corner temp] $vdd]
        }
    }
    error "values.csv: '$where' names no corner of the configuration"
}

# The predictor at the signed-off worst place of each row it predicts:
# {row where unit predicted signed} items
proc ::rainlight::datasheet::predictions {record config values nominal} {
    set result {}
    foreach {row sense unit} {slope_mid min mV/dec log_range max % log_range_hot_low_supply max % settle max us sor_1n max dec} {
        set worst [worst [entries $values $row values.csv] $sense]
        lassign [condition $config [dict get $worst where] $nominal] process temperature vdd
        switch -- $row {
            slope_mid {
                set value [dict get [rainlight::predict::pixel_slope $record $process $temperature $vdd] slope_mid]
            }
            log_range - log_range_hot_low_supply {
                set value [dict get [rainlight::predict::pixel_slope $record $process $temperature $vdd] slope_dev]
            }
            settle {
                set value [dict get [rainlight::settle::estimate $record $process $temperature $vdd] settle_us]
            }
            sor_1n {
                set value [dict get [rainlight::predict::pixel_sigma $record 1e-9 $process $temperature $vdd] decades]
            }
        }
        lappend result [list $row [dict get $worst where] $unit $value [dict get $worst value]]
    }
    return $result
}

# Writes DIR/doc/datasheet.md and its pictures in DIR/doc/datasheet from the signoff run RUN
proc ::rainlight::datasheet::write {sizing configuration tables run gds folder work command} {
    set record [rainlight::sizing::read $sizing]
    set config [rainlight::spec::read $configuration]
    set values [read_values [file join $run spec values.csv]]
    set data [run_data $run $config]
    rainlight::predict::use $tables
    set nominal [lindex [rainlight::model::supplies $config] 0]

    file delete -force $work
    file mkdir $work
    dict set data wave [step_wave $record $nominal [file join $work step]]
    dict set data wave_settle [dict get [rainlight::ngspice::check [file join $work step] 0 settle_us] settle_us]

    set noise [dict get $data noise]
    set hand [noise_hand $record [expr {[dict get $noise device_fa] * 1e-15}] $nominal]
    dict set hand error [noise_check [dict get $hand hand_uv] [dict get $noise vout_rms]]
    set predicted [predictions $record $config $values $nominal]
    set pitch [rainlight::geometry::pitch $record]

    set images [file join $folder doc datasheet]
    file mkdir $images
    plots $data $record $work $images
    picture $gds [file join $images layout.png]
    set path [file join $folder doc datasheet.md]
    spit $path [text $record $config $values $data $predicted $hand $pitch $command datasheet]
    return $path
}

# The differences between a committed and a fresh datasheet: the text apart from its numbers
# and the run's date must be equal, and each number within one step of its last printed digit
proc ::rainlight::datasheet::compare {committed fresh} {
    set texts {}
    foreach path [list $committed $fresh] {
        if {![file readable $path]} {
            error "$path: datasheet not found"
        }
        set channel [open $path r]
        lappend texts [regsub -all {[0-9]{4}-[0-9]{2}-[0-9]{2} [0-9]{2}:[0-9]{2}} [read $channel] DATE]
        close $channel
    }
    set pattern {[-+]?[0-9]+(?:\.[0-9]+)?}
    set differences {}
    set number 0
    foreach old [split [lindex $texts 0] \n] new [split [lindex $texts 1] \n] {
        incr number
        if {[regsub -all $pattern $old # ] ne [regsub -all $pattern $new #]} {
            lappend differences "line $number: the text differs: '$old' against '$new'"
            continue
        }
        foreach a [regexp -all -inline $pattern $old] b [regexp -all -inline $pattern $new] {
            set decimals [expr {[string first . $a] < 0 ? 0 : [string length $a] - [string first . $a] - 1}]
            set step [expr {10.0 ** -$decimals}]
            if {abs($a - $b) > $step * 1.000001} {
                lappend differences "line $number: $a in the committed datasheet, $b in the fresh one"
            }
        }
    }
    return $differences
}

package provide rainlight::datasheet 0.1
