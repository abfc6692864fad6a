# ==============================================================================
# results.test -- results table of the README from a sign-off report
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root doc results.tcl]

test results-1.1 {worst figure over the corners} -body {
    results::parse {0.881071 fC (at most 1.5) at ss_cold; 5 values from 0.37797 to 0.88107}
} -result {0.881071 fC {at most 1.5} ss_cold}

test results-1.2 {one corner, no list of values} -body {
    results::parse {0.8233319 mA (at most 1) at tt}
} -result {0.8233319 mA {at most 1} tt}

test results-1.3 {a lower limit} -body {
    results::parse {57.5398 deg (at least 45) at ss_cold; 5 values from 57.54 to 70.254}
} -result {57.5398 deg {at least 45} ss_cold}

test results-1.4 {text without a limit fails} -body {
    results::parse {1 of 120 runs gave no value: at tt sample 30}
} -returnCodes error -match glob -result {cannot read the item text*}

cleanupTests
