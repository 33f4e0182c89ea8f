# Made-up tables for the reader and predictor tests, written by these procs at test time.
# Every law is linear in the predictor's coordinates (1/W, ln L, ln VDS, VSB and ln of the
# current density), so interpolation must give it back exactly.

package require rainlight::tables
package require rainlight::store
package require rainlight::grid

namespace eval ::synthetic {
    variable widths {1 4}
    variable lengths {0.5 0.9}
    variable drains {0.01 0.1 0.5}
    variable sources {0 0.5 1}
    variable gates {-0.4 -0.3 -0.2 -0.1 0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8}
    variable slope 0.035
    variable densities {1e-12 1e-9 1e-6}
    variable biases {0.5 1.0}
}

# VGS at 1 nA a square
proc ::synthetic::v0 {w l vds vsb} {
    expr {0.1 + 0.08 / $w + 0.05 * log($l) + 0.2 * $vsb + 0.01 * log($vds)}
}

proc ::synthetic::ratio {scale w l vds vsb} {
    expr {$scale * exp(0.1 / $w - 0.05 * log($l) + 0.02 * log($vds) - 0.1 * $vsb)}
}

# The four ratios gm/ID, gms/ID, gmb/ID and gds/ID
proc ::synthetic::ratios {w l vds vsb} {
    list [ratio 27 $w $l $vds $vsb] [ratio 36 $w $l $vds $vsb] [ratio 6 $w $l $vds $vsb] [ratio 1.5 $w $l $vds $vsb]
}

proc ::synthetic::density {vgs w l vds vsb} {
    variable slope
    expr {1e-9 * exp(($vgs - [v0 $w $l $vds $vsb]) / $slope)}
}

proc ::synthetic::vgs_at {density w l vds vsb} {
    variable slope
    expr {[v0 $w $l $vds $vsb] + $slope * log($density / 1e-9)}
}

proc ::synthetic::sigma_area {w l density} {
    expr {exp(-4.6 + 0.2 / $w + 0.1 * log($l) + 0.01 * log($density))}
}

proc ::synthetic::junction_part {scale vr} {
    expr {$scale * exp(0.2 * $vr)}
}

# One bin over every size, so that made-up tables blend all their nodes
proc ::synthetic::open_bins {} {
    list [dict create name synthetic.1 lmin 1 lmax 1000000000000 wmin 1 wmax 1000000000000]
}

# A transistor table and its mismatch table as fragments under folder/device. shift is added to
# VGS for every node of W at least shift_from (um), to stand for a model bin that does not join.
proc ::synthetic::write {folder device process temperature {shift 0} {shift_from 1e9}} {
    variable widths
    variable lengths
    variable drains
    variable sources
    variable gates
    variable densities
    set table [rainlight::tables::table_path $folder $device $process $temperature]
    rainlight::store::fragment $table [list apply {{device process temperature shift shift_from command} {
        set gates $::synthetic::gates
        set floats [rainlight::store::floats $gates]
        $command eval {INSERT INTO sweeps VALUES($device, $process, $temperature, @floats)}
        foreach w $::synthetic::widths {
            foreach l $::synthetic::lengths {
                foreach vds $::synthetic::drains {
                    foreach vsb $::synthetic::sources {
                        set offset [expr {$w >= $shift_from ? $shift : 0}]
                        set densities [lmap vgs $gates {::synthetic::density [expr {$vgs - $offset}] $w $l $vds $vsb}]
                        lassign [::synthetic::ratios $w $l $vds $vsb] gm gms gmb gds
                        set lists {}
                        foreach ratio [list $gm $gms $gmb $gds] {
                            lappend lists [rainlight::store::floats [lrepeat [llength $gates] $ratio]]
                        }
                        lassign $lists gm gms gmb gds
                        set id [rainlight::store::floats $densities]
                        set wc [rainlight::grid::count $w]
                        set lc [rainlight::grid::count $l]
                        set vdsc [rainlight::store::microvolts $vds]
                        set vsbc [rainlight::store::microvolts $vsb]
                        $command eval {INSERT INTO nodes VALUES($device, $process, $temperature, $wc, $lc,
                            $vdsc, $vsbc, @id, @gm, @gms, @gmb, @gds)}
                    }
                }
            }
        }
    }} $device $process $temperature $shift $shift_from]

    set saturation [rainlight::store::microvolts $rainlight::tables::mismatch_vds]
    rainlight::store::fragment [rainlight::tables::table_path $folder $device $process $temperature mismatch] \
        [list apply {{device process temperature saturation command} {
        foreach w $::synthetic::widths {
            foreach l $::synthetic::lengths {
                foreach density $::synthetic::densities {
                    set area [::synthetic::sigma_area $w $l $density]
                    set sigma [expr {$area / sqrt($w * $l)}]
                    set wc [rainlight::grid::count $w]
                    set lc [rainlight::grid::count $l]
                    $command eval {INSERT INTO mismatch VALUES($device, $process, $temperature, $wc, $lc,
                        $saturation, 0, $density, 0.3, $sigma, $area)}
                }
            }
        }
    }} $device $process $temperature $saturation]
    return $table
}

# A junction table: leakage, conductance and capacitance per um2, per um and per um of gate width
proc ::synthetic::write_junction {folder device process temperature} {
    set path [rainlight::tables::table_path $folder $device $process $temperature]
    rainlight::store::fragment $path [list apply {{device process temperature command} {
        foreach vr $::synthetic::biases {
            set row [list [rainlight::store::microvolts $vr]]
            foreach scale {4e-13 3e-13 2e-13 1e-16 2e-16 5e-17 1e-15 4e-17 3e-17} {
                lappend row [::synthetic::junction_part $scale $vr]
            }
            lassign $row vrc la lp lw ga gp gw ca cp cw
            $command eval {INSERT INTO junctions VALUES($device, $process, $temperature, $vrc,
                $la, $lp, $lw, $ga, $gp, $gw, $ca, $cp, $cw)}
        }
    }} $device $process $temperature]
    return $path
}

# The store of folder from the given fragments, each device with one open bin unless bins names
# its own
proc ::synthetic::store {folder fragments {bins {}}} {
    foreach device [dict keys $rainlight::tables::devices] {
        if {![dict exists $bins $device]} {
            dict set bins $device [open_bins]
        }
    }
    rainlight::store::merge [rainlight::tables::store_path $folder] $fragments $bins
}
