# ==============================================================================
# charge.test -- wrdata reader and charge per cycle
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root meas charge.tcl]
source [file join $cases signals.tcl]
set scratch [signals::scratch charge]
set plus [signals::pump [file join $scratch plus.txt] 230e-12 200e-12]
set minus [signals::pump [file join $scratch minus.txt] 200e-12 250e-12]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

proc run_script {args} {
    signals::run [file join $::root meas charge.tcl] $::scratch {*}$args
}

# ------------------------------------------------------------------------------
# Known charge
# ------------------------------------------------------------------------------

test charge-1.1 {UP wider by 30 ps gives +3 fC a cycle} -body {
    near [charge::per_cycle_fc $plus ilf 6.4e-9 64e-9 10] 3.0 1e-6
} -result 1

test charge-1.2 {window one cycle late still sees +3 fC} -body {
    near [charge::per_cycle_fc $plus ilf 6.4e-9 70.4e-9 9] 3.0 1e-6
} -result 1

test charge-1.3 {DN wider by 50 ps gives -5 fC a cycle} -body {
    near [charge::per_cycle_fc $minus ilf 6.4e-9 64e-9 10] -5.0 1e-6
} -result 1

test charge-1.4 {settling and the time after the window are left out} -body {
    set data [wrdata::read $plus]
    set whole [expr {1e15 * [charge::between $data ilf 0.0 134.4e-9]}]
    near $whole [expr {-600.0 + 500.0 + 10 * 3.0 + 800.0}] 1e-6
} -result 1

test charge-1.5 {one cycle fewer still averages per cycle} -body {
    near [charge::per_cycle_fc $plus ilf 6.4e-9 64e-9 9] 3.0 1e-6
} -result 1

test charge-1.6 {constant 1 uA over window ends between samples} -body {
    set rows {}
    foreach t {0.0 0.7e-9 3.3e-9 9.1e-9 15.2e-9 20.0e-9 25.0e-9} {
        lappend rows [list $t 1e-6]
    }
    signals::write [file join $scratch dc.txt] {time ilf} $rows
    near [charge::per_cycle_fc [file join $scratch dc.txt] ilf 6.4e-9 1.234e-9 3] 6.4 1e-9
} -result 1

test charge-1.7 {ramp integrates exactly with interpolated ends} -body {
    # i = 1 A/s * t, integral from 2 ns to 8.4 ns is (8.4^2 - 2^2)/2 * 1e-18 C
    set rows {}
    foreach t {0.0 1.1e-9 2.9e-9 5.0e-9 7.7e-9 9.0e-9} {
        lappend rows [list $t [expr {$t * 1.0}]]
    }
    signals::write [file join $scratch ramp.txt] {time ilf} $rows
    set q [charge::per_cycle_fc [file join $scratch ramp.txt] ilf 6.4e-9 2e-9 1]
    near $q [expr {(8.4 * 8.4 - 2.0 * 2.0) / 2.0 * 1e-3}] 1e-9
} -result 1

# ------------------------------------------------------------------------------
# Windows that cannot be measured
# ------------------------------------------------------------------------------

test charge-2.1 {window past the end of the data fails} -body {
    charge::per_cycle_fc $plus ilf 6.4e-9 64e-9 20
} -returnCodes error -match glob -result {*outside the data*}

test charge-2.2 {zero cycles fail} -body {
    charge::per_cycle_fc $plus ilf 6.4e-9 64e-9 0
} -returnCodes error -match glob -result {cycles must be*}

test charge-2.3 {fractional cycles fail} -body {
    charge::per_cycle_fc $plus ilf 6.4e-9 64e-9 2.5
} -returnCodes error -match glob -result {cycles must be*}

test charge-2.4 {negative period fails} -body {
    charge::per_cycle_fc $plus ilf -6.4e-9 64e-9 10
} -returnCodes error -match glob -result {period must be*}

# ------------------------------------------------------------------------------
# Bad input files
# ------------------------------------------------------------------------------

test charge-3.1 {missing file fails} -body {
    wrdata::read [file join $scratch nothing.txt]
} -returnCodes error -match glob -result {*no such file}

test charge-3.2 {missing column fails} -body {
    charge::per_cycle_fc [file join $cases tran_no_ilf.txt] ilf 1e-9 0 1
} -returnCodes error -match glob -result {*no column 'ilf'*}

test charge-3.3 {line with an extra field fails} -body {
    wrdata::read [file join $cases tran_garbled.txt]
} -returnCodes error -match glob -result {*tran_garbled.txt:4: 3 fields*}

test charge-3.4 {field that is not a number fails} -body {
    wrdata::read [file join $cases tran_text.txt]
} -returnCodes error -match glob -result {*tran_text.txt:4: not a finite number*}

test charge-3.5 {NaN fails} -body {
    wrdata::read [file join $cases tran_nan.txt]
} -returnCodes error -match glob -result {*not a finite number: 'nan'*}

test charge-3.6 {header without data fails} -body {
    wrdata::read [file join $cases tran_header_only.txt]
} -returnCodes error -match glob -result {*no data rows}

test charge-3.7 {file without a header fails} -body {
    wrdata::read [file join $cases tran_no_header.txt]
} -returnCodes error -match glob -result {*header line holds a number*}

test charge-3.8 {time running backwards fails} -body {
    charge::per_cycle_fc [file join $cases tran_backwards.txt] ilf 1e-9 0 1
} -returnCodes error -match glob -result {*runs backwards*}

test charge-3.9 {empty file fails} -body {
    close [open [file join $scratch empty.txt] w]
    wrdata::read [file join $scratch empty.txt]
} -returnCodes error -match glob -result {*empty file}

test charge-3.10 {complex vector read as real fails} -body {
    signals::write [file join $scratch complex.txt] {frequency v v} {{1 2 3}}
    wrdata::real [wrdata::read [file join $scratch complex.txt]] v
} -returnCodes error -match glob -result {*'v' has 2 columns*}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

test charge-4.1 {command line prints the charge per cycle} -body {
    run_script --start 64e-9 --cycles 10 $minus
} -result {0 {q_fc = -5} {}}

test charge-4.2 {command line fails on a missing file and prints no figure} -body {
    lassign [run_script [file join $scratch nothing.txt]] status output errors
    list $status $output [string match {charge.tcl: *no such file*} $errors]
} -result {1 {} 1}

test charge-4.3 {command line fails on an unknown option} -body {
    lassign [run_script --cycle 3 $minus] status output errors
    list $status $output [string match {*unknown option --cycle*} $errors]
} -result {1 {} 1}

file delete -force $scratch
cleanupTests
