#!/usr/bin/env tclsh
# Dark-end drain headroom of the load and follower at ff and sf, 85 C

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname [file dirname $here]]]
set runs [file join $root build runs review5]
set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set models [file join $pdk sky130A libs.tech combined]
set temperature 85
set corners {ff sf}
set thermal [expr {1.380649e-23 * ($temperature + 273.15) / 1.602176634e-19}]

# One folder per run, with its own corner and parameters
proc simulate {deck corner tag params} {
    global here runs models temperature
    set folder [file join $runs [expr {$tag eq "" ? "${deck}_$corner" : "${deck}_${corner}_$tag"}]]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $models spinit] [file join $folder .spiceinit]
    file copy [file join $here $deck.sp] $folder

    set out [open [file join $folder corner.spi] w]
    puts $out ".lib [file join $models sky130.lib.spice] $corner\n.temp $temperature"
    close $out
    set out [open [file join $folder params.spi] w]
    puts $out [expr {$params eq "" ? "* none" : ".param $params"}]
    close $out

    set log [file join $folder $deck.log]
    if {[catch {exec sh -c "cd '$folder' && ngspice -b $deck.sp > $deck.log 2>&1"} message]} {
        error "$folder: ngspice failed ($message)"
    }
    set in [open $log]
    set text [read $in]
    close $in
    set results {}
    foreach line [split $text \n] {
        if {[regexp -nocase {error} $line]} {
            error "$folder: $line"
        }
        if {[lindex $line 0] eq "result"} {
            foreach value [lrange $line 2 end] {
                if {![string is double -strict $value]} {
                    error "$folder: not a number in '$line'"
                }
            }
            dict lappend results [lindex $line 1] [lrange $line 2 end]
        }
    }
    if {![dict size $results]} {
        error "$folder: no results"
    }
    return $results
}

proc value {results key} {
    if {![dict exists $results $key]} {
        error "missing $key"
    }
    return [lindex [dict get $results $key] 0 0]
}

# Linear interpolation in a list of {x y} pairs
proc interpolate {pairs x} {
    set previous {}
    foreach pair $pairs {
        if {$previous ne "" && [lindex $pair 0] >= $x} {
            lassign $previous x0 y0
            lassign $pair x1 y1
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
        }
        set previous $pair
    }
    error "$x is outside the sweep"
}

proc gap {} {
    global summary
    puts ""
    lappend summary ""
}

proc row {args} {
    global summary
    set line [join $args " | "]
    puts "| $line |"
    lappend summary "| $line |"
}

set summary {}

# Load alone at 50 pA
row corner "VDS1 (V)" "VSB1 (V)" "gds1/ID x UT" "gms1/ID x UT"
foreach corner $corners {
    set r [simulate m1_op $corner "" ""]
    set id [value $r id]
    row $corner [format %.4f [value $r vds]] [format %.4f [value $r vsb]] \
        [format %.4f [expr {[value $r gds] / $id * $thermal}]] \
        [format %.3f [expr {[value $r gms] / $id * $thermal}]]
}
gap

# Load gds/ID against VDS at fixed VGS and VSB
row corner "VGS = VDS at 50 pA (V)" "VSB (V)" "gds/ID x UT at 0.08 V" "0.11 V" "0.15 V" "0.2 V" "0.3 V" "0.5 V" "ideal at 0.11 V" "ideal at 0.2 V"
foreach corner $corners {
    set r [simulate m1_gds $corner "" ""]
    set pairs {}
    foreach point [dict get $r sweep] {
        lassign $point vds id ratio
        lappend pairs [list $vds [expr {$ratio * $thermal}]]
    }
    set cells {}
    foreach vds {0.08 0.11 0.15 0.2 0.3 0.5} {
        lappend cells [format %.4f [interpolate $pairs $vds]]
    }
    set ideal {}
    foreach vds {0.11 0.2} {
        set x [expr {exp(-$vds / $thermal)}]
        lappend ideal [format %.4f [expr {$x / (1 - $x)}]]
    }
    row $corner [format %.4f [value $r vgs]] [format %.4f [value $r vsb]] {*}$cells {*}$ideal
}
gap

# Load and follower on the dc grid, W 16 and W 32, without and with the junctions on PD
row corner M1 "PD junctions" "VDS1 at 50 pA (V)" "VDS2 at 50 pA (V)" "A at 50 pA" "A at 5 nA" \
    "PD dev k 0-1 (%)" "out slope k 0-1 (mV/dec)" "out slope_mid (mV/dec)" "out dev k 0-1 (%)" \
    "out slope_dev (%)" "at k" "dark current at 50 pA (pA)"
foreach corner $corners {
    foreach width {16 32} {
        foreach junctions {0 1} {
            set tag w${width}_[expr {$junctions ? "junctions" : "bare"}]
            set r [simulate follower $corner $tag "w1=$width junctions=$junctions"]
            set grid {}
            foreach point [dict get $r grid] {
                lassign $point k current pd fs vds1 vds2 gm2 gmb2 gds2 id1
                dict set grid [expr {int($k)}] [dict create current $current pd $pd fs $fs \
                    vds1 $vds1 vds2 $vds2 gain [expr {$gm2 / ($gm2 + $gmb2 + $gds2)}] id1 $id1]
            }
            if {[dict size $grid] != 21} {
                error "follower $corner $tag: [dict size $grid] grid points"
            }
            set at {apply {{grid k key} {dict get $grid $k $key}}}
            set mid [expr {-([{*}$at $grid 10 fs] - [{*}$at $grid 6 fs]) * 1000}]
            set worst 0
            set worst_k 0
            for {set k 0} {$k < 16} {incr k} {
                set slope [expr {-([{*}$at $grid [expr {$k + 1}] fs] - [{*}$at $grid $k fs]) * 4000}]
                set deviation [expr {($slope / $mid - 1) * 100}]
                if {$k == 0} {
                    set dark $deviation
                    set dark_slope $slope
                }
                if {abs($deviation) > abs($worst)} {
                    set worst $deviation
                    set worst_k "$k-[expr {$k + 1}]"
                }
            }
            set pd_slope [expr {-([{*}$at $grid 1 pd] - [{*}$at $grid 0 pd]) * 4000}]
            set pd_mid [expr {-([{*}$at $grid 10 pd] - [{*}$at $grid 6 pd]) * 1000}]
            set leak [expr {([{*}$at $grid 0 id1] - [{*}$at $grid 0 current]) * 1e12}]
            row $corner "W $width" [expr {$junctions ? "D1 and M1 source" : "none"}] \
                [format %.4f [{*}$at $grid 0 vds1]] [format %.4f [{*}$at $grid 0 vds2]] \
                [format %.4f [{*}$at $grid 0 gain]] [format %.4f [{*}$at $grid 8 gain]] \
                [format %+.2f [expr {($pd_slope / $pd_mid - 1) * 100}]] [format %.2f $dark_slope] [format %.2f $mid] \
                [format %+.2f $dark] [format %+.2f $worst] $worst_k [format %.2f $leak]
        }
    }
}

set out [open [file join $runs summary.md] w]
puts $out [join $summary \n]
close $out
