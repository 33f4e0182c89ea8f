package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib rainlight]
foreach name {benches check size sizing predict ngspice} {
    package require rainlight::$name
}

set work [file join $root build runs tests isolation]
file delete -force $work
file mkdir $work
set shipped [file join $root design pixel.sizing]
set record [rainlight::sizing::read $shipped]

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# The bench writer

test isolation-1.1 {a 256-row column adds 252 unselected pixels to each of the tile's columns} -body {
    set text [rainlight::benches::isolation $record test]
    list [regexp -all -line {^xadded_c[0-3]_[0-9]+ vdd 0 pd_added_c[0-3]_[0-9]+ unselected col[0-3] rl_pixel$} $text] \
        [regexp -all -line {^xadded_c2_[0-9]+ .* col2 rl_pixel$} $text] \
        [regexp -all -line {^Fadded_c[0-3]_[0-9]+ pd_added_c[0-3]_[0-9]+ 0 vother 1$} $text]
} -result {1008 252 1008}

test isolation-1.2 {row 0 takes the selected photocurrent and the tile's other rows the unselected one} -body {
    set text [rainlight::benches::isolation $record test]
    list [regexp -all -line {^Fr0c[0-3] pd_r0c[0-3] 0 vphoto 1$} $text] [regexp -all -line {^Fr[1-3]c[0-3] pd_r[1-3]c[0-3] 0 vother 1$} $text]
} -result {4 12}

test isolation-1.3 {a column of 8 rows adds 4 a column} -body {
    regexp -all -line {^xadded_} [rainlight::benches::isolation $record test 8]
} -result 16

test isolation-1.4 {a column no longer than the tile has no rows to add} -body {
    rainlight::benches::isolation $record test 4
} -returnCodes error -result {a column of 4 rows adds no rows to the tile's 4}

test isolation-1.5 {a garbled record stops the writer, and no deck is written} -body {
    set path [file join $work garbled.sizing]
    set channel [open $path w]
    puts -nonewline $channel [regsub {current_na [0-9]+} [slurp $shipped] {current_na 1,300}]
    close $channel
    set folder [file join $work decks]
    list [catch {rainlight::benches::write $path [file join $root signoff logpixel.limits.toml] $folder $folder test} message] \
        [string match "*column.current_na*" $message] [file exists [file join $folder isolation.sp]]
} -result {1 1 0}

# The direct check's column and the hand estimate

test isolation-2.1 {the direct check's column has 255 unselected pixels on the selected one's COL} -body {
    set deck [rainlight::check::isolation_deck $record fs 85 1.08]
    list [regexp -all -line {^xm3_u[0-9]+ fs_u[0-9]+ unselected col 0 } $deck] [regexp -all -line {^fother[0-9]+ } $deck] \
        [regexp -all -line {^xm3 fs vdd col 0 } $deck]
} -result {255 255 1}

test isolation-2.2 {a column of one pixel has nothing to isolate} -body {
    rainlight::check::isolation_deck $record fs 85 1.08 1
} -returnCodes error -result {a column of 1 pixels has no unselected pixel}

test isolation-2.3 {the hand estimate from one switch's leakage agrees with the column within 25 %} -body {
    rainlight::predict::use [file join $root build tables]
    set direct [rainlight::ngspice::run [file join $work column] [rainlight::check::isolation_deck $record fs 85 1.08] \
        {col_shift_mv col_lit}]
    set hand [rainlight::check::isolation_hand $record fs 85 1.08 [dict get $direct col_lit] [file join $work hand]]
    set ratio [expr {[dict get $hand col_shift_mv] / [dict get $direct col_shift_mv]}]
    expr {abs($ratio - 1) <= 0.25 ? "ok" : "hand [dict get $hand col_shift_mv] mV against [dict get $direct col_shift_mv] mV"}
} -result ok

# The sizer holds the rows by the direct check alone, with their margin

test isolation-3.1 {a shift 0.01 mV inside the margin holds and 0.01 mV past it does not} -body {
    set row {name col_isolation bound max limit 1 margin {kind absolute value 0.2}}
    list [expr {[rainlight::size::slack $row 0.79] >= 0}] [expr {[rainlight::size::slack $row 0.81] >= 0}]
} -result {1 0}

test isolation-3.2 {the sizer plans both isolation rows for the direct check, at their conditions} -body {
    set spec [rainlight::size::read_spec [file join $root spec pixel.spec]]
    set config [rainlight::spec::read [file join $root signoff logpixel.toml]]
    set plan [rainlight::size::plan $spec $config {} logpixel]
    lmap name {col_isolation col_isolation_low_supply} {
        set row [dict get $plan rows $name]
        list [dict get $row kind] [llength [dict get $row conditions]] [dict get $row role]
    }
} -result {{isolation 15 constraint} {isolation 5 constraint}}

cleanupTests
