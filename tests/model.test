package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib rainlight]
package require rainlight::model

set work [file join $root build runs tests model]
file delete -force $work
file mkdir $work
set tables [file join $root build tables]
set configuration [file join $root signoff logpixel.toml]
set shipped [file join $root design pixel.sizing]

proc spit {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Grid outputs falling by step volts a quarter decade from start, as the dc decks print them
proc outputs {start step {changes {}}} {
    set result {}
    for {set k 0} {$k <= 16} {incr k} {
        dict set result col_$k [expr {$start - $k * $step}]
    }
    dict for {key value} $changes {
        dict set result $key $value
    }
    return $result
}

# The fit

test model-1.1 {the fit returns a cubic's coefficients exactly} -body {
    set xs {-2 -1 0 1 2 3}
    set ys [lmap x $xs {expr {0.5 - 0.05 * $x + 0.002 * $x ** 2 - 0.0003 * $x ** 3}}]
    lmap value [rainlight::model::polyfit $xs $ys 3] {format %.6f $value}
} -result {0.500000 -0.050000 0.002000 -0.000300}

test model-1.2 {a fit with no more points than its degree is refused} -body {
    rainlight::model::polyfit {0 1 2} {1 2 3} 3
} -returnCodes error -match glob -result {a fit of degree 3 needs more than 3 points*}

test model-1.3 {the polynomial is evaluated from the constant up} -body {
    rainlight::model::polynomial {1.0 2.0 3.0} 2.0
} -result 17.0

test model-1.4 {the sample deviation of 1 to 4 is sqrt(5/3)} -body {
    format %.6f [rainlight::model::deviation {1 2 3 4}]
} -result 1.290994

test model-1.5 {the seeded normals are the same on every run, and about unit spread} -body {
    set first [rainlight::model::normals 200 7100]
    set second [rainlight::model::normals 200 7100]
    list [expr {$first eq $second}] [llength $first] [expr {abs([rainlight::model::deviation $first] - 1.0) < 0.15}]
} -result {1 200 1}

# Supplies from the configuration

test model-2.1 {the nominal supply is the corners' and the low one the lowest a row names} -body {
    rainlight::model::supplies [rainlight::spec::read $configuration]
} -result {1.2 1.08}

test model-2.2 {corners at two supplies are refused} -body {
    rainlight::model::supplies {corners {{name a vdd 1.2} {name b vdd 1.3}} specs {}}
} -returnCodes error -match glob -result {the corners have more than one supply (1.2, 1.3 V)*}

test model-2.3 {a configuration with no other supply is refused} -body {
    rainlight::model::supplies {corners {{name a vdd 1.2}} specs {{name row}}}
} -returnCodes error -match glob -result {no row of the configuration names a supply other than*}

# The writer

test model-3.1 {the written model says which command wrote it, and has rl_pixel's ports} -body {
    set path [rainlight::model::write $shipped $configuration $tables [file join $work views] "rainlight views design/pixel.sizing"]
    set lines [split [slurp $path] \n]
    list [lindex $lines 0] [lsearch -inline $lines {module *}]
} -result {{// Written by `rainlight views design/pixel.sizing`; `make veriloga` refreshes veriloga/rl_pixel.va} {module rl_pixel(VDD, VSS, PD, SEL, COL);}}

test model-3.2 {the model's level at 1 nA, tt 27 C is the predictor's output within 1 mV} -body {
    set text [slurp [file join $work views veriloga rl_pixel.va]]
    regexp {// tt, 27 C\n\s*v0_room = (\S+);} $text -> v0
    rainlight::predict::use $tables
    set record [rainlight::sizing::read $shipped]
    set col [dict get [rainlight::predict::operating_point $record 1e-9 tt 27 1.2] col]
    set idark [dict get [rainlight::predict::operating_point $record 50e-12 tt 27 1.2] idark]
    # v0 is the output at u = 0, which is a photocurrent of 1 nA less the dark current
    expr {abs($v0 - $col) < 1e-3 ? "ok" : "v0 $v0 against $col"}
} -result ok

test model-3.3 {a missing record is an error naming it} -body {
    rainlight::model::write [file join $work none.sizing] $configuration $tables $work test
} -returnCodes error -match glob -result {*none.sizing*}

test model-3.4 {a garbled record is an error naming the key} -body {
    set text [string map [list "m2 \{w 6 " "m2 \{w six "] [slurp $shipped]]
    rainlight::model::write [spit [file join $work garbled.sizing] $text] $configuration $tables $work test
} -returnCodes error -match glob -result {*m2.w*}

test model-3.5 {a missing configuration is an error} -body {
    rainlight::model::write $shipped [file join $work none.toml] $tables $work test
} -returnCodes error -match glob -result {*none.toml*}

# Compiling

test model-4.1 {openvaf compiles the written model into a library} -body {
    set library [rainlight::model::compile [file join $work views veriloga rl_pixel.va] [file join $work rl_pixel.osdi]]
    expr {[file size $library] > 0}
} -result 1

test model-4.2 {a model that openvaf refuses is an error, and the command exits non-zero} -body {
    set broken [spit [file join $work broken.va] "module rl_pixel(a);\n  electrical a\nendmodule\n"]
    set code [catch {exec tclsh [file join $root bin rainlight] compile-model $broken [file join $work broken.osdi] 2>@1} output]
    list $code [file exists [file join $work broken.osdi]] [string match "*openvaf could not compile*" $output]
} -result {1 0 1}

test model-4.3 {a missing model file is an error naming it} -body {
    rainlight::model::compile [file join $work none.va] [file join $work none.osdi]
} -returnCodes error -match glob -result {*none.va: Verilog-A file not found}

# The comparison

test model-5.1 {the worst difference is found whether it comes first or last} -body {
    list [rainlight::model::worst {a -3.0 b 1.0 c 2.0}] [rainlight::model::worst {a 2.0 b 1.0 c -3.0}]
} -result {{a -3.0} {c -3.0}}

test model-5.2 {a difference that is not a number is an error} -body {
    rainlight::model::worst {a 1.0 b nan? c 2.0}
} -returnCodes error -result {'nan?' at b is not a number}

test model-5.3 {nothing to compare is an error} -body {
    rainlight::model::worst {}
} -returnCodes error -result {nothing to compare}

test model-5.4 {an output 1.99 mV off holds and 2.01 mV off misses} -body {
    set transistor [outputs 0.9 0.014]
    set held [lindex [rainlight::model::differences [outputs 0.9 0.014 [list col_7 [expr {0.802 + 0.00199}]]] $transistor] 0]
    set missed [lindex [rainlight::model::differences [outputs 0.9 0.014 [list col_7 [expr {0.802 - 0.00201}]]] $transistor] 0]
    list [lindex $held 0] [rainlight::model::verdict [lindex $held 1] 2.0] \
        [lindex $missed 0] [rainlight::model::verdict [lindex $missed 1] 2.0]
} -result {k7 HOLD k7 MISS}

test model-5.5 {a quarter-decade secant 1.99 % off holds and 2.01 % off misses, on either side} -body {
    set transistor [outputs 0.9 0.01]
    set result {}
    foreach share {1.0199 1.0201 0.9801 0.9799} {
        set model [outputs 0.9 0.01]
        for {set k 9} {$k <= 16} {incr k} {
            dict set model col_$k [expr {0.9 - $k * 0.01 - 0.01 * ($share - 1.0)}]
        }
        lassign [rainlight::model::differences $model $transistor] output slope
        lappend result [lindex $slope 0] [rainlight::model::verdict [lindex $slope 1] 2.0]
    }
    set result
} -result {k8-9 HOLD k8-9 MISS k8-9 HOLD k8-9 MISS}

test model-5.6 {a grid point missing from a run is an error} -body {
    rainlight::model::differences [dict remove [outputs 0.9 0.01] col_5] [outputs 0.9 0.01]
} -returnCodes error -result {no output at grid point 5}

test model-5.7 {a transistor-level output that rises with light is an error} -body {
    rainlight::model::differences [outputs 0.9 0.01] [outputs 0.9 -0.01]
} -returnCodes error -match glob -result {the transistor-level output does not fall with light*}

test model-5.8 {the sigma and settling bounds hold just inside and miss just past} -body {
    list [rainlight::model::verdict -9.99 10.0] [rainlight::model::verdict 10.01 10.0] \
        [rainlight::model::verdict 24.99 25.0] [rainlight::model::verdict -25.01 25.0]
} -result {HOLD MISS HOLD MISS}

test model-5.9 {a missing compiled model is an error} -body {
    rainlight::model::main $shipped $configuration $tables [file join $work none.osdi] $work 1
} -returnCodes error -match glob -result {*none.osdi: compiled model not found}

cleanupTests
