# Reader of the corners and rows of signoff's TOML configuration

namespace eval ::rainlight::spec {
    namespace export read row corner limit

    # Names that signoff documents for the analog kind
    variable top_keys {include kind kit name patience}
    variable tables {library spice vars limits}
    variable arrays {cell bench fault goal rebuilt corner spec}
    variable entry_keys {
        corner {cap hbt lib name params process res temp vdd}
        spec {about at cell corners figure max min name out_of_reach reason samples statistic stretch unit}
    }
    variable required {
        corner {name process vdd temp}
        spec {name figure}
    }
    variable types {
        name string process string figure string unit string about string reason string
        statistic string cell string lib string res string cap string hbt string
        vdd number temp number min number max number
        samples count stretch boolean corners strings
        at table params table out_of_reach array
    }
    variable choices {
        process {tt ss ff sf fs}
        statistic {mean sigma sigma/mean 3sigma}
    }

    # Files read so far, and the scanner's state for the file at hand
    variable visited {}
    variable text {}
    variable cursor 0
    variable line 1
    variable source {}
}

# Scanner

proc ::rainlight::spec::Fail {at message} {
    variable source
    error "$source: line $at: $message" {} [list RAINLIGHT SPEC]
}

proc ::rainlight::spec::Peek {{ahead 0}} {
    variable text
    variable cursor
    return [string index $text [expr {$cursor + $ahead}]]
}

proc ::rainlight::spec::AtEnd {} {
    variable text
    variable cursor
    return [expr {$cursor >= [string length $text]}]
}

proc ::rainlight::spec::Match {pattern} {
    variable text
    variable cursor
    if {![regexp -start $cursor -indices "\\A(?:$pattern)" $text span]} {
        return {}
    }
    set found [string range $text {*}$span]
    set cursor [expr {[lindex $span 1] + 1}]
    return $found
}

proc ::rainlight::spec::RestOfLine {} {
    variable text
    variable cursor
    set end [string first \n $text $cursor]
    if {$end < 0} {
        set end [string length $text]
    }
    return [string trimright [string range $text $cursor [expr {$end - 1}]] \r]
}

# A key or a header on a later line means an array was left open
proc ::rainlight::spec::Statement {} {
    set header {\[\[?[ \t]*[A-Za-z0-9_.-]+[ \t]*\]\]?[ \t]*(?:#.*)?}
    return [regexp "^(?:\[A-Za-z0-9_-\]+\[ \t\]*=|$header\$)" [RestOfLine]]
}

proc ::rainlight::spec::SkipSpace {} {
    Match {[ \t]*}
}

# Spaces, comments and line ends, as between array elements
proc ::rainlight::spec::SkipBlank {} {
    variable line
    while 1 {
        SkipSpace
        Match {#[^\n]*}
        if {[Match {\r?\n}] eq ""} {
            return
        }
        incr line
    }
}

# After a header or a value only a comment may follow on the line
proc ::rainlight::spec::EndOfLine {} {
    variable line
    SkipSpace
    Match {#[^\n]*}
    if {[AtEnd]} {
        return 1
    }
    if {[Match {\r?\n}] ne ""} {
        incr line
        return 1
    }
    return 0
}

# Values

# A value comes back tagged with its TOML type: string, integer, float,
# boolean, array (of tagged values) or table (a dict of tagged values).
proc ::rainlight::spec::Value {key at} {
    switch -- [Peek] {
        \" {
            if {[Peek 1] eq "\"" && [Peek 2] eq "\""} {
                Fail $at "key $key: multi-line strings are not read here"
            }
            return [list string [BasicString $key $at]]
        }
        ' {
            set found [Match {'[^'\n]*'}]
            if {$found eq ""} {
                Fail $at "key $key: unclosed string"
            }
            return [list string [string range $found 1 end-1]]
        }
        \[ {
            return [Array $key $at]
        }
        \{ {
            return [InlineTable $key $at]
        }
    }

    set token [Match {[0-9A-Za-z_+.:-]+}]
    if {$token eq ""} {
        set rest [RestOfLine]
        if {$rest eq "" || [string index $rest 0] eq "#"} {
            Fail $at "key $key has no value"
        }
        Fail $at "key $key: not a valid TOML value: $rest"
    }
    if {$token in {true false}} {
        return [list boolean $token]
    }
    set integer {[+-]?(?:0|[1-9](?:_?[0-9])*)}
    set fraction {\.[0-9](?:_?[0-9])*}
    set exponent {[eE][+-]?[0-9](?:_?[0-9])*}
    if {[regexp "^$integer\$" $token]} {
        return [list integer [string trimleft [string map {_ {}} $token] +]]
    }
    if {[regexp {^0(x[0-9A-Fa-f](_?[0-9A-Fa-f])*|o[0-7](_?[0-7])*|b[01](_?[01])*)$} $token]} {
        return [list integer [expr [string map {_ {}} $token]]]
    }
    if {[regexp "^$integer\(?:$fraction\)?\(?:$exponent\)?\$" $token] && [regexp {[.eE]} $token]} {
        return [list float [string trimleft [string map {_ {}} $token] +]]
    }
    if {[regexp {^([+-]?)(inf|nan)$} $token -> sign word]} {
        return [list float [expr {$sign eq "-" ? "-" : ""}][dict get {inf Inf nan NaN} $word]]
    }
    Fail $at "key $key: not a valid TOML value: $token"
}

proc ::rainlight::spec::BasicString {key at} {
    variable text
    variable cursor
    set escapes {b \b t \t n \n f \f r \r \" \" \\ \\}
    set value {}
    incr cursor
    while 1 {
        set char [Peek]
        if {$char eq "" || $char eq "\n"} {
            Fail $at "key $key: unclosed string"
        }
        incr cursor
        if {$char eq "\""} {
            return $value
        }
        if {$char ne "\\"} {
            append value $char
            continue
        }
        set code [Peek]
        if {[dict exists $escapes $code]} {
            append value [dict get $escapes $code]
            incr cursor
        } elseif {$code eq "u" && [set hex [Match {u[0-9A-Fa-f]{4}}]] ne ""} {
            append value [format %c 0x[string range $hex 1 end]]
        } elseif {$code eq "U" && [set hex [Match {U[0-9A-Fa-f]{8}}]] ne ""} {
            append value [format %c 0x[string range $hex 1 end]]
        } else {
            Fail $at "key $key: unknown escape \\$code in a string"
        }
    }
}

proc ::rainlight::spec::Array {key at} {
    variable cursor
    variable line
    set elements {}
    incr cursor
    while 1 {
        SkipBlank
        if {[AtEnd]} {
            Fail $at "key $key: unclosed array, the file ends inside it"
        }
        if {[Peek] eq "\]"} {
            incr cursor
            return [list array $elements]
        }
        if {$line != $at && [Statement]} {
            Fail $at "key $key: unclosed array, found '[RestOfLine]' on line $line"
        }
        lappend elements [Value $key $at]
        SkipBlank
        if {[Peek] eq ","} {
            incr cursor
            continue
        }
        if {[Peek] eq "\]"} {
            incr cursor
            return [list array $elements]
        }
        if {[AtEnd]} {
            Fail $at "key $key: unclosed array, the file ends inside it"
        }
        Fail $at "key $key: unclosed array, found '[RestOfLine]' on line $line"
    }
}

# Inline tables stay on one line, as TOML has them
proc ::rainlight::spec::InlineTable {key at} {
    variable cursor
    set members {}
    incr cursor
    SkipSpace
    if {[Peek] eq "\}"} {
        incr cursor
        return [list table $members]
    }
    while 1 {
        SkipSpace
        if {[Peek] in [list \n \r ""]} {
            Fail $at "key $key: unclosed inline table"
        }
        set member [Match {[A-Za-z0-9_-]+}]
        if {$member eq ""} {
            Fail $at "key $key: not a valid inline table: [RestOfLine]"
        }
        SkipSpace
        if {[Match =] eq ""} {
            Fail $at "key $key: no '=' after $member in the inline table"
        }
        SkipSpace
        if {[Peek] in [list \n \r ""]} {
            Fail $at "key $key.$member has no value"
        }
        if {[dict exists $members $member]} {
            Fail $at "key $key.$member given twice"
        }
        dict set members $member [Value $key.$member $at]
        SkipSpace
        switch -- [Peek] {
            , {
                incr cursor
            }
            \} {
                incr cursor
                return [list table $members]
            }
            \n - \r - {} {
                Fail $at "key $key: unclosed inline table"
            }
            default {
                Fail $at "key $key: not a valid inline table: [RestOfLine]"
            }
        }
    }
}

# Document

# Gives the file's tables in order, the top level first. Each block holds its
# kind (top, table, array), name, header line, values and the line of each key.
proc ::rainlight::spec::parse {content path} {
    variable text $content
    variable cursor 0
    variable line 1
    variable source $path

    set blocks [list [dict create kind top name {} line 1 values {} lines {}]]
    set headers {}
    while 1 {
        SkipBlank
        if {[AtEnd]} {
            break
        }
        set at $line
        set whole [RestOfLine]

        if {[Peek] eq "\["} {
            set form [expr {[Peek 1] eq "\[" ? "array" : "table"}]
            set header [Match {\[\[?[ \t]*[A-Za-z0-9_-]+(?:[ \t]*\.[ \t]*[A-Za-z0-9_-]+)*[ \t]*\]?\]}]
            set name [string map {" " {} \t {}} [string trim $header {[]}]]
            set closed [expr {$form eq "array" ? "\[\[$name\]\]" : "\[$name\]"}]
            if {$header eq "" || [string map {" " {} \t {}} $header] ne $closed} {
                Fail $at "not a table header: $whole"
            }
            if {![EndOfLine]} {
                Fail $at "text after the header $closed: [RestOfLine]"
            }
            if {[dict exists $headers $name]} {
                if {$form eq "table" || [dict get $headers $name] eq "table"} {
                    Fail $at "table $name is defined twice"
                }
            }
            dict set headers $name $form
            lappend blocks [dict create kind $form name $name line $at values {} lines {}]
            continue
        }

        set key [Match {[A-Za-z0-9_-]+}]
        if {$key eq ""} {
            Fail $at "not a key, a table header or a comment: $whole"
        }
        SkipSpace
        if {[Match =] eq ""} {
            Fail $at "key $key: not 'key = value': $whole"
        }
        SkipSpace
        set block [lindex $blocks end]
        if {[dict exists $block values $key]} {
            set table [expr {[dict get $block kind] eq "top" ? "the top level" : "\[[dict get $block name]\]"}]
            Fail $at "key $key given twice in $table"
        }

        set start [RestOfLine]
        set value [Value $key $at]
        if {![EndOfLine]} {
            if {$line == $at} {
                Fail $at "key $key: not a valid TOML value: [string trimright [regsub {[ \t]+#.*} $start {}]]"
            }
            Fail $at "key $key: text after the value on line $line: [RestOfLine]"
        }
        dict set block values $key $value
        dict set block lines $key $at
        lset blocks end $block
    }
    return $blocks
}

# Entries

proc ::rainlight::spec::Describe {value} {
    lassign $value type payload
    switch -- $type {
        string {return "the string \"$payload\""}
        integer - float {return "the number $payload"}
        boolean {return $payload}
        array {return "an array"}
        table {return "an inline table"}
    }
}

# Tags come off; arrays become lists and inline tables dicts
proc ::rainlight::spec::Plain {value} {
    lassign $value type payload
    switch -- $type {
        array {
            return [lmap element $payload {Plain $element}]
        }
        table {
            set result {}
            dict for {key member} $payload {
                dict set result $key [Plain $member]
            }
            return $result
        }
        default {
            return $payload
        }
    }
}

proc ::rainlight::spec::Check {label key value at} {
    variable types
    lassign $value type payload
    set wanted [dict get $types $key]
    switch -- $wanted {
        string {
            set good [expr {$type eq "string"}]
            set words "a string"
        }
        number {
            set good [expr {$type in {integer float} && $payload ni {Inf -Inf NaN -NaN}}]
            set words "a finite number"
        }
        count {
            set good [expr {$type eq "integer" && $payload > 0}]
            set words "a positive whole number"
        }
        boolean {
            set good [expr {$type eq "boolean"}]
            set words "true or false"
        }
        strings {
            set good [expr {$type eq "array" && [lsearch -exact -index 0 -not $payload string] < 0}]
            set words "an array of strings"
        }
        table {
            set good [expr {$type eq "table"}]
            set words "an inline table"
        }
        array {
            set good [expr {$type eq "array"}]
            set words "an array"
        }
    }
    if {!$good} {
        Fail $at "$label: key $key must be $words, not [Describe $value]"
    }
    return [Plain $value]
}

proc ::rainlight::spec::Entry {kind index block} {
    variable source
    variable entry_keys
    variable required
    variable choices

    set values [dict get $block values]
    set lines [dict get $block lines]
    set label "$kind\[$index\]"
    if {[dict exists $values name] && [lindex [dict get $values name] 0] eq "string"} {
        set label "$kind [lindex [dict get $values name] 1]"
    }

    dict for {key value} $values {
        if {$key ni [dict get $entry_keys $kind]} {
            Fail [dict get $lines $key] "$label: unknown key $key"
        }
    }

    set entry {}
    dict for {key value} $values {
        dict set entry $key [Check $label $key $value [dict get $lines $key]]
    }

    foreach key [dict get $required $kind] {
        if {![dict exists $entry $key]} {
            Fail [dict get $block line] "$label: missing key $key"
        }
    }

    dict for {key allowed} $choices {
        if {[dict exists $entry $key] && [dict get $entry $key] ni $allowed} {
            Fail [dict get $lines $key] "$label: key $key must be one of [join $allowed {, }], not '[dict get $entry $key]'"
        }
    }

    dict set entry file $source
    return $entry
}

# Gives {kind entry line} for each corner and row of the file and of the files
# it includes, the included ones first since the include stands at the top.
proc ::rainlight::spec::Gather {path root parents} {
    variable visited
    variable source
    variable top_keys
    variable tables
    variable arrays

    if {![file isfile $path] || ![file readable $path]} {
        error "$path: file not found" {} [list RAINLIGHT SPEC]
    }
    set channel [open $path r]
    fconfigure $channel -encoding utf-8
    set content [::read $channel]
    close $channel

    lappend visited [file normalize $path]
    set blocks [parse $content $path]
    set found {}
    set top [lindex $blocks 0]

    dict for {key value} [dict get $top values] {
        if {$key ni $top_keys} {
            Fail [dict get $top lines $key] "unknown top-level key $key"
        }
    }

    foreach block [lrange $blocks 1 end] {
        set name [dict get $block name]
        set at [dict get $block line]
        if {[dict get $block kind] eq "table" && $name in $arrays} {
            Fail $at "$name is an array of tables: write \[\[$name\]\]"
        }
        if {[dict get $block kind] eq "array" && $name in $tables} {
            Fail $at "$name is a table: write \[$name\]"
        }
        if {$name ni $tables && $name ni $arrays} {
            Fail $at "unknown table $name"
        }
    }

    set index {corner 0 spec 0}
    foreach block [lrange $blocks 1 end] {
        set kind [dict get $block name]
        if {$kind ni {corner spec}} {
            continue
        }
        dict incr index $kind
        lappend found [list $kind [Entry $kind [dict get $index $kind] $block] [dict get $block line]]
    }

    # Includes
    if {![dict exists $top values include]} {
        return $found
    }
    set at [dict get $top lines include]
    lassign [dict get $top values include] type payload
    if {$type eq "string"} {
        set others [list $payload]
    } elseif {$type eq "array" && [lsearch -exact -index 0 -not $payload string] < 0} {
        set others [Plain [list array $payload]]
    } else {
        Fail $at "key include must be a string or an array of strings, not [Describe [dict get $top values include]]"
    }

    # A file reached twice by other routes is read once, as signoff does
    lappend parents [file normalize $path]
    set included {}
    foreach other $others {
        set target [expr {$root eq "" ? $other : [file join $root $other]}]
        if {[file normalize $target] in $parents} {
            Fail $at "$target includes itself"
        }
        if {[file normalize $target] in $visited} {
            continue
        }
        if {![file isfile $target]} {
            Fail $at "included file $target not found"
        }
        lappend included {*}[Gather $target $root $parents]
        set source $path
    }
    return [concat $included $found]
}

# API

proc ::rainlight::spec::read {path {root {}}} {
    variable visited {}
    set path [expr {$root eq "" ? $path : [file join $root $path]}]
    set config {corners {} specs {}}
    set seen {corner {} spec {}}
    foreach item [Gather $path $root {}] {
        lassign $item kind entry at
        set name [dict get $entry name]
        set file [dict get $entry file]
        if {[dict exists $seen $kind $name]} {
            error "$file: line $at: $kind $name is given twice, first in [dict get $seen $kind $name]" {} [list RAINLIGHT SPEC]
        }
        dict set seen $kind $name [dict get $entry file]
        dict lappend config ${kind}s $entry
    }
    return $config
}

proc ::rainlight::spec::Find {config group kind name} {
    foreach entry [dict get $config $group] {
        if {[dict get $entry name] eq $name} {
            return $entry
        }
    }
    error "no $kind named $name" {} [list RAINLIGHT SPEC]
}

proc ::rainlight::spec::row {config name} {
    return [Find $config specs "spec row" $name]
}

proc ::rainlight::spec::corner {config name} {
    return [Find $config corners corner $name]
}

proc ::rainlight::spec::limit {config name bound} {
    if {$bound ni {min max}} {
        error "bound must be min or max, not $bound" {} [list RAINLIGHT SPEC]
    }
    set entry [row $config $name]
    if {![dict exists $entry $bound]} {
        error "[dict get $entry file]: spec row $name has no $bound" {} [list RAINLIGHT SPEC]
    }
    return [dict get $entry $bound]
}

package provide rainlight::spec 0.1
