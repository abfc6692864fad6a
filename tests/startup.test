# ==============================================================================
# startup.test -- settling from enable and supply ramp
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root meas startup.tcl]
source [file join $cases signals.tcl]
set scratch [signals::scratch startup]

set defaults [dict create ten 100e-9 low 0.4 high 0.7 top 0.65 nominal 100e-6 tolerance 0.01]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# 7 ns steps, so that 100 ns and most crossings fall between samples
proc grid {stop args} {
    set times {}
    for {set k 0} {$k * 7e-9 <= $stop} {incr k} {
        lappend times [expr {$k * 7e-9}]
    }
    lappend times $stop {*}$args
    return [lsort -real -unique $times]
}

# ------------------------------------------------------------------------------
# Start-up runs
# ------------------------------------------------------------------------------

# vout rises at 0.5 V/us through 0.4 V at t_in and stops at peak, so it is at
# 0.55 V 300 ns and at 0.65 V 500 ns after t_in. ilf is 0 before the
# reference time, 130 uA up to t_settle and 100 uA with a 0.3 uA ripple from
# there on. glitches is a list of sample times and currents laid over it.
proc run {path reference t_in t_settle {glitches {}} {peak 0.9} {stop 4e-6}} {
    set times [grid $stop $t_settle {*}[dict keys $glitches]]
    set vout {}
    set ilf {}
    set k 0
    foreach t $times {
        lappend vout [expr {min($peak, max(0.0, 0.4 + 0.5e6 * ($t - $t_in)))}]
        set glitch ""
        foreach {time current} $glitches {
            if {$t == $time} {
                set glitch $current
            }
        }
        if {$glitch ne ""} {
            lappend ilf $glitch
        } elseif {$t < $reference} {
            lappend ilf 0.0
        } elseif {$t < $t_settle} {
            lappend ilf 130e-6
        } else {
            lappend ilf [expr {100e-6 + ($k % 2 ? 0.3e-6 : -0.3e-6)}]
        }
        incr k
    }
    return [signals::write $path {time vout ilf} [signals::columns $times $vout $ilf]]
}

# ------------------------------------------------------------------------------
# Enable with the filter preset
# ------------------------------------------------------------------------------

# The enable puts q fC on OUT in a 200 ns pulse from 150 ns, and OUT ends
# step mV from where it was at 100 ns. A 200 fC pulse and a 1 mV rise come
# before 100 ns and must be left out.
proc held {path q step} {
    set current {}
    signals::pulse current 20e-9 40e-9 5e-6
    signals::pulse current 150e-9 200e-9 [expr {$q * 1e-15 / 200e-9}]
    set level {}
    lappend level {0.0 0.0} {200e-9 2e-3} \
        [list 1e-6 [expr {1e-3 + $step * 1e-3}]] [list 3e-6 [expr {1e-3 + $step * 1e-3}]]
    set breaks {}
    foreach point [concat $current $level] {
        lappend breaks [lindex $point 0]
    }
    set times [grid 3e-6 {*}$breaks]
    set ilf [signals::values $current $times]
    set vout [signals::values $level $times 0.55]
    return [signals::write $path {time vout ilf} [signals::columns $times $vout $ilf]]
}

# ------------------------------------------------------------------------------
# Bench folders
# ------------------------------------------------------------------------------

proc bench {name en ramp {enable {-26.0 -26.0}}} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    run [file join $folder startup_en.txt] 100e-9 {*}$en
    run [file join $folder startup_ramp.txt] 0.0 {*}$ramp
    held [file join $folder startup_hold.txt] {*}$enable
    return $folder
}

proc figures {folder {options {}}} {
    return [startup::measure $folder [dict merge $::defaults $options]]
}

proc figure {folder name} {
    return [dict get [figures $folder] $name]
}

proc settle {path reference {options {}}} {
    startup::settle [wrdata::read $path] $reference [dict merge $::defaults $options]
}

# en: servo at 1.2045 us after the window at 1.0 us, settle 1.1045 us.
# ramp: servo at 0.9035 us before the window at 1.6 us, settle 1.6 us.
set ramp_worse [bench ramp_worse {1.0e-6 1.2045e-6} {1.6e-6 0.9035e-6} {-300.0 -26.0}]

# en: window at 2.1 us after the servo at 2.0235 us, settle 2.0 us.
# ramp: servo at 1.0015 us after the window at 0.8 us, settle 1.0015 us.
set en_worse [bench en_worse {2.1e-6 2.0235e-6} {0.8e-6 1.0015e-6} {450.0 12.0}]

# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

test startup-1.1 {window entry and top, interpolated} -body {
    set got [settle [file join $ramp_worse startup_en.txt] 100e-9]
    list [near [dict get $got t_in] 1.0e-6 1e-15] [near [dict get $got t_top] 1.5e-6 1e-15]
} -result {1 1}

test startup-1.2 {servo later than the window entry} -body {
    set got [settle [file join $ramp_worse startup_en.txt] 100e-9]
    list [near [dict get $got i_ref] 100e-6 0.3e-6] [dict get $got t_servo] \
        [near [dict get $got settle_us] 1.1045 1e-9]
} -result {1 1.2045e-6 1}

test startup-1.3 {window entry later than the servo, from time 0} -body {
    near [dict get [settle [file join $ramp_worse startup_ramp.txt] 0.0] settle_us] 1.6 1e-9
} -result 1

test startup-1.4 {en worse than ramp} -body {
    set got [figures $en_worse]
    list [near [dict get $got settle_en_us] 2.0 1e-9] \
        [near [dict get $got settle_ramp_us] 1.0015 1e-9] \
        [near [dict get $got settle_us] 2.0 1e-9]
} -result {1 1 1}

test startup-1.5 {ramp worse than en} -body {
    set got [figures $ramp_worse]
    list [near [dict get $got settle_en_us] 1.1045 1e-9] \
        [near [dict get $got settle_ramp_us] 1.6 1e-9] \
        [near [dict get $got settle_us] 1.6 1e-9]
} -result {1 1 1}

test startup-1.6 {a sample out of tolerance before top restarts the servo time} -body {
    # 101.5 uA at 1.4035 us, so the servo time moves to the next sample at
    # 1.407 us. 150 uA at 1.6 us lies after top and is left out.
    set path [run [file join $scratch glitch.txt] 100e-9 1.0e-6 1.2045e-6 \
        {1.4035e-6 101.5e-6 1.6e-6 150e-6}]
    set got [settle $path 100e-9]
    list [near [dict get $got t_servo] 1.407e-6 1e-15] [near [dict get $got settle_us] 1.307 1e-9]
} -result {1 1}

test startup-1.7 {tolerance option widens the band} -body {
    # The same glitch is 1.5 uA off, inside 2% of 100 uA
    set path [file join $scratch glitch.txt]
    near [dict get [settle $path 100e-9 {tolerance 0.02}] settle_us] 1.1045 1e-9
} -result 1

test startup-1.8 {enable charge and output step, negative} -body {
    set got [figures $ramp_worse]
    list [near [dict get $got q_enable_fc] -300.0 1e-6] [near [dict get $got out_step_mv] -26.0 1e-9]
} -result {1 1}

test startup-1.9 {enable charge and output step, positive} -body {
    set got [figures $en_worse]
    list [near [dict get $got q_enable_fc] 450.0 1e-6] [near [dict get $got out_step_mv] 12.0 1e-9]
} -result {1 1}

# ------------------------------------------------------------------------------
# Runs that cannot be measured
# ------------------------------------------------------------------------------

test startup-2.1 {run that never enters the window fails} -body {
    set path [run [file join $scratch low.txt] 100e-9 1.0e-6 1.2045e-6 {} 0.35]
    settle $path 100e-9
} -returnCodes error -match glob -result {*low.txt: vout never reaches 0.4 V}

test startup-2.2 {run that never reaches top fails} -body {
    set path [run [file join $scratch short.txt] 100e-9 1.0e-6 1.2045e-6 {} 0.6]
    settle $path 100e-9
} -returnCodes error -match glob -result {*short.txt: vout never reaches 0.65 V}

test startup-2.3 {current off tolerance at top fails} -body {
    set path [run [file join $scratch drift.txt] 100e-9 1.0e-6 1.2045e-6 {1.4985e-6 103e-6}]
    settle $path 100e-9
} -returnCodes error -match glob -result {*drift.txt: ilf is 2.87 uA from its value at the centre*not settled}

test startup-2.4 {vout in the window before the reference time fails} -body {
    settle [file join $ramp_worse startup_en.txt] 1.2e-6
} -returnCodes error -match glob -result {*before the reference time*}

test startup-2.5 {missing file fails} -body {
    set folder [file join $scratch missing]
    file copy $en_worse $folder
    file delete [file join $folder startup_hold.txt]
    figures $folder
} -returnCodes error -match glob -result {*startup_hold.txt: no such file}

test startup-2.6 {missing column fails} -body {
    set folder [file join $scratch column]
    file copy $en_worse $folder
    set path [file join $folder startup_ramp.txt]
    signals::rename_column $path $path vout v_out
    figures $folder
} -returnCodes error -match glob -result {*startup_ramp.txt: no column 'vout'*}

test startup-2.7 {garbled line fails} -body {
    set folder [file join $scratch garbled]
    file copy $en_worse $folder
    set path [file join $folder startup_en.txt]
    signals::replace_line $path $path 120 " 8.3e-07 0.1 x"
    figures $folder
} -returnCodes error -match glob -result {*startup_en.txt:120: not a finite number: 'x'}

test startup-2.8 {NaN fails} -body {
    set folder [file join $scratch nan]
    file copy $en_worse $folder
    set path [file join $folder startup_hold.txt]
    signals::replace_line $path $path 60 " 4.1e-07 nan 0.0"
    figures $folder
} -returnCodes error -match glob -result {*startup_hold.txt:60: not a finite number: 'nan'}

test startup-2.9 {top below the window centre fails} -body {
    figures $en_worse {top 0.5}
} -returnCodes error -match glob -result {window is inconsistent*}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

test startup-3.1 {command line with a folder} -body {
    lassign [signals::run [file join $root meas startup.tcl] $scratch --dir $ramp_worse] \
        status output errors
    list $status $output $errors
} -result {0 {settle_en_us = 1.1045
settle_ramp_us = 1.6
settle_us = 1.6
q_enable_fc = -300
out_step_mv = -26} {}}

test startup-3.2 {command line in the run folder} -body {
    lassign [signals::run [file join $root meas startup.tcl] $en_worse] status output errors
    list $status [lindex [split $output \n] 2] $errors
} -result {0 {settle_us = 2} {}}

test startup-3.3 {later enable time moves the en reference} -body {
    lassign [signals::run [file join $root meas startup.tcl] $en_worse --ten 200e-9] \
        status output errors
    list $status [lindex [split $output \n] 0]
} -result {0 {settle_en_us = 1.9}}

test startup-3.4 {command line fails on a missing file and prints no figure} -body {
    lassign [signals::run [file join $root meas startup.tcl] $scratch] status output errors
    list $status $output [string match {startup.tcl: *no such file} $errors]
} -result {1 {} 1}

test startup-3.5 {unknown option fails} -body {
    lassign [signals::run [file join $root meas startup.tcl] $en_worse --settle 1] \
        status output errors
    list $status $output [string match {startup.tcl: unknown option --settle*} $errors]
} -result {1 {} 1}

file delete -force $scratch
cleanupTests
