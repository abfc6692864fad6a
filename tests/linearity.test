# ==============================================================================
# linearity.test -- slopes and bow of charge against phase error
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas linearity.tcl]
source [file join $root tests cases signals.tcl]
set scratch [signals::scratch linearity]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# ------------------------------------------------------------------------------
# Synthetic sweeps
# ------------------------------------------------------------------------------

# Writes a sweep from -2 to +2 ns in 0.1 ns steps. Each VOUT gets a body that
# gives q in C from the phase p in s, as an expr on $p.
proc sweep {name bodies} {
    set path [file join $::scratch $name.txt]
    set f [open $path w]
    puts $f "# phase_s vout_v q_c"
    for {set k -20} {$k <= 20} {incr k} {
        set p [expr {$k * 0.1e-9}]
        foreach {vout body} $bodies {
            puts $f [format "%.6e %.6e %.6e" $p $vout [expr $body]]
        }
    }
    close $f
    return $path
}

proc figures {path} {
    return [linearity::figures [linearity::read $path] 100e-6 0.2e-9 2e-9]
}

proc pick {figures names} {
    lmap name $names {format %.4f [dict get $figures $name]}
}

set ideal [sweep ideal {
    0.40 {100e-6 * $p}
    0.55 {100e-6 * $p}
    0.70 {100e-6 * $p}
}]

# 105 uA for UP leads, 97 uA for DN leads, 0.5 fC offset
set bent [sweep bent {
    0.55 {0.5e-15 + ($p >= 0 ? 105e-6 : 97e-6) * $p}
}]

# Bumps at +1 and -1 ns, the larger one on either side
set bump_up [sweep bump_up {
    0.55 {100e-6 * $p + (abs($p - 1e-9) < 1e-12 ? 3e-15 : 0) + (abs($p + 1e-9) < 1e-12 ? -1e-15 : 0)}
}]
set bump_dn [sweep bump_dn {
    0.55 {100e-6 * $p + (abs($p - 1e-9) < 1e-12 ? 1e-15 : 0) + (abs($p + 1e-9) < 1e-12 ? -3e-15 : 0)}
}]

# Larger bow at 0.40 V, then at 0.70 V
set low_worse [sweep low_worse {
    0.40 {100e-6 * $p + (abs($p - 0.5e-9) < 1e-12 ? 5e-15 : 0)}
    0.70 {100e-6 * $p + (abs($p - 0.5e-9) < 1e-12 ? 2e-15 : 0)}
}]
set high_worse [sweep high_worse {
    0.40 {100e-6 * $p + (abs($p - 0.5e-9) < 1e-12 ? 2e-15 : 0)}
    0.70 {100e-6 * $p + (abs($p - 0.5e-9) < 1e-12 ? 5e-15 : 0)}
}]

set half    [sweep half    {0.55 {50e-6 * $p}}]
set swapped [sweep swapped {0.55 {-100e-6 * $p}}]

# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

test linearity-1.1 {straight line through zero at 100 uA} -body {
    set got [figures $ideal]
    list [pick $got {slope_pos_0p40_ua slope_neg_0p40_ua slope_pos_0p70_ua slope_neg_0p70_ua}] \
        [near [dict get $got worst_dev_fc] 0.0 1e-6]
} -result {{100.0000 100.0000 100.0000 100.0000} 1}

test linearity-1.2 {unequal slopes keep their sides, offset does not move them} -body {
    pick [figures $bent] {slope_pos_0p55_ua slope_neg_0p55_ua dev_0p55_fc}
} -result {105.0000 97.0000 10.5000}

test linearity-1.3 {worst bow on the UP side} -body {
    pick [figures $bump_up] {dev_0p55_fc worst_dev_fc}
} -result {3.0000 3.0000}

test linearity-1.4 {worst bow on the DN side} -body {
    pick [figures $bump_dn] {dev_0p55_fc worst_dev_fc}
} -result {3.0000 3.0000}

test linearity-1.5 {worst over VOUT, larger at 0.40 V} -body {
    pick [figures $low_worse] {dev_0p40_fc dev_0p70_fc worst_dev_fc}
} -result {5.0000 2.0000 5.0000}

test linearity-1.6 {worst over VOUT, larger at 0.70 V} -body {
    pick [figures $high_worse] {dev_0p40_fc dev_0p70_fc worst_dev_fc}
} -result {2.0000 5.0000 5.0000}

test linearity-1.7 {half the current halves both slopes} -body {
    pick [figures $half] {slope_pos_0p55_ua slope_neg_0p55_ua dev_0p55_fc}
} -result {50.0000 50.0000 100.0000}

test linearity-1.8 {swapped sign gives negative slopes} -body {
    pick [figures $swapped] {slope_pos_0p55_ua slope_neg_0p55_ua dev_0p55_fc}
} -result {-100.0000 -100.0000 400.0000}

# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

proc broken {name lines} {
    set path [file join $::scratch $name.txt]
    set f [open $path w]
    puts $f [join $lines \n]
    close $f
    return $path
}

test linearity-2.1 {missing file fails} -body {
    linearity::read [file join $scratch nothing.txt]
} -returnCodes error -match glob -result {*nothing.txt: no such file}

test linearity-2.2 {short line fails} -body {
    linearity::read [broken short {{# phase_s vout_v q_c} {0 0.55 0} {1e-10 0.55}}]
} -returnCodes error -match glob -result {*short.txt:3: 2 fields, expected 3}

test linearity-2.3 {word in place of a number fails} -body {
    linearity::read [broken word {{# phase_s vout_v q_c} {0 0.55 0} {1e-10 0.55 q}}]
} -returnCodes error -match glob -result {*word.txt:3: not a finite number: 'q'}

test linearity-2.4 {nan fails} -body {
    linearity::read [broken nan {{# phase_s vout_v q_c} {0 0.55 nan}}]
} -returnCodes error -match glob -result {*nan.txt:2: not a finite number: 'nan'}

test linearity-2.5 {header alone fails} -body {
    linearity::read [broken header {{# phase_s vout_v q_c}}]
} -returnCodes error -match glob -result {*header.txt: no data rows}

test linearity-2.6 {VOUT off the 10 mV grid fails} -body {
    linearity::read [broken grid {{# phase_s vout_v q_c} {0 0.553 0}}]
} -returnCodes error -match glob -result {*grid.txt:2: VOUT 0.553 is not on a 10 mV grid}

test linearity-2.7 {fit window with one point fails} -body {
    set path [broken narrow {{# phase_s vout_v q_c} {-2e-10 0.55 -2e-14} {0 0.55 0}
        {2e-10 0.55 2e-14} {1e-9 0.55 1e-13}}]
    figures $path
} -returnCodes error -result {VOUT 0p55: 1 points between -2e-9 and -2e-10 s, a line needs two}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

test linearity-3.1 {command line prints every figure} -body {
    lassign [signals::run [file join $root meas linearity.tcl] $scratch $bent] status output errors
    list $status $output $errors
} -result {0 {slope_pos_0p55_ua = 105
slope_neg_0p55_ua = 97
dev_0p55_fc = 10.5
worst_dev_fc = 10.5} {}}

test linearity-3.2 {command line fails on a garbled file and prints no figure} -body {
    lassign [signals::run [file join $root meas linearity.tcl] $scratch \
        [file join $scratch short.txt]] status output errors
    list $status $output [string match {linearity.tcl: *short.txt:3: *} $errors]
} -result {1 {} 1}

test linearity-3.3 {command line rejects a nominal current of zero} -body {
    lassign [signals::run [file join $root meas linearity.tcl] $scratch --nominal 0 $bent] \
        status output errors
    list $status $output $errors
} -result {1 {} {linearity.tcl: nominal must be a positive number, got '0'}}

file delete -force $scratch
cleanupTests
