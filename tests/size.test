package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib rainlight]
package require rainlight::size
package require rainlight::spec
cd $root

set tables [file join $root build tables]
set work [file join $root build runs tests size]
file delete -force $work
file mkdir $work

proc shipped_spec {} {
    global root
    set channel [open [file join $root spec pixel.spec] r]
    set text [read $channel]
    close $channel
    return $text
}

# The shipped spec with one key replaced (or removed with -unset), as text. The path splits at
# its first dot, since axes such as m1.w hold one.
proc spec_with {path value} {
    set dot [string first . $path]
    if {$dot >= 0} {
        set path [list [string range $path 0 $dot-1] [string range $path $dot+1 end]]
    }
    set body {}
    foreach line [split [shipped_spec] \n] {
        if {![regexp {^\s*#} $line]} {
            append body $line \n
        }
    }
    if {$value eq "-unset"} {
        dict unset body {*}$path
    } else {
        dict set body {*}$path $value
    }
    return $body
}

proc parse_error {text} {
    if {![catch {rainlight::size::parse $text pixel.spec} message]} {
        return "no error"
    }
    return $message
}

proc shipped_plan {{pending signoff/pending} {spec ""}} {
    if {$spec eq ""} {
        set spec [rainlight::size::read_spec spec/pixel.spec]
    }
    set config [rainlight::spec::read [dict get $spec configuration]]
    rainlight::size::plan $spec $config [rainlight::size::pending_keys $pending] logpixel
}

# Reading the spec

test size-1.1 {the shipped spec reads, with its start on every axis} -body {
    set spec [rainlight::size::read_spec spec/pixel.spec]
    list [dict get $spec cap_pf] [dict get $spec start m1.w] [llength [dict get $spec search m1.w]] \
        [dict get $spec fixed m3]
} -result {1 2100 21 {w 1 l 0.55 nf 1}}

test size-1.2 {a missing top key is named} -body {
    parse_error [spec_with direct -unset]
} -result {pixel.spec: missing key direct}

test size-1.3 {an undocumented top key is named} -body {
    parse_error [spec_with colour blue]
} -result {pixel.spec: unknown key colour}

test size-1.3.1 {limits in a spec are refused with where they come from} -body {
    parse_error [spec_with limits {slope_mid {min 40}}]
} -result {pixel.spec: unknown key limits: the limits come from signoff/logpixel.toml, the signoff configuration that key configuration names}

test size-1.3.2 {corners in a spec without a configuration key are refused the same way} -body {
    parse_error "pending signoff/pending\ncorners {tt_27}"
} -result {pixel.spec: unknown key corners: the corners come from the signoff configuration that key configuration names}

test size-1.4 {a garbled count is named} -body {
    parse_error [spec_with candidates many]
} -result {pixel.spec: key candidates must be a whole number of at least 1, not 'many'}

test size-1.5 {text that is not a dict is refused} -body {
    parse_error "configuration signoff/logpixel.toml\npending"
} -result {pixel.spec: not a Tcl dict of keys and values}

test size-1.6 {a margin needs the error it covers} -body {
    parse_error [spec_with margins.slope_mid {relative 0.5}]
} -result {pixel.spec: missing key margins.slope_mid.covers}

test size-1.7 {a margin is relative or absolute, not both} -body {
    parse_error [spec_with margins.slope_mid {relative 0.5 absolute 1 covers "both"}]
} -result {pixel.spec: key margins.slope_mid needs exactly one of relative and absolute}

test size-1.8 {a garbled margin is named} -body {
    parse_error [spec_with margins.log_range {absolute half covers "x"}]
} -result {pixel.spec: key margins.log_range.absolute must be a number, not 'half'}

test size-1.9 {an undocumented key inside a margin is named} -body {
    parse_error [spec_with margins.log_range {absolute 0.5 covers "x" sign +}]
} -result {pixel.spec: unknown key margins.log_range.sign}

test size-1.10 {a search step off the 5 nm grid is refused} -body {
    parse_error [spec_with search.m1.w {4 16 0.0025}]
} -result {pixel.spec: key search.m1.w must be a length in um on the 5 nm grid, not '0.0025'}

test size-1.11 {a start off its axis is refused} -body {
    parse_error [spec_with start.m2 {w 4.25 l 0.9 nf 1}]
} -result {pixel.spec: key start.m2.w is not on the axis of search.m2.w}

test size-1.12 {an axis the sizer does not move is named} -body {
    parse_error [spec_with search.m3.w {1 2 0.5}]
} -result {pixel.spec: unknown key search.m3.w}

test size-1.13 {a search of a fixed size is refused} -body {
    set text [spec_with fixed {m2 {w 4 l 0.9 nf 1} m3 {w 1 l 0.5 nf 1}}]
    dict unset text start m2
    parse_error $text
} -result {pixel.spec: key search.m2.w moves a size that is fixed}

test size-1.14 {a missing start is named} -body {
    parse_error [spec_with start.m4 -unset]
} -result {pixel.spec: missing key start.m4}

test size-1.15 {a downward axis is refused} -body {
    parse_error [spec_with search.column.current_na {1500 300 100}]
} -result {pixel.spec: key search.column.current_na runs from 1500 to 300, downward}

test size-1.16 {a rule's garbled value is named} -body {
    parse_error [spec_with rules.follower {headroom_ut four photocurrent_pa 50 corners {ff_85}}]
} -result {pixel.spec: key rules.follower.headroom_ut must be a number, not 'four'}

test size-1.17 {a missing rule is named} -body {
    parse_error [spec_with rules.column_source -unset]
} -result {pixel.spec: missing key rules.column_source}

test size-1.18 {the pfet option needs sizes} -body {
    parse_error [spec_with pfet {w {} l {2}}]
} -result {pixel.spec: key pfet.w lists no size}

test size-1.19 {a missing spec file is named} -body {
    catch {rainlight::size::read_spec [file join $work nothing.spec]} message
    string map [list $work WORK] $message
} -result {WORK/nothing.spec: sizing spec not found}

test size-1.20 {a missing pending list is named} -body {
    catch {rainlight::size::pending_keys [file join $work pending]} message
    string map [list $work WORK] $message
} -result {WORK/pending: pending list not found}

test size-1.21 {the objective needs a row} -body {
    parse_error [spec_with objective {}]
} -result {pixel.spec: key objective names no row}

# The plan

test size-2.1 {binding rows and the own crossing row are held, stretch rows pursued} -body {
    set plan [shipped_plan]
    lmap {name row} [dict get $plan rows] {list $name [dict get $row role] [llength [dict get $row conditions]]}
} -result {{slope_mid constraint 15} {log_range constraint 15} {sor_1n constraint 1} {yield_low_supply constraint 1} {settle constraint 15} {pitch_x constraint 1} {pitch_y constraint 1} {fill_factor objective 1} {sor_1n_stretch objective 1} {log_range_hot_low_supply constraint 2} {col_isolation constraint 15} {col_isolation_low_supply constraint 5}}

test size-2.2 {a row listed in the pending list becomes an objective} -body {
    set plan [shipped_plan tests/cases/size/listed.pending]
    list [dict get $plan rows log_range_hot_low_supply role] [dict get $plan rows log_range_hot_low_supply reasons]
} -result {objective {{listed in the pending list as logpixel:spec:log_range_hot*}}}

test size-2.3 {a row with recorded attempts out of reach becomes an objective} -body {
    set spec [rainlight::size::read_spec spec/pixel.spec]
    set config [rainlight::spec::read signoff/logpixel.toml]
    set specs [lmap row [dict get $config specs] {
        if {[dict get $row name] eq "settle"} {
            dict set row out_of_reach {{attempt 1} {attempt 2} {attempt 3}}
        }
        set row
    }]
    dict set config specs $specs
    set plan [rainlight::size::plan $spec $config {} logpixel]
    list [dict get $plan rows settle role] [dict get $plan rows settle reasons]
} -result {objective {{out of reach after 3 recorded attempts}}}

test size-2.4 {every held row needs a margin} -body {
    set spec [rainlight::size::parse [spec_with margins.settle -unset] pixel.spec]
    catch {shipped_plan signoff/pending $spec} message
    set message
} -result {pixel.spec: missing key margins.settle}

test size-2.5 {a margin for no held or pursued row is refused} -body {
    set spec [rainlight::size::parse [spec_with margins.dev_1n {absolute 1 covers "x"}] pixel.spec]
    catch {shipped_plan signoff/pending $spec} message
    set message
} -result {pixel.spec: key margins.dev_1n: no row of that name is held or pursued}

test size-2.6 {only a stretch row with a limit can be pursued} -body {
    set spec [rainlight::size::parse [spec_with pursue {sor_1n_stretch temporal_noise}] pixel.spec]
    catch {shipped_plan signoff/pending $spec} message
    set message
} -result {pixel.spec: key pursue names temporal_noise, which is not a stretch row with a limit}

test size-2.7 {the objective weighs held rows only} -body {
    set spec [rainlight::size::parse [spec_with objective.fill_factor {absolute 1}] pixel.spec]
    catch {shipped_plan signoff/pending $spec} message
    set message
} -result {pixel.spec: key objective.fill_factor: the objective weighs only rows that are held}

test size-2.8 {row 4 keeps rows 1 and 2 at ss, -20 C and 1.08 V} -body {
    set row [dict get [shipped_plan] rows yield_low_supply]
    list [dict get $row keeps] [dict get $row conditions]
} -result {{slope_mid slope_mid slope_dev log_range} {{{ss_m20 at 1.08 V} ss -20 1.08}}}

test size-2.9 {the follower rule runs at both supplies, the column source at the lowest} -body {
    set plan [shipped_plan]
    list [lmap condition [dict get $plan follower] {lindex $condition 0}] [llength [dict get $plan column]] \
        [lindex [dict get $plan column] 13]
} -result {{{ff_85 at 1.08 V} {ff_85 at 1.2 V} {sf_85 at 1.08 V} {sf_85 at 1.2 V}} 15 {{fs_m20 at 1.08 V} fs -20 1.08}}

# Records of the search

test size-3.1 {a point becomes a record on the grid, D1 a square} -body {
    set spec [rainlight::size::read_spec spec/pixel.spec]
    set record [rainlight::size::record $spec {d1.side 230 m1.w 1610 column.current_na 700}]
    list [dict get $record d1] [dict get $record m1] [dict get $record column] [dict get $record m3]
} -result {{area 1.3225 perimeter 4.6} {w 8.05 l 0.25 nf 2} {current_na 700 cap_pf 1} {w 1 l 0.55 nf 1}}

test size-3.2 {the quarter-area load halves L, and W follows on the grid} -body {
    dict get [rainlight::size::quarter {m1 {w 12 l 0.35 nf 2}}] m1
} -result {w 6 l 0.175 nf 2}

test size-3.3 {a halved L under 0.15 um stops at 0.15 um, each finger of W on the grid} -body {
    dict get [rainlight::size::quarter {m1 {w 8 l 0.25 nf 2}}] m1
} -result {w 3.33 l 0.15 nf 2}

# Judging a candidate: the figures of the start record are predicted once and judged against
# plans whose limits sit just inside or just past them

set start_plan [shipped_plan]
set start_record [rainlight::size::record [rainlight::size::read_spec spec/pixel.spec] {}]
rainlight::predict::use $tables
set start_figures [rainlight::size::figures $start_record $start_plan]

# The limit at which a row's worst figure, with the margin, sits exactly on it
proc edge {plan name} {
    set row [dict get $plan rows $name]
    set judged [rainlight::size::judge $plan $::start_figures]
    set value [dict get $judged rows $name value]
    expr {[dict get $row limit] - [rainlight::size::slack $row $value] * ([dict get $row bound] eq "min" ? -1 : 1)}
}

# Held, feasible and reason with the row's limit moved by a fraction each way of its edge
proc judged_near {name fraction} {
    set plan $::start_plan
    set edge [edge $plan $name]
    set row [dict get $plan rows $name]
    set step [expr {abs($edge) * $fraction * ([dict get $row bound] eq "min" ? 1 : -1)}]
    set results {}
    foreach shift [list [expr {-$step}] $step] {
        dict set plan rows $name limit [expr {$edge + $shift}]
        set judged [rainlight::size::judge $plan $::start_figures]
        lappend results [dict get $judged rows $name held] [dict get $judged feasible]
    }
    return $results
}

test size-4.1 {the start record holds every constraint} -body {
    set judged [rainlight::size::judge $start_plan $start_figures]
    list [dict get $judged feasible] [dict get $judged rows slope_mid condition] [dict get $judged rows log_range condition]
} -result {1 ss_m20 sf_85}

# Row 4 keeps row 1 at 1.08 V, where the slope is lower than at any corner at 1.2 V, so the
# start record turns infeasible through row 4 before row 1 itself is missed
test size-5.1 {row slope_mid just inside and just past its limit} -body {
    judged_near slope_mid 1e-6
} -result {1 0 0 0}

foreach {case name} {2 log_range 3 sor_1n 4 settle 5 pitch_x 6 pitch_y 7 log_range_hot_low_supply} {
    test size-5.$case "row $name just inside and just past its limit" -body {
        judged_near $name 1e-6
    } -result {1 1 0 0}
}

test size-5.8 {row 4 just inside and just past: slope_mid at ss, -20 C, 1.08 V against row 1's limit} -body {
    set figures [dict get $start_figures rows yield_low_supply]
    set slope [dict get [lindex $figures 0 1] slope_mid]
    set edge [expr {$slope * (1 - 0.005)}]
    set results {}
    foreach limit [list [expr {$edge * (1 - 1e-6)}] [expr {$edge * (1 + 1e-6)}]] {
        set plan $start_plan
        dict set plan rows slope_mid limit $limit
        set judged [rainlight::size::judge $plan $start_figures]
        lappend results [dict get $judged rows yield_low_supply value] [dict get $judged rows slope_mid held]
    }
    # row 1 at the 15 corners (1.2 V) stays held, so row 4 alone flips
    set results
} -result {1 1 0 1}

test size-5.9 {row 4 just past: slope_dev at ss, -20 C, 1.08 V against row 2's limit and margin} -body {
    set figures [dict get $start_figures rows yield_low_supply]
    set deviation [dict get [lindex $figures 0 1] slope_dev]
    set results {}
    foreach limit [list [expr {$deviation + 0.5 + 1e-6}] [expr {$deviation + 0.5 - 1e-6}]] {
        set plan $start_plan
        dict set plan rows log_range limit $limit
        set judged [rainlight::size::judge $plan $start_figures]
        lappend results [dict get $judged rows yield_low_supply value]
    }
    set results
} -result {1 0}

proc headroom_near {rule field} {
    set judged [rainlight::size::judge $::start_plan $::start_figures]
    set value [dict get $judged rules $rule value]
    set results {}
    foreach least [list [expr {$value * (1 - 1e-6)}] [expr {$value * (1 + 1e-6)}]] {
        set plan $::start_plan
        dict set plan rules $rule $field $least
        set judged [rainlight::size::judge $plan $::start_figures]
        lappend results [dict get $judged feasible]
    }
    lappend results [dict get $judged reason]
}

test size-5.10 {the follower's headroom just inside and just past 4.5 UT} -body {
    headroom_near follower headroom_ut
} -match glob -result {1 0 {breaks the follower rule (* UT at sf_85 at 1.08 V)}}

test size-5.11 {M4's saturation margin just inside and just past} -body {
    headroom_near column_source margin_mv
} -match glob -result {1 0 {breaks the column_source rule (* mV at fs_m20 at 1.08 V)}}

test size-5.13 {the column source's share of the offset just inside and just past a third} -body {
    set judged [rainlight::size::judge $start_plan $start_figures]
    set value [dict get $judged rules column_offset value]
    set results {}
    foreach share [list [expr {$value * (1 + 1e-6)}] [expr {$value * (1 - 1e-6)}]] {
        set plan $start_plan
        dict set plan rules column_offset share $share
        lappend results [dict get [rainlight::size::judge $plan $start_figures] feasible]
    }
    list {*}$results [expr {$value > 0.05 && $value < 0.333}]
} -result {1 0 1}

test size-5.14 {a record that misses a held row is not predicted further} -body {
    set plan $start_plan
    dict set plan rules follower headroom_ut 9
    set figures [rainlight::size::figures $start_record $plan]
    list [dict keys [dict get $figures rules]] [dict keys [dict get $figures rows]] \
        [dict get [rainlight::size::judge $plan $figures] reason]
} -match glob -result {follower {pitch_x pitch_y fill_factor} {breaks the follower rule (* UT at sf_85 at 1.08 V)}}

test size-5.12 {a stretch row missed leaves the candidate feasible, and is marked unmet} -body {
    set judged [rainlight::size::judge $start_plan $start_figures]
    list [dict get $judged feasible] [dict get $judged rows fill_factor held]
} -result {1 0}

# Worst condition and best candidate, each in both orders

test size-6.1 {the worst of a min row is its least figure, in either order} -body {
    set row [dict get $start_plan rows slope_mid]
    list [rainlight::size::worst $row {{a 47.3} {b 46.9}}] [rainlight::size::worst $row {{b 46.9} {a 47.3}}]
} -result {{b 46.9} {b 46.9}}

test size-6.2 {the worst of a max row is its greatest figure, in either order} -body {
    set row [dict get $start_plan rows log_range]
    list [rainlight::size::worst $row {{a 12.2} {b 12.6}}] [rainlight::size::worst $row {{b 12.6} {a 12.2}}]
} -result {{b 12.6} {b 12.6}}

test size-6.3 {the headroom rules take their least figure, in either order} -body {
    set results {}
    foreach order {{{a 5.0} {b 4.6}} {{b 4.6} {a 5.0}}} {
        set figures $start_figures
        dict set figures rules follower $order
        lappend results [dict get [rainlight::size::judge $start_plan $figures] rules follower condition]
    }
    set results
} -result {b b}

test size-6.4 {a feasible candidate beats an infeasible one, in either order} -body {
    list [rainlight::size::better {1 0 1.5} {0 0 -0.1}] [rainlight::size::better {0 0 -0.1} {1 0 1.5}]
} -result {1 0}

test size-6.5 {more pursued rows met beats a larger objective, in either order} -body {
    list [rainlight::size::better {1 1 2.0} {1 0 3.0}] [rainlight::size::better {1 0 3.0} {1 1 2.0}]
} -result {1 0}

test size-6.6 {the larger objective wins, in either order, and a tie is not better} -body {
    list [rainlight::size::better {1 1 2.8} {1 1 2.7}] [rainlight::size::better {1 1 2.7} {1 1 2.8}] \
        [rainlight::size::better {1 1 2.7} {1 1 2.7}]
} -result {1 0 0}

test size-6.7 {the ranking puts the best first whatever the order of evaluation} -body {
    set results {}
    foreach order {{a b c} {c b a}} {
        set found [dict create order $order evaluated [dict create \
            a {score {1 0 2.5}} b {score {1 1 1.0}} c {score {0 0 -0.3}}]]
        lappend results [rainlight::size::ranked $found]
    }
    set results
} -result {{b a c} {b a c}}

test size-6.8 {the objective is the least weighted margin of its rows} -body {
    set spec [rainlight::size::read_spec spec/pixel.spec]
    set result {rows {slope_mid {raw 2.25} log_range {raw 2.0}}}
    set first [rainlight::size::objective $spec $start_plan $result]
    dict set result rows log_range raw 3.0
    list $first [rainlight::size::objective $spec $start_plan $result]
} -result {2.0 3.0}

# Candidates the sizer cannot judge

test size-7.1 {a candidate off the tables is infeasible with the reason} -body {
    set record $start_record
    dict set record column current_na 200000
    set judged [rainlight::size::evaluate $record $start_plan]
    list [dict get $judged feasible] [string range [dict get $judged reason] 0 16]
} -result {0 {leaves the tables}}

test size-7.2 {a candidate that does not fit the pixel is infeasible with the reason} -body {
    set record $start_record
    dict set record m1 w 60
    set judged [rainlight::size::evaluate $record $start_plan]
    list [dict get $judged feasible] [string match {does not fit the pixel: *} [dict get $judged reason]]
} -result {0 1}

test size-7.3 {a figure the sizer cannot predict stops the plan, naming the row} -body {
    set spec [rainlight::size::read_spec spec/pixel.spec]
    set config [rainlight::spec::read signoff/logpixel.toml]
    set specs [dict get $config specs]
    lappend specs {name isolation figure col.shift_mv unit mV max 1 file own.toml}
    dict set config specs $specs
    catch {rainlight::size::plan $spec $config {} logpixel} message
    set message
} -result {spec/pixel.spec: row isolation: the sizer has no prediction of col.shift_mv}

# Quarter-area analysis against the hand formula (S^2/64 - 1)/3

test size-8.1 {the share needed to catch the quarter-area fault} -body {
    set quarter [rainlight::size::quarter_analysis $start_record $start_plan]
    set ratio [dict get $quarter ratio]
    expr {abs([dict get $quarter needed] - ($ratio * $ratio / 64.0 - 1.0) / 3.0) < 1e-12
        && [dict get $quarter quarter_ratio] < $ratio}
} -result 1

# Whole runs on small searches

test size-9.1 {a run writes the record, with the stretch fill factor out of reach recorded as unmet} -body {
    set output [file join $work small.sizing]
    rainlight::size::run tests/cases/size/small.spec $output $tables [file join $work runs] 4 "rainlight size tests/cases/size/small.spec"
    set channel [open $output r]
    set text [read $channel]
    close $channel
    list [lindex [split $text \n] 0] [dict get [rainlight::sizing::read $output] m3] \
        [regexp {\n# fill_factor +unmet } $text] [regexp {\n# Direct check[^\n]*\n#     kept: } $text] \
        [regexp {w 1 l 2[^:\n]*: rejected, misses [^\n]*log_range} $text]
} -result {{# Written by `rainlight size tests/cases/size/small.spec`; `make size` copies it onto design/pixel.sizing} {w 1 l 0.55 nf 1} 1 1 1}

test size-9.2 {a binding row no candidate meets stops the sizer with the row and its best figure, writing nothing} -body {
    set output [file join $work tight.sizing]
    file copy -force design/pixel.sizing $output
    set before [file mtime $output]
    set stopped [catch {rainlight::size::run tests/cases/size/tight.spec $output $tables [file join $work runs] 4 "rainlight size"} message]
    set channel [open $output r]
    set text [read $channel]
    close $channel
    set channel [open design/pixel.sizing r]
    set committed [read $channel]
    close $channel
    list $stopped [regexp {^row slope_mid cannot be held: best figure 4[0-9.]+ mV/dec at ss_m20 \(limit at least 60} $message] \
        [expr {$text eq $committed}]
} -result {1 1 1}

test size-9.3 {the direct check rejects a record whose simulated figure misses a held row} -body {
    set plan $start_plan
    dict set plan rows log_range limit 10.5
    set outcome [rainlight::size::direct $start_record $plan [file join $work direct] 8]
    list [dict get $outcome held] [dict get $outcome rows log_range held] \
        [expr {[dict get $outcome rows log_range value] > 10.5}] [dict get $outcome rows slope_mid held]
} -result {0 0 1 1}

test size-9.4 {a missing configuration is named} -body {
    set text [spec_with configuration signoff/nothing.toml]
    set path [file join $work nothing.spec]
    set channel [open $path w]
    puts $channel $text
    close $channel
    catch {rainlight::size::run $path [file join $work nothing.sizing] $tables [file join $work runs] 1 test} message
    list [string match *signoff/nothing.toml* $message] [file exists [file join $work nothing.sizing]]
} -result {1 0}

cleanupTests
