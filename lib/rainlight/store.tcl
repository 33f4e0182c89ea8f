# The table store: every characterisation run in one SQLite database, read a node at a time

package require sqlite3
package require rainlight::grid

namespace eval ::rainlight::store {
    namespace export fragment merge open sweep node mismatch junction bins

    # Lengths are counts of the 5 nm grid, voltages whole microvolts and temperatures whole
    # degrees, so that every key compares exactly. A node's sweep along VGS is a blob of
    # little-endian 32-bit floats, one value for each VGS of its device's sweep.
    variable schema {
        CREATE TABLE sweeps(device TEXT, process TEXT, temperature INTEGER, vgs BLOB,
            PRIMARY KEY(device, process, temperature)) WITHOUT ROWID;
        CREATE TABLE nodes(device TEXT, process TEXT, temperature INTEGER,
            w INTEGER, l INTEGER, vds INTEGER, vsb INTEGER,
            id_wl BLOB, gm_id BLOB, gms_id BLOB, gmb_id BLOB, gds_id BLOB,
            UNIQUE(device, process, temperature, w, l, vds, vsb));
        CREATE TABLE mismatch(device TEXT, process TEXT, temperature INTEGER,
            w INTEGER, l INTEGER, vds INTEGER, vsb INTEGER, density REAL,
            vgs REAL, sigma_vgs REAL, sigma_area REAL,
            PRIMARY KEY(device, process, temperature, w, l, vds, vsb, density)) WITHOUT ROWID;
        CREATE TABLE junctions(device TEXT, process TEXT, temperature INTEGER, vr INTEGER,
            leak_area REAL, leak_perimeter REAL, leak_width REAL,
            g_area REAL, g_perimeter REAL, g_width REAL,
            cap_area REAL, cap_perimeter REAL, cap_width REAL,
            PRIMARY KEY(device, process, temperature, vr)) WITHOUT ROWID;
        CREATE TABLE bins(device TEXT, card TEXT, lmin INTEGER, lmax INTEGER, wmin INTEGER, wmax INTEGER,
            PRIMARY KEY(device, card)) WITHOUT ROWID;
    }
    variable ratios {id_wl gm_id gms_id gmb_id gds_id}
    variable junction_columns {leak_area leak_perimeter leak_width g_area g_perimeter g_width
                               cap_area cap_perimeter cap_width}
    variable handles {}
    variable serial 0
}

proc ::rainlight::store::microvolts {volts} {
    expr {int(round($volts * 1e6))}
}

proc ::rainlight::store::volts {microvolts} {
    format %.10g [expr {$microvolts / 1e6}]
}

proc ::rainlight::store::corner {process temperature} {
    return ${process}_[string map {- m} $temperature]
}

# A new database beside path, with the schema; `finish` renames it into place, so a run that
# fails leaves no store or fragment behind
proc ::rainlight::store::create {path} {
    variable schema
    variable serial
    file mkdir [file dirname $path]
    file delete -force $path.new
    set command ::rainlight::store::db[incr serial]
    sqlite3 $command $path.new
    $command eval $schema
    return $command
}

proc ::rainlight::store::finish {command path} {
    $command close
    file rename -force $path.new $path
    return $path
}

# One run's tables, written by that run alone so that runs never share a database
proc ::rainlight::store::fragment {path script} {
    set command [create $path]
    if {[catch {$command transaction {uplevel 1 [list {*}$script $command]}} message options]} {
        catch {$command close}
        file delete -force $path.new
        return -options $options $message
    }
    finish $command $path
}

proc ::rainlight::store::floats {values} {
    binary format r* $values
}

# Every fragment into one store, each table checked whole before it is taken
proc ::rainlight::store::merge {target fragments bins} {
    set command [create $target]
    try {
        foreach path $fragments {
            if {![file readable $path]} {
                error "$path: table not found (make tables builds it)"
            }
            $command eval {ATTACH DATABASE $path AS part}
            try {
                $command transaction {
                    foreach table {sweeps nodes mismatch junctions} {
                        if {[catch {$command eval "INSERT INTO main.$table SELECT * FROM part.$table"} message]} {
                            error "$path: $message"
                        }
                    }
                }
                set count [$command onecolumn {
                    SELECT (SELECT count(*) FROM part.nodes) + (SELECT count(*) FROM part.mismatch)
                         + (SELECT count(*) FROM part.junctions)}]
                if {$count == 0} {
                    error "$path: the table has no rows"
                }
            } finally {
                $command eval {DETACH DATABASE part}
            }
        }
        $command transaction {
            dict for {device cards} $bins {
                foreach card $cards {
                    dict with card {
                        $command eval {INSERT INTO bins VALUES($device, $name, $lmin, $lmax, $wmin, $wmax)}
                    }
                }
            }
        }
        check_grids $command $target
    } on error {message options} {
        catch {$command close}
        file delete -force $target.new
        return -options $options $message
    }
    finish $command $target
}

# Every transistor table must hold the full grid of its axes, with a sweep of the right length
proc ::rainlight::store::check_grids {command path} {
    variable ratios
    $command eval {SELECT device, process, temperature, count(*) AS count,
            count(DISTINCT w) * count(DISTINCT l) * count(DISTINCT vds) * count(DISTINCT vsb) AS full
            FROM nodes GROUP BY device, process, temperature} row {
        set table "$row(device) at [corner $row(process) $row(temperature)]"
        if {$row(count) != $row(full)} {
            error "$path: $table holds $row(count) grid nodes of W, L, VDS and VSB, not the full $row(full)"
        }
        set length [$command onecolumn {SELECT length(vgs) FROM sweeps
            WHERE device = $row(device) AND process = $row(process) AND temperature = $row(temperature)}]
        if {$length eq ""} {
            error "$path: $table has no VGS sweep"
        }
        foreach ratio $ratios {
            set wrong [$command onecolumn "SELECT count(*) FROM nodes WHERE device = :row(device)
                AND process = :row(process) AND temperature = :row(temperature) AND length($ratio) != :length"]
            if {$wrong} {
                error "$path: $table has $wrong nodes whose $ratio sweep is not as long as VGS's"
            }
        }
    }
}

# Read access, one handle a store
proc ::rainlight::store::open {path} {
    variable handles
    variable serial
    if {[dict exists $handles $path]} {
        return [dict get $handles $path]
    }
    if {![file readable $path]} {
        error "$path: table store not found (make tables builds it)"
    }
    set command ::rainlight::store::db[incr serial]
    sqlite3 $command $path -readonly 1
    if {[catch {$command eval {SELECT count(*) FROM nodes}} message]} {
        $command close
        error "$path: not a table store ($message)"
    }
    dict set handles $path $command
    return $command
}

proc ::rainlight::store::close_all {} {
    variable handles
    dict for {path command} $handles {
        $command close
    }
    set handles {}
}

proc ::rainlight::store::scan_floats {blob where} {
    if {[string length $blob] % 4 != 0 || [binary scan $blob r* values] != 1} {
        error "$where is garbled"
    }

    # A sum refuses NaN and carries infinity, so one C-level pass finds both
    if {[catch {tcl::mathop::+ 0.0 {*}$values} sum] || abs($sum) == Inf} {
        foreach value $values {
            if {!($value == $value) || abs($value) == Inf} {
                error "$where holds '$value'"
            }
        }
    }
    return $values
}

# The VGS sweep of a transistor table and its axes (grid counts and microvolts, ascending)
proc ::rainlight::store::sweep {path device process temperature} {
    set command [open $path]
    set where "$path: $device at [corner $process $temperature]"
    set blob [$command onecolumn {SELECT vgs FROM sweeps
        WHERE device = $device AND process = $process AND temperature = $temperature}]
    if {$blob eq ""} {
        error "$path: no table of $device at [corner $process $temperature] (make tables builds it)"
    }
    set result [dict create vgs [scan_floats $blob "$where, VGS sweep"]]
    foreach axis {w l vds vsb} {
        dict set result $axis [$command eval "SELECT DISTINCT $axis FROM nodes
            WHERE device = :device AND process = :process AND temperature = :temperature ORDER BY $axis"]
    }
    return $result
}

# One node: the lists id_wl, gm_id, gms_id, gmb_id and gds_id along the VGS sweep
proc ::rainlight::store::node {path device process temperature w l vds vsb} {
    variable ratios
    set command [open $path]
    set where "$path: $device at [corner $process $temperature], node W [rainlight::grid::um $w] um,\
        L [rainlight::grid::um $l] um, VDS [volts $vds] V, VSB [volts $vsb] V"
    set found 0
    $command eval {SELECT id_wl, gm_id, gms_id, gmb_id, gds_id FROM nodes
        WHERE device = $device AND process = $process AND temperature = $temperature
        AND w = $w AND l = $l AND vds = $vds AND vsb = $vsb} row {
        set found 1
    }
    if {!$found} {
        error "$where is not in the store"
    }
    set result {}
    foreach ratio $ratios {
        dict set result $ratio [scan_floats $row($ratio) "$where, $ratio"]
    }
    return $result
}

# The mismatch table of a transistor: its axes and sigma_area at every key "w l vds vsb density"
proc ::rainlight::store::mismatch {path device process temperature} {
    set command [open $path]
    set where "$path: mismatch of $device at [corner $process $temperature]"
    set result [dict create]
    set values {}
    $command eval {SELECT w, l, vds, vsb, density, sigma_area FROM mismatch
        WHERE device = $device AND process = $process AND temperature = $temperature} row {
        foreach name {w l vds vsb density sigma_area} {
            if {![string is double -strict $row($name)]} {
                error "$where: '$row($name)' in column $name is not a number"
            }
        }
        if {!($row(sigma_area) > 0)} {
            error "$where: sigma at W [rainlight::grid::um $row(w)] um, L [rainlight::grid::um $row(l)] um,\
                VDS [volts $row(vds)] V, VSB [volts $row(vsb)] V and $row(density) A a square is\
                '$row(sigma_area)', not positive"
        }
        dict set values [list $row(w) $row(l) $row(vds) $row(vsb) $row(density)] $row(sigma_area)
    }
    if {![dict size $values]} {
        error "$path: no mismatch table of $device at [corner $process $temperature] (make tables builds it)"
    }
    dict set result sigma_area $values
    return $result
}

# A junction table as a dict of columns along the reverse bias vr (V, ascending)
proc ::rainlight::store::junction {path device process temperature} {
    variable junction_columns
    set command [open $path]
    set where "$path: junction $device at [corner $process $temperature]"
    set result [dict create vr {}]
    foreach name $junction_columns {
        dict set result $name {}
    }
    $command eval {SELECT * FROM junctions
        WHERE device = $device AND process = $process AND temperature = $temperature ORDER BY vr} row {
        dict lappend result vr [volts $row(vr)]
        foreach name $junction_columns {
            if {![string is double -strict $row($name)]} {
                error "$where: '$row($name)' in column $name at [volts $row(vr)] V is not a number"
            }
            dict lappend result $name $row($name)
        }
    }
    if {![llength [dict get $result vr]]} {
        error "$path: no junction table of $device at [corner $process $temperature] (make tables builds it)"
    }
    return $result
}

# The model bins of a device as the store recorded them from the kit's cards
proc ::rainlight::store::bins {path device} {
    set command [open $path]
    set result {}
    $command eval {SELECT card, lmin, lmax, wmin, wmax FROM bins WHERE device = $device ORDER BY card} row {
        lappend result [dict create name $row(card) lmin $row(lmin) lmax $row(lmax) wmin $row(wmin) wmax $row(wmax)]
    }
    if {![llength $result]} {
        error "$path: no model bins of $device"
    }
    return $result
}

package provide rainlight::store 0.1
