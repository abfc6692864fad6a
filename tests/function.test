# ==============================================================================
# function.test -- pump currents and dummy-node tracking
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root meas function.tcl]
source [file join $cases signals.tcl]
set scratch [signals::scratch function]

set period 6.4e-9
set start  64e-9
set cycles 50
set lead   1e-9

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# Writes function.txt into a new folder. The net filter current is +iup for
# the lead time of every cycle in phase 1 and -idn in phase 2, starting 50 ps
# after the first edge so that no pulse straddles a phase boundary. vdum sits
# 1.5 mV above vout. It rises to 7 mV in the middle of cycle spike, falls to
# 4.5 mV below vout just after every first edge, and is at edge_mv from 145
# to 35 ps before the first edge of cycle edge_cycle. Large excursions before
# start and after the run must be left out.
proc bench {name iup idn spike edge_cycle edge_mv} {
    global period start cycles lead
    set folder [file join $::scratch $name]
    file mkdir $folder

    set current {}
    set offset {}
    signals::pulse current 20e-9 2e-9 1e-3
    signals::pulse offset 30e-9 1e-9 20e-3
    for {set k 0} {$k < 2 * $cycles} {incr k} {
        set edge [expr {$start + $k * $period}]
        set height [expr {$k < $cycles ? $iup : -$idn}]
        signals::pulse current [expr {$edge + 50e-12}] $lead $height
        signals::pulse offset [expr {$edge + 20e-12}] 280e-12 -6e-3
        if {$k == $spike} {
            signals::pulse offset [expr {$edge + 3e-9}] 100e-12 [expr {7e-3 - 1.5e-3}]
        }
        if {$k == $edge_cycle} {
            signals::pulse offset [expr {$edge - 150e-12}] 120e-12 [expr {$edge_mv * 1e-3 - 1.5e-3}]
        }
    }
    set end [expr {$start + 2 * $cycles * $period}]
    signals::pulse current [expr {$end + 1e-9}] 1e-9 2e-3
    signals::pulse offset [expr {$end + 1e-9}] 1e-9 15e-3

    set stop [expr {$end + $period}]
    set times [signals::grid $stop $current $offset]
    set ilf [signals::values $current $times]
    set vout {}
    foreach t $times {
        lappend vout [expr {0.5 + 1e5 * $t}]
    }
    set vdum {}
    foreach v $vout d [signals::values $offset $times 1.5e-3] {
        lappend vdum [expr {$v + $d}]
    }
    signals::write [file join $folder function.txt] {time ilf vout vdum} \
        [signals::columns $times $ilf $vout $vdum]
    return $folder
}

proc measure {folder} {
    set options [dict create period $::period start $::start cycles-each $::cycles \
        lead $::lead nominal 100e-6]
    return [function::measure [wrdata::read [file join $folder function.txt]] $options]
}

# Worse current and spike in phase 1, then both in phase 2
set first  [bench first  103e-6 97.5e-6 20 10 2.5]
set second [bench second 98.8e-6 104.1e-6 70 90 3.0]

# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

test function-1.1 {UP and DN currents from the lead charge} -body {
    set got [measure $first]
    list [near [dict get $got iup_ua] 103.0 1e-6] [near [dict get $got idn_ua] 97.5 1e-6]
} -result {1 1}

test function-1.2 {current error, UP worse} -body {
    near [dict get [measure $first] icp_err_pct] 3.0 1e-6
} -result 1

test function-1.3 {current error, DN worse} -body {
    near [dict get [measure $second] icp_err_pct] 4.1 1e-6
} -result 1

test function-1.4 {largest vdum - vout, spike in phase 1} -body {
    near [dict get [measure $first] vdum_err_mv] 7.0 1e-6
} -result 1

test function-1.5 {largest vdum - vout, spike in phase 2} -body {
    near [dict get [measure $second] vdum_err_mv] 7.0 1e-6
} -result 1

test function-1.6 {sampled before the edge, not in the dip after it} -body {
    list [near [dict get [measure $first] vdum_edge_mv] 2.5 1e-6] \
        [near [dict get [measure $second] vdum_edge_mv] 3.0 1e-6]
} -result {1 1}

test function-1.7 {a cycle count that splits the phases wrongly shows up} -body {
    set options [dict create period $period start $start cycles-each 40 \
        lead $lead nominal 100e-6]
    set got [function::measure [wrdata::read [file join $first function.txt]] $options]
    expr {[dict get $got icp_err_pct] > 10.0}
} -result 1

# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

test function-2.1 {missing file fails} -body {
    measure [file join $scratch nowhere]
} -returnCodes error -match glob -result {*function.txt: no such file}

test function-2.2 {missing column fails} -body {
    set folder [file join $scratch column]
    file mkdir $folder
    signals::rename_column [file join $first function.txt] [file join $folder function.txt] vdum vdummy
    measure $folder
} -returnCodes error -match glob -result {*no column 'vdum'*}

test function-2.3 {garbled line fails} -body {
    set folder [file join $scratch garbled]
    file mkdir $folder
    signals::replace_line [file join $first function.txt] [file join $folder function.txt] 500 "1.2e-8 0.0 0.5"
    measure $folder
} -returnCodes error -match glob -result {*function.txt:500: 3 fields, header has 4}

test function-2.4 {run shorter than both phases fails} -body {
    set options [dict create period $period start $start cycles-each 60 \
        lead $lead nominal 100e-6]
    function::measure [wrdata::read [file join $first function.txt]] $options
} -returnCodes error -match glob -result {*outside the data*}

test function-2.5 {zero lead fails} -body {
    set options [dict create period $period start $start cycles-each 50 \
        lead 0 nominal 100e-6]
    function::measure [wrdata::read [file join $first function.txt]] $options
} -returnCodes error -match glob -result {lead must be a positive number*}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

test function-3.1 {command line in the run folder} -body {
    lassign [signals::run [file join $root meas function.tcl] $second] status output errors
    list $status $output $errors
} -result {0 {iup_ua = 98.8
idn_ua = 104.1
icp_err_pct = 4.1
vdum_err_mv = 7
vdum_edge_mv = 3} {}}

test function-3.2 {command line fails on a missing file and prints no figure} -body {
    lassign [signals::run [file join $root meas function.tcl] $scratch] status output errors
    list $status $output [string match {function.tcl: *no such file} $errors]
} -result {1 {} 1}

file delete -force $scratch
cleanupTests
