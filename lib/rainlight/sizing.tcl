# Reader of the sizing record (design/pixel.sizing)

package require rainlight::grid

namespace eval ::rainlight::sizing {
    namespace export read schema

    variable schema {
        m1     {w l nf}
        m2     {w l nf}
        m3     {w l nf}
        m4     {w l nf}
        d1     {area perimeter}
        column {current_na cap_pf}
    }
}

proc ::rainlight::sizing::schema {} {
    variable schema
    return $schema
}

# Comment lines start with '#'. Everything else must form a Tcl dict of the
# schema's shape, with a positive number for every value (finger counts whole).
# The text of a record without its comment lines, which must form a Tcl dict
proc ::rainlight::sizing::body {text source} {
    set body {}
    foreach line [split $text \n] {
        if {[regexp {^\s*#} $line]} continue
        append body $line \n
    }
    if {[catch {dict size $body}]} {
        error "$source: not a Tcl dict of keys and values"
    }
    return $body
}

proc ::rainlight::sizing::parse {text {source sizing}} {
    variable schema

    set body [body $text $source]

    foreach key [dict keys $body] {
        if {![dict exists $schema $key]} {
            error "$source: unknown key $key"
        }
    }

    set record {}
    dict for {group fields} $schema {
        if {![dict exists $body $group]} {
            error "$source: missing key $group"
        }
        set entry [dict get $body $group]
        if {[catch {dict size $entry}]} {
            error "$source: key $group is not a dict of values"
        }
        foreach field [dict keys $entry] {
            if {$field ni $fields} {
                error "$source: unknown key $group.$field"
            }
        }
        foreach field $fields {
            if {![dict exists $entry $field]} {
                error "$source: missing key $group.$field"
            }
            set value [dict get $entry $field]
            if {![string is double -strict $value] || [string match -nocase *n* $value]
                    || !($value > 0) || $value == Inf} {
                error "$source: key $group.$field must be a positive number, not '$value'"
            }
            if {$field eq "nf" && ![string is integer -strict $value]} {
                error "$source: key $group.$field must be a whole number, not '$value'"
            }
            if {$field in {w l} && [catch {rainlight::grid::count $value}]} {
                error "$source: key $group.$field must lie on the 5 nm grid, not '$value'"
            }
            dict set record $group $field $value
        }
    }
    return $record
}

proc ::rainlight::sizing::read {path} {
    if {![file readable $path]} {
        error "$path: sizing record not found"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    return [parse $text $path]
}

package provide rainlight::sizing 0.1
