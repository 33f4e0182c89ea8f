package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib rainlight]
package require rainlight::spec

set cases [file join $root tests cases spec]

# Writes the text as NAME.toml in the scratch folder and reads it back
proc read_text {name text} {
    rainlight::spec::read [makeFile $text $name.toml]
}

# Error messages start with a scratch or project path, so the cases give their ends
customMatch suffix {apply {{expected actual} {
    string equal $expected [string range $actual end-[expr {[string length $expected] - 1}] end]
}}}

proc scratch {name} {
    file join [temporaryDirectory] $name.toml
}

proc names {entries} {
    lmap entry $entries {dict get $entry name}
}

# The project's configuration

set config [rainlight::spec::read signoff/logpixel.toml $root]
set limits_file [file join $root signoff logpixel.limits.toml]
set own_file [file join $root signoff logpixel.toml]

test spec-1.1 {the project gives 15 corners, tt_27 at 1.2 V and 27 C first} -body {
    set first [lindex [dict get $config corners] 0]
    list [llength [dict get $config corners]] [dict get $first name] [dict get $first process] \
        [dict get $first vdd] [dict get $first temp] [expr {[dict get $first file] eq $limits_file}]
} -result {15 tt_27 tt 1.2 27 1}

test spec-1.2 {the rows of both files are read, the specification's first} -body {
    set headers 0
    foreach path [list $limits_file $own_file] {
        set channel [open $path r]
        incr headers [regexp -all -line {^\[\[spec\]\]\s*$} [read $channel]]
        close $channel
    }
    set specs [dict get $config specs]
    list [expr {[llength $specs] == $headers}] [lrange [names $specs] 0 12] \
        [lsort -unique [lmap entry $specs {expr {[dict get $entry file] in [list $limits_file $own_file]}}]]
} -result {1 {slope_mid log_range sor_1n dev_100p dev_1n dev_100n yield_low_supply settle pitch_x pitch_y fill_factor temporal_noise sor_1n_stretch} 1}

test spec-1.3 {log_range has max 15 and slope_mid min 45} -body {
    list [rainlight::spec::limit $config log_range max] [rainlight::spec::limit $config slope_mid min]
} -result {15 45}

test spec-1.4 {yield_low_supply runs at 1.08 V} -body {
    dict get [rainlight::spec::row $config yield_low_supply] at
} -result {vdd 1.08}

test spec-1.5 {arrays are lists, booleans and numbers stay as written} -body {
    set row [rainlight::spec::row $config sor_1n]
    list [dict get $row corners] [dict get $row samples] [dict get $row statistic] [dict get $row max] \
        [dict get [rainlight::spec::row $config dev_1n] stretch]
} -result {tt_27 40 sigma 0.125 true}

test spec-1.6 {a corner is found by its name} -body {
    set corner [rainlight::spec::corner $config fs_m20]
    list [dict get $corner process] [dict get $corner temp]
} -result {fs -20}

# Every documented key

test spec-2.1 {a corner with every documented key is read as given} -body {
    lindex [dict get [rainlight::spec::read [file join $cases all_keys.toml]] corners] 0
} -result [dict create name ss_hot process ss vdd 1.08 temp 125 lib models/ss_hot.lib res high \
    cap high hbt typ params {vddio 3.0 bias low} file [file join $cases all_keys.toml]]

test spec-2.2 {a row with every documented key is read as given} -body {
    lindex [dict get [rainlight::spec::read [file join $cases all_keys.toml]] specs] 0
} -result [dict create name gain about {Gain of the follower} figure ac.gain_db unit dB min -0.5 max 0.25 \
    cell rl_pixel corners ss_hot reason {the follower sees only the slow corner} samples 30 \
    statistic 3sigma stretch false at {temp {-40 125} vdd 1.0 cload {1p 4p}} \
    out_of_reach {{attempt 1 value -0.6} {attempt 2 value -0.55} {attempt 3 value -0.52}} \
    file [file join $cases all_keys.toml]]

test spec-2.3 {signs, exponents, underscores and literal strings are read} -body {
    lmap entry [dict get [rainlight::spec::read [file join $cases forms.toml]] corners] {
        list [dict get $entry process] [expr {[dict get $entry vdd]}] [expr {[dict get $entry temp]}]
    }
} -result {{tt 1.2 -40} {ff 1.32 125.0}}

test spec-2.4 {escapes, an array over lines with a trailing comma and an empty table are read} -body {
    set row [lindex [dict get [rainlight::spec::read [file join $cases forms.toml]] specs] 0]
    list [dict get $row about] [dict get $row corners] [dict get $row at] [dict get $row max]
} -result {{a "quoted" word, a back\slash and a # that is no comment} {tt_cold ff_hot} {} 5e-3}

# Undocumented keys

test spec-3.1 {an undocumented key in a corner is refused with the corner's name} -body {
    read_text corner_key {[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
voltage = 1.2
temp = 27}
} -returnCodes error -match suffix -result {/corner_key.toml: line 5: corner tt: unknown key voltage}

test spec-3.2 {an undocumented key in a row is refused with the row's name} -body {
    read_text spec_key {[[spec]]
name = "gain"
figure = "ac.gain_db"
typ = 3}
} -returnCodes error -match suffix -result {/spec_key.toml: line 4: spec gain: unknown key typ}

test spec-3.3 {an entry with no name is named by its index} -body {
    read_text index_key {[[spec]]
name = "gain"
figure = "ac.gain_db"

[[spec]]
figure = "ac.phase"
mni = 45}
} -returnCodes error -match suffix -result {/index_key.toml: line 7: spec[2]: unknown key mni}

test spec-3.4 {a key of a bench is refused in a row} -body {
    read_text bench_key {[[spec]]
name = "gain"
figure = "ac.gain_db"
deck = "benches/ac.sp"}
} -returnCodes error -match suffix -result {/bench_key.toml: line 4: spec gain: unknown key deck}

# Required keys

test spec-4.1 {a corner without temp is refused} -body {
    read_text no_temp {[[corner]]
name = "tt"
process = "tt"
vdd = 1.2}
} -returnCodes error -match suffix -result {/no_temp.toml: line 1: corner tt: missing key temp}

test spec-4.2 {a row without figure is refused} -body {
    read_text no_figure {[[spec]]
name = "gain"
min = 50}
} -returnCodes error -match suffix -result {/no_figure.toml: line 1: spec gain: missing key figure}

test spec-4.3 {a row without name is refused} -body {
    read_text no_name {[[spec]]
figure = "ac.gain_db"}
} -returnCodes error -match suffix -result {/no_name.toml: line 1: spec[1]: missing key name}

# Values

test spec-5.1 {a number with two points is refused} -body {
    read_text two_points {[[spec]]
name = "gain"
figure = "ac.gain_db"
max = 1.5.2}
} -returnCodes error -match suffix -result {/two_points.toml: line 4: key max: not a valid TOML value: 1.5.2}

test spec-5.2 {a decimal comma is refused} -body {
    read_text decimal_comma {[[corner]]
name = "ss"
process = "ss"
vdd = 1,08
temp = 27}
} -returnCodes error -match suffix -result {/decimal_comma.toml: line 4: key vdd: not a valid TOML value: 1,08}

test spec-5.3 {an unclosed string is refused} -body {
    read_text open_string {[[spec]]
name = "open
figure = "ac.gain_db"}
} -returnCodes error -match suffix -result {/open_string.toml: line 2: key name: unclosed string}

test spec-5.4 {an array left open before the next key is refused} -body {
    read_text open_array {[[spec]]
name = "gain"
figure = "ac.gain_db"
corners = ["tt_27", "ss_m20"
max = 3}
} -returnCodes error -match suffix -result {/open_array.toml: line 4: key corners: unclosed array, found 'max = 3' on line 5}

test spec-5.5 {an array left open after a comma is refused} -body {
    read_text open_array_comma {[[spec]]
name = "gain"
figure = "ac.gain_db"
corners = ["tt_27",

[[corner]]
name = "tt_27"}
} -returnCodes error -match suffix -result {/open_array_comma.toml: line 4: key corners: unclosed array, found '[[corner]]' on line 6}

test spec-5.6 {an array open at the end of the file is refused} -body {
    read_text open_array_end {[[spec]]
name = "gain"
figure = "ac.gain_db"
corners = ["tt_27"}
} -returnCodes error -match suffix -result {/open_array_end.toml: line 4: key corners: unclosed array, the file ends inside it}

test spec-5.7 {a string where a number belongs is refused} -body {
    read_text string_vdd {[[corner]]
name = "tt"
process = "tt"
vdd = "1.2"
temp = 27}
} -returnCodes error -match suffix -result {/string_vdd.toml: line 4: corner tt: key vdd must be a finite number, not the string "1.2"}

test spec-5.8 {a number where a string belongs is refused} -body {
    read_text number_unit {[[spec]]
name = "gain"
figure = "ac.gain_db"
unit = 20}
} -returnCodes error -match suffix -result {/number_unit.toml: line 4: spec gain: key unit must be a string, not the number 20}

test spec-5.9 {a number as a name is refused, and the entry goes by its index} -body {
    read_text number_name {[[corner]]
name = 27
process = "tt"
vdd = 1.2
temp = 27}
} -returnCodes error -match suffix -result {/number_name.toml: line 2: corner[1]: key name must be a string, not the number 27}

test spec-5.10 {a process that is not one of the five is refused} -body {
    read_text process {[[corner]]
name = "typ"
process = "typ"
vdd = 1.2
temp = 27}
} -returnCodes error -match suffix -result {/process.toml: line 3: corner typ: key process must be one of tt, ss, ff, sf, fs, not 'typ'}

test spec-5.11 {an unknown statistic is refused} -body {
    read_text statistic {[[spec]]
name = "gain"
figure = "ac.gain_db"
samples = 30
statistic = "median"}
} -returnCodes error -match suffix -result {/statistic.toml: line 5: spec gain: key statistic must be one of mean, sigma, sigma/mean, 3sigma, not 'median'}

test spec-5.12 {zero samples are refused} -body {
    read_text zero_samples {[[spec]]
name = "gain"
figure = "ac.gain_db"
samples = 0}
} -returnCodes error -match suffix -result {/zero_samples.toml: line 4: spec gain: key samples must be a positive whole number, not the number 0}

test spec-5.13 {a fractional sample count is refused} -body {
    read_text half_samples {[[spec]]
name = "gain"
figure = "ac.gain_db"
samples = 2.5}
} -returnCodes error -match suffix -result {/half_samples.toml: line 4: spec gain: key samples must be a positive whole number, not the number 2.5}

test spec-5.14 {stretch as a string is refused} -body {
    read_text stretch {[[spec]]
name = "gain"
figure = "ac.gain_db"
stretch = "yes"}
} -returnCodes error -match suffix -result {/stretch.toml: line 4: spec gain: key stretch must be true or false, not the string "yes"}

test spec-5.15 {corners as one string is refused} -body {
    read_text corners_string {[[spec]]
name = "gain"
figure = "ac.gain_db"
corners = "tt_27"}
} -returnCodes error -match suffix -result {/corners_string.toml: line 4: spec gain: key corners must be an array of strings, not the string "tt_27"}

test spec-5.16 {corners holding a number is refused} -body {
    read_text corners_number {[[spec]]
name = "gain"
figure = "ac.gain_db"
corners = ["tt_27", 27]}
} -returnCodes error -match suffix -result {/corners_number.toml: line 4: spec gain: key corners must be an array of strings, not an array}

test spec-5.17 {at as a plain number is refused} -body {
    read_text at_number {[[spec]]
name = "gain"
figure = "ac.gain_db"
at = 1.08}
} -returnCodes error -match suffix -result {/at_number.toml: line 4: spec gain: key at must be an inline table, not the number 1.08}

test spec-5.18 {nan as a bound is refused} -body {
    read_text nan_bound {[[spec]]
name = "gain"
figure = "ac.gain_db"
min = nan}
} -returnCodes error -match suffix -result {/nan_bound.toml: line 4: spec gain: key min must be a finite number, not the number NaN}

test spec-5.19 {a number with a leading zero is refused} -body {
    read_text leading_zero {[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 027}
} -returnCodes error -match suffix -result {/leading_zero.toml: line 5: key temp: not a valid TOML value: 027}

test spec-5.20 {a key with no value is refused} -body {
    read_text no_value {[[spec]]
name = "gain"
figure =   # later}
} -returnCodes error -match suffix -result {/no_value.toml: line 3: key figure has no value}

test spec-5.21 {an inline table over two lines is refused} -body {
    read_text open_table {[[spec]]
name = "gain"
figure = "ac.gain_db"
at = {vdd = 1.08,
      temp = 27}}
} -returnCodes error -match suffix -result {/open_table.toml: line 4: key at: unclosed inline table}

# Tables and keys

test spec-6.1 {an undocumented table is refused} -body {
    read_text layout_table {kind = "analog"

[layout]
gds = "build/gds/rl_tile.gds"}
} -returnCodes error -match suffix -result {/layout_table.toml: line 3: unknown table layout}

test spec-6.2 {corner as a plain table is refused} -body {
    read_text corner_table {[corner]
name = "tt"}
} -returnCodes error -match suffix -result {/corner_table.toml: line 1: corner is an array of tables: write [[corner]]}

test spec-6.3 {an undocumented top-level key is refused} -body {
    read_text top_key {kind = "analog"
supply = 1.2}
} -returnCodes error -match suffix -result {/top_key.toml: line 2: unknown top-level key supply}

test spec-6.4 {documented tables are read and passed over} -body {
    set other [read_text other_tables {kind = "analog"
kit = "sky130"
name = "tile"
patience = 2

[library]
cells = ["rl_pixel"]

[spice]
options = "gmin=1e-15"

[vars]
top = "rl_tile"

[limits]
spec_margin = 0.1

[[cell]]
name = "rl_tile"

[[bench]]
name = "dc"

[[fault]]
name = "open"

[[goal]]
figure = "area"

[[rebuilt]]
committed = "lef/rl_tile.lef"}]
    list [dict get $other corners] [dict get $other specs]
} -result {{} {}}

test spec-6.5 {a key given twice in one table is refused} -body {
    read_text twice {[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
vdd = 1.08}
} -returnCodes error -match suffix -result {/twice.toml: line 6: key vdd given twice in [corner]}

test spec-6.6 {a key given twice in an inline table is refused} -body {
    read_text twice_inline {[[spec]]
name = "gain"
figure = "ac.gain_db"
at = {vdd = 1.08, vdd = 1.2}}
} -returnCodes error -match suffix -result {/twice_inline.toml: line 4: key at.vdd given twice}

test spec-6.7 {a table header given twice is refused} -body {
    read_text twice_table {[library]
cells = ["rl_pixel"]

[library]
layout = "build/gds/{cell}.gds"}
} -returnCodes error -match suffix -result {/twice_table.toml: line 4: table library is defined twice}

test spec-6.8 {two corners with one name are refused} -body {
    read_text twice_corner {[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 85}
} -returnCodes error -result "[scratch twice_corner]: line 7: corner tt is given twice, first in [scratch twice_corner]"

test spec-6.9 {two rows with one name are refused} -body {
    read_text twice_row {[[spec]]
name = "gain"
figure = "ac.gain_db"

[[spec]]
name = "gain"
figure = "ac.gain_lf"}
} -returnCodes error -result "[scratch twice_row]: line 5: spec gain is given twice, first in [scratch twice_row]"

test spec-6.10 {a line that is no key, header or comment is refused} -body {
    read_text words {kind = "analog"
the tile at 1.2 V}
} -returnCodes error -match suffix -result {/words.toml: line 2: key the: not 'key = value': the tile at 1.2 V}

test spec-6.11 {a broken header is refused} -body {
    read_text header {[[spec]
name = "gain"}
} -returnCodes error -match suffix -result {/header.toml: line 1: not a table header: [[spec]}

# Includes

test spec-7.1 {an included file's corners and rows come first, then the file's own} -body {
    set included [rainlight::spec::read tests/cases/spec/include_main.toml $root]
    list [names [dict get $included corners]] [names [dict get $included specs]] \
        [lmap entry [dict get $included specs] {file tail [dict get $entry file]}]
} -result {{tt_27 ss_m20} {part_row own_row} {include_part.toml include_main.toml}}

test spec-7.2 {a list of includes is followed, and a file reached twice is read once} -body {
    set included [rainlight::spec::read tests/cases/spec/include_array.toml $root]
    list [names [dict get $included corners]] [names [dict get $included specs]]
} -result {{tt_27 ss_m20} {part_row own_row}}

test spec-7.3 {a missing included file is named} -body {
    rainlight::spec::read tests/cases/spec/include_missing.toml $root
} -returnCodes error -result "[file join $cases include_missing.toml]: line 2: included file [file join $cases no_such.toml] not found"

test spec-7.4 {a file that includes itself is refused} -body {
    rainlight::spec::read tests/cases/spec/include_self.toml $root
} -returnCodes error -result "[file join $cases include_self.toml]: line 2: [file join $cases include_self.toml] includes itself"

test spec-7.5 {a row named in both the file and its include is refused} -body {
    rainlight::spec::read tests/cases/spec/include_twice.toml $root
} -returnCodes error -result "[file join $cases include_twice.toml]: line 4: spec part_row is given twice, first in [file join $cases include_part.toml]"

test spec-7.6 {a missing file is named} -body {
    rainlight::spec::read tests/cases/spec/no_such.toml $root
} -returnCodes error -result "[file join $cases no_such.toml]: file not found"

# Lookups

test spec-8.1 {limit of a row without max fails} -body {
    rainlight::spec::limit $config slope_mid max
} -returnCodes error -result "$limits_file: spec row slope_mid has no max"

test spec-8.2 {limit of a stretch row with no bounds fails} -body {
    rainlight::spec::limit $config dev_1n min
} -returnCodes error -result "$limits_file: spec row dev_1n has no min"

test spec-8.3 {row of an unknown name fails} -body {
    rainlight::spec::row $config slope_high
} -returnCodes error -result {no spec row named slope_high}

test spec-8.4 {corner of an unknown name fails} -body {
    rainlight::spec::corner $config tt_125
} -returnCodes error -result {no corner named tt_125}

test spec-8.5 {a bound other than min or max fails} -body {
    rainlight::spec::limit $config log_range typ
} -returnCodes error -result {bound must be min or max, not typ}

cleanupTests
