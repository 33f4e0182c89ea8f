package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib rainlight]
package require rainlight::grid

# Counts

test count-1 {on-grid values give their counts} -body {
    lmap value {0.3 0.35 1 0.905 8 0.005 .5 1e-1 1.0 0 -0.3} {rainlight::grid::count $value}
} -result {60 70 200 181 1600 1 100 20 200 0 -60}

test count-2 {a value carrying float noise still lands on its step} -body {
    list [rainlight::grid::count 0.30000000000000004] [rainlight::grid::count 0.9049999999999999] \
        [rainlight::grid::count [expr {0.1 + 0.2}]]
} -result {60 181 60}

test count-3 {a value one nanometre off the grid is refused, naming it} -body {
    rainlight::grid::count 0.301 W
} -returnCodes error -result {W 0.301 um is not on the 5 nm grid}

test count-4 {a value one picometre off the grid is refused} -body {
    rainlight::grid::count 0.300001 L
} -returnCodes error -result {L 0.300001 um is not on the 5 nm grid}

test count-5 {the default name is size} -body {
    rainlight::grid::count 0.4123
} -returnCodes error -result {size 0.4123 um is not on the 5 nm grid}

test count-6 {a word is not a number} -body {
    rainlight::grid::count abc W
} -returnCodes error -result {W 'abc' is not a number of um}

test count-7 {a unit suffix, a hex number, inf and an empty string are refused} -body {
    lmap value {0.3u 0x10 Inf {} { 0.3}} {
        catch {rainlight::grid::count $value W} message
        set message
    }
} -result {{W '0.3u' is not a number of um} {W '0x10' is not a number of um} {W 'Inf' is not a number of um} {W '' is not a number of um} {W ' 0.3' is not a number of um}}

test count-8 {a number too large for a float is refused} -body {
    rainlight::grid::count 1e400 W
} -returnCodes error -result {W 1e400 um is out of range}

# Decimal text

test um-1 {counts as the shortest decimal in um} -body {
    lmap count {60 70 200 181 1600 1 0 -60 -181} {rainlight::grid::um $count}
} -result {0.3 0.35 1 0.905 8 0.005 0 -0.3 -0.905}

test um-2 {every count from 1 to 2000 goes back to itself, with no trailing zero} -body {
    set wrong {}
    for {set count 1} {$count <= 2000} {incr count} {
        set text [rainlight::grid::um $count]
        set expected [regsub {\.?0+$} [format %.3f [expr {$count * 5 / 1000.0}]] ""]
        if {$text ne $expected || [rainlight::grid::count $text] != $count} {
            lappend wrong $count $text
        }
    }
    set wrong
} -result {}

test um-3 {a count that is not a whole number is refused} -body {
    rainlight::grid::um 60.5
} -returnCodes error -result {'60.5' is not a whole count of grid steps}

test pm-1 {counts in picometres} -body {
    lmap count {1 60 181 1600} {rainlight::grid::pm $count}
} -result {5000 300000 905000 8000000}

# Grid points around a length

test below-1 {the last grid point strictly below a length} -body {
    lmap pm {908000 600000 605000 5001 5000 4999 1 0} {rainlight::grid::below $pm}
} -result {181 119 120 1 0 0 0 -1}

test above-1 {the first grid point at or above a length} -body {
    lmap pm {908000 600000 605000 5001 5000 4999 1 0} {rainlight::grid::above $pm}
} -result {182 120 121 2 1 1 1 0}

test above-2 {a length that is not whole picometres is refused} -body {
    rainlight::grid::above 6e5
} -returnCodes error -result {'6e5' is not a whole number of pm}

cleanupTests
