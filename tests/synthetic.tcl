# Made-up tables for the reader and predictor tests, written by these procs at test time.
# Every law is linear in the predictor's coordinates (1/W, ln L, ln VDS, VSB and ln of the
# current density), so interpolation must give it back exactly.

package require rainlight::tables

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

# A transistor table and its mismatch table under folder/device
proc ::synthetic::write {folder device process temperature} {
    variable widths
    variable lengths
    variable drains
    variable sources
    variable gates
    variable densities
    set rows {}
    foreach w $widths {
        foreach l $lengths {
            foreach vds $drains {
                foreach vsb $sources {
                    foreach vgs $gates {
                        lappend rows [list $w $l $vds $vsb $vgs [density $vgs $w $l $vds $vsb] {*}[ratios $w $l $vds $vsb]]
                    }
                }
            }
        }
    }
    set table [rainlight::tables::table_path $folder $device $process $temperature]
    write_exact $table $rainlight::tables::table_columns $rows

    set rows {}
    foreach w $widths {
        foreach l $lengths {
            foreach density $densities {
                lappend rows [list $w $l $density 0.3 [expr {[sigma_area $w $l $density] / sqrt($w * $l)}] \
                    [sigma_area $w $l $density]]
            }
        }
    }
    write_exact [rainlight::tables::table_path $folder $device $process $temperature mismatch] \
        $rainlight::tables::mismatch_columns $rows
    return $table
}

proc ::synthetic::write_junction {folder device process temperature} {
    variable biases
    set rows {}
    foreach vr $biases {
        set row [list $vr]
        foreach scale {4e-13 3e-13 1e-16 2e-16 1e-15 4e-17} {
            lappend row [junction_part $scale $vr]
        }
        lappend rows $row
    }
    set path [rainlight::tables::table_path $folder $device $process $temperature]
    write_exact $path $rainlight::tables::junction_columns $rows
    return $path
}

# Fifteen digits, so that the laws come back to rounding and the axes keep their short spelling
proc ::synthetic::write_exact {path columns rows} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $columns ,]
    foreach row $rows {
        set cells {}
        foreach value $row {
            lappend cells [format %.15g $value]
        }
        puts $channel [join $cells ,]
    }
    close $channel
    return $path
}

# A copy of a CSV with its lines changed by a command prefix given the list of lines
proc ::synthetic::edit {path target command} {
    set channel [open $path]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    set channel [open $target w]
    puts $channel [join [{*}$command $lines] \n]
    close $channel
    return $target
}
