# Plots of the characterisation tables, drawn by gnuplot

package require rainlight::tables
package require rainlight::predict

namespace eval ::rainlight::plot {
    namespace export gmid
}

# gm/ID against ID/(W/L) in saturation (VDS 0.6 V, VSB 0) for every transistor and length
proc ::rainlight::plot::gmid {process temperature output runs} {
    rainlight::tables::check_corner $process $temperature
    set folder [file join $runs gmid_[rainlight::tables::corner_name $process $temperature]]
    file delete -force $folder
    file mkdir $folder

    set script "set terminal pngcairo noenhanced size 1200,900 font ',10'\nset output '[file normalize $output]'\n"
    append script "set multiplot layout 2,2 title 'gm/ID against current density at $process, $temperature C,\
        VDS 0.6 V, VSB 0 (rainlight plot-gmid)'\n"
    append script "set logscale x\nset format x '1e%L'\nset grid\nset key top right\n"
    append script "set xlabel 'ID/(W/L) (A)'\nset ylabel 'gm/ID (1/V)'\nset xrange \[1e-14:1e-4\]\nset yrange \[0:45\]\n"
    foreach device [dict keys $::rainlight::tables::devices] {
        set table [rainlight::predict::table $device $process $temperature]
        # The width nearest 4 um a finger
        set widths [dict get $table w]
        set h 0
        foreach width $widths index [lsearch -all $widths *] {
            if {abs(log($width / 4.0)) < abs(log([lindex $widths $h] / 4.0))} {
                set h $index
            }
        }
        set j [lsearch -real [dict get $table vds] 0.6]
        set k [lsearch -real [dict get $table vsb] 0]
        if {$j < 0 || $k < 0} {
            error "$device at $process, $temperature C: no node at VDS 0.6 V and VSB 0"
        }
        set curves {}
        set i 0
        foreach length [dict get $table l] {
            set node [rainlight::store::node [rainlight::predict::store_path] $device $process $temperature \
                [lindex [dict get $table w_counts] $h] [lindex [dict get $table l_counts] $i] \
                [lindex [dict get $table vds_keys] $j] [lindex [dict get $table vsb_keys] $k]]
            set data [file join $folder $device-$i.dat]
            set channel [open $data w]
            foreach density [dict get $node id_wl] ratio [dict get $node gm_id] {
                if {$density > 0} {
                    puts $channel "$density $ratio"
                }
            }
            close $channel
            lappend curves "'$data' using 1:2 with lines title 'L $length'"
            incr i
        }
        append script "set title '$device (W [lindex $widths $h] um a finger)'\nplot [join $curves {, }]\n"
    }
    append script "unset multiplot\n"
    set path [file join $folder gmid.gp]
    set channel [open $path w]
    puts -nonewline $channel $script
    close $channel
    exec gnuplot $path 2>@1
    return $output
}

package provide rainlight::plot 0.1
