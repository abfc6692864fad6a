# ==============================================================================
# crossings.test -- crossings table generator
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases crossings]
source [file join $root doc crossings.tcl]

test crossings-1.1 {rows in file order, corners in the order given} -body {
    crossings::table [list [file join $cases values.csv]] {ff_lowv ss_cold_bcs}
} -result [join {
    ".. list-table::"
    "   :header-rows: 1"
    ""
    "   * - Row"
    "     - ff_lowv"
    "     - ss_cold_bcs"
    "   * - lead_response (%)"
    "     - 4.35"
    "     - 16.7"
    "   * - charge_per_cycle (fC)"
    "     - 0.23"
    "     - 1.04"
    "   * - dum_noise (1)"
    "     - 6.123"
    "     - no value"
} \n]

test crossings-1.2 {a corner with no value anywhere fails} -body {
    crossings::table [list [file join $cases values.csv]] {nokit_corner}
} -returnCodes error -match glob -result {*no value at any of the corners nokit_corner}

test crossings-1.3 {a value that is not a number fails} -body {
    crossings::table [list [file join $cases garbled.csv]] {ff_lowv}
} -returnCodes error -match glob -result {*garbled.csv:2: value 'nan' is not a number}

test crossings-1.4 {a missing file fails} -body {
    crossings::table [list [file join $cases gone.csv]] {ff_lowv}
} -returnCodes error -match glob -result {*gone.csv*}

test crossings-1.5 {a later file replaces a value and fills a gap} -body {
    set table [crossings::table [list [file join $cases values.csv] [file join $cases rerun.csv]] {ff_lowv ss_cold_bcs}]
    lrange [split $table \n] 7 end
} -result [list "     - 4.5" "     - 16.7" "   * - charge_per_cycle (fC)" "     - 0.23" "     - 1.04" "   * - dum_noise (1)" "     - 6.123" "     - 7.5"]

test crossings-1.6 {a 3 sigma row shows both ends at its corner, and no value elsewhere} -body {
    crossings::table [list [file join $cases samples.csv]] {tt ss_cold}
} -result [join {
    ".. list-table::"
    "   :header-rows: 1"
    ""
    "   * - Row"
    "     - tt"
    "     - ss_cold"
    "   * - mismatch_random (%)"
    "     - -0.5 to 1.75 (3 sigma about the mean, 30 samples)"
    "     - no value"
    "   * - charge_per_cycle (fC)"
    "     - 0.37"
    "     - 1.08"
} \n]

test crossings-1.7 {a third value of a 3 sigma row fails} -body {
    crossings::table [list [file join $cases samples_third.csv]] {tt}
} -returnCodes error -match glob -result {*samples_third.csv:4: a third value or a second count for mismatch_random at tt}

test crossings-1.8 {a where with a comma that is not a 3 sigma entry fails} -body {
    crossings::table [list [file join $cases samples_where.csv]] {tt}
} -returnCodes error -match glob -result {*samples_where.csv:2: where 'tt, mean of 30 samples' is neither a corner nor a 3 sigma entry}

test crossings-1.9 {a second plain value at one corner of one file fails} -body {
    set path [file join [tcltest::temporaryDirectory] twice.csv]
    set f [open $path w]
    puts $f "row,where,value,unit,netlist\ncharge_per_cycle,tt,0.37,fC,schematic\ncharge_per_cycle,tt,0.38,fC,schematic"
    close $f
    crossings::table [list $path] {tt}
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*twice.csv:3: a second value for charge_per_cycle at tt}

cleanupTests
