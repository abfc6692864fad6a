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

set defaults [dict create ten 100e-9 low 0.4 high 0.7 nominal 100e-6 tolerance 0.01 hold 200e-9 \
    rep_band 10e-3 dum_after 10e-6]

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

# vout, the offset of REP from OUT and the filter current are piecewise-linear
# point lists. vrep carries a 2 mV ripple on top of the offset, so a band of
# 10 mV holds an offset of up to 8 mV.
proc run {path vout offset {current {{0.0 0.0}}} {stop 3e-6}} {
    set times [grid $stop]
    set level [signals::values $vout $times]
    set apart [signals::values $offset $times]
    set ilf   [signals::values $current $times]
    set vrep {}
    set k 0
    foreach v $level extra $apart {
        set ripple [expr {$k % 2 ? 2e-3 : -2e-3}]
        lappend vrep [expr {$v + $extra + $ripple}]
        incr k
    }
    return [signals::write $path {time vout vrep ilf} \
        [signals::columns $times $level $vrep $ilf]]
}

# vout rises at 1 V/us through 0.4 V at t_in and stops at 0.55 V
proc rise {t_in} {
    return [list {0.0 0.0} [list [expr {$t_in - 0.4e-6}] 0.0] \
        [list [expr {$t_in + 0.15e-6}] 0.55]]
}

# Offset of 300 mV that drops within 1 ps to 5 mV at time
proc drop {time {after 5e-3} {sign 1}} {
    set high [expr {$sign * 0.3}]
    return [list [list 0.0 $high] [list $time $high] \
        [list [expr {$time + 1e-12}] [expr {$sign * $after}]]]
}

# Run with vout entering at t_vout and REP meeting OUT from t_servo. The
# settle time is the first 7 ns sample after the later of the two.
proc simple {path t_vout t_servo {stop 3e-6}} {
    run $path [rise $t_vout] [drop $t_servo] {{0.0 0.0}} $stop
}

# ------------------------------------------------------------------------------
# Enable with the filter preset
# ------------------------------------------------------------------------------

# The enable puts q fC on OUT in a 200 ns pulse from 150 ns, and OUT ends
# step mV from where it was at 100 ns. A 200 fC pulse and a 1 mV rise come
# before 100 ns and must be left out. DUM sits 5 mV off OUT until 4 us,
# then dum mV off, with a 10 ns spike of spike mV at 10.2 us.
proc held {path q step {dum 0.3} {spike 0.0} {stop 10.4e-6}} {
    set current {}
    signals::pulse current 20e-9 40e-9 5e-6
    signals::pulse current 150e-9 200e-9 [expr {$q * 1e-15 / 200e-9}]
    set level {}
    lappend level {0.0 0.0} {200e-9 2e-3} \
        [list 1e-6 [expr {1e-3 + $step * 1e-3}]] [list $stop [expr {1e-3 + $step * 1e-3}]]
    set offset [list {0.0 5e-3} {4e-6 5e-3}]
    foreach t {4.000001e-6 10.2e-6 10.200001e-6 10.21e-6 10.210001e-6} \
            v [list $dum $dum [expr {max($dum, $spike)}] [expr {max($dum, $spike)}] $dum] {
        lappend offset [list $t [expr {$v * 1e-3}]]
    }
    set breaks {}
    foreach point [concat $current $level $offset] {
        lappend breaks [lindex $point 0]
    }
    set times {}
    foreach t [grid 3e-6 {*}$breaks] {
        if {$t <= $stop} {
            lappend times $t
        }
    }
    for {set t 3.1e-6} {$t < $stop} {set t [expr {$t + 0.1e-6}]} {
        lappend times $t
    }
    lappend times $stop
    set times [lsort -real -unique $times]
    set ilf [signals::values $current $times]
    set vout [signals::values $level $times 0.55]
    set apart [signals::values $offset $times]
    set vdum {}
    foreach v $vout extra $apart {
        lappend vdum [expr {$v + $extra}]
    }
    return [signals::write $path {time vout vdum ilf} [signals::columns $times $vout $vdum $ilf]]
}

# ------------------------------------------------------------------------------
# Bench folders
# ------------------------------------------------------------------------------

# en and ramp are {t_vout t_servo} of each run
# low and high are the enable runs at the window ends, {q step dum spike}
proc bench {name en ramp {low {-26.0 -26.0}} {high {-26.0 -26.0}}} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    simple [file join $folder startup_en.txt] {*}$en 3e-6
    simple [file join $folder startup_ramp.txt] {*}$ramp 4e-6
    held [file join $folder startup_enable_0.40.txt] {*}$low
    held [file join $folder startup_enable_0.70.txt] {*}$high
    return $folder
}

proc figures {folder {options {}}} {
    return [startup::measure $folder [dict merge $::defaults $options]]
}

proc settle {path reference {options {}}} {
    startup::settle [wrdata::read $path] $reference [dict merge $::defaults $options]
}

proc settle_us {path reference {options {}}} {
    dict get [settle $path $reference $options] settle_us
}

# en: window at 1.0 us after the servo at 0.6 us, settled at 1.001 us.
# ramp: servo at 1.5 us after the window at 0.8 us, settled at 1.505 us.
# enable: -300 fC and -26 mV at 0.40 V, DUM 0.3 mV off at both ends.
set ramp_worse [bench ramp_worse {1.0e-6 0.6e-6} {0.8e-6 1.5e-6} {-300.0 -26.0} {100.0 8.0}]

# en: servo at 1.9 us after the window at 0.5 us, settled at 1.904 us.
# ramp: window at 1.2 us after the servo at 0.7 us, settled at 1.204 us.
# enable: 450 fC and 12 mV at 0.70 V, DUM 1.5 mV off at 0.40 V with a
# 4 mV spike at 0.70 V.
set en_worse [bench en_worse {0.5e-6 1.9e-6} {1.2e-6 0.7e-6} {-20.0 -3.0 1.5} {450.0 12.0 0.3 4.0}]

# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

test startup-1.1 {window entry after the servo settles} -body {
    set got [settle [file join $ramp_worse startup_en.txt] 100e-9]
    list [near [dict get $got t_settle] 1.001e-6 1e-15] \
        [near [dict get $got settle_us] 0.901 1e-9]
} -result {1 1}

test startup-1.2 {servo settles after the window entry} -body {
    set got [settle [file join $en_worse startup_en.txt] 100e-9]
    list [near [dict get $got t_settle] 1.904e-6 1e-15] \
        [near [dict get $got settle_us] 1.804 1e-9]
} -result {1 1}

test startup-1.3 {ramp run measured from time 0} -body {
    list [near [settle_us [file join $ramp_worse startup_ramp.txt] 0.0] 1.505 1e-9] \
        [near [settle_us [file join $en_worse startup_ramp.txt] 0.0] 1.204 1e-9]
} -result {1 1}

test startup-1.4 {REP below OUT gives the same settle time} -body {
    set path [run [file join $scratch below.txt] [rise 0.5e-6] [drop 1.9e-6 5e-3 -1]]
    near [settle_us $path 100e-9] 1.804 1e-9
} -result 1

test startup-1.5 {en worse than ramp} -body {
    set got [figures $en_worse]
    list [near [dict get $got settle_en_us] 1.804 1e-9] \
        [near [dict get $got settle_ramp_us] 1.204 1e-9] \
        [near [dict get $got settle_us] 1.804 1e-9]
} -result {1 1 1}

test startup-1.6 {ramp worse than en} -body {
    set got [figures $ramp_worse]
    list [near [dict get $got settle_en_us] 0.901 1e-9] \
        [near [dict get $got settle_ramp_us] 1.505 1e-9] \
        [near [dict get $got settle_us] 1.505 1e-9]
} -result {1 1 1}

test startup-1.7 {servo glitch after settling moves the settle time} -body {
    # A 30 mV pulse from 2.0 to 2.01 us covers the samples at 2.002 and
    # 2.009 us, so the run settles again at 2.016 us.
    set offset [drop 1.2e-6]
    signals::pulse offset 2.0e-6 10e-9 30e-3
    set path [run [file join $scratch glitch.txt] [rise 0.5e-6] $offset]
    set got [settle $path 100e-9]
    list [near [dict get $got t_settle] 2.016e-6 1e-15] \
        [near [dict get $got settle_us] 1.916 1e-9]
} -result {1 1}

test startup-1.8 {overshoot above the window} -body {
    # vout peaks at 0.75 V and falls back through 0.7 V at 1.15 us
    set path [run [file join $scratch overshoot.txt] \
        {{0.0 0.0} {0.3e-6 0.0} {1.05e-6 0.75} {1.35e-6 0.6}} [drop 0.6e-6]]
    near [settle_us $path 100e-9] 1.055 1e-9
} -result 1

test startup-1.9 {rep_band option widens the servo band} -body {
    # An offset of 15 mV from 1.2 to 1.6 us lies inside a 20 mV band only
    set offset [list {0.0 0.3} {1.2e-6 0.3} {1.200001e-6 15e-3} \
        {1.6e-6 15e-3} {1.600001e-6 5e-3}]
    set path [run [file join $scratch band.txt] [rise 0.5e-6] $offset]
    list [near [settle_us $path 100e-9] 1.503 1e-9] \
        [near [settle_us $path 100e-9 {rep_band 20e-3}] 1.104 1e-9]
} -result {1 1}

test startup-1.9b {filter current away from its final value} -body {
    # 100 uA into the filter until 1.4 us, then 1.5 uA until 1.7 us, then
    # none. 1.5 uA lies inside a 2 % band of 100 uA only.
    set current [list {0.0 100e-6} {1.4e-6 100e-6} {1.400001e-6 1.5e-6} \
        {1.7e-6 1.5e-6} {1.700001e-6 0.0}]
    set path [run [file join $scratch acquire.txt] [rise 0.5e-6] [drop 0.6e-6] $current]
    list [near [settle_us $path 100e-9] 1.601 1e-9] \
        [near [settle_us $path 100e-9 {tolerance 0.02}] 1.307 1e-9]
} -result {1 1}

test startup-1.9c {negative filter current is held to the same band} -body {
    set current [list {0.0 -100e-6} {1.4e-6 -100e-6} {1.400001e-6 -1.5e-6} \
        {1.7e-6 -1.5e-6} {1.700001e-6 0.0}]
    set path [run [file join $scratch release.txt] [rise 0.5e-6] [drop 0.6e-6] $current]
    near [settle_us $path 100e-9] 1.601 1e-9
} -result 1

test startup-1.10 {enable charge and output step, negative at the low end} -body {
    set got [figures $ramp_worse]
    list [near [dict get $got q_enable_fc] -300.0 1e-6] [near [dict get $got enable_step_mv] 26.0 1e-9] \
        [near [dict get $got enable_dum_mv] 0.3 1e-9]
} -result {1 1 1}

test startup-1.11 {enable charge and output step, positive at the high end} -body {
    set got [figures $en_worse]
    list [near [dict get $got q_enable_fc] 450.0 1e-6] [near [dict get $got enable_step_mv] 12.0 1e-9]
} -result {1 1}

test startup-1.11a {swing of OUT on the way beyond its final step} -body {
    # OUT is 1 mV above its value at ten at 200 ns and ends 0.5 and 0.2 mV
    # above it at the two window ends
    set folder [bench swing {1.0e-6 0.6e-6} {0.8e-6 1.5e-6} {10.0 0.5} {10.0 0.2}]
    set got [figures $folder]
    list [near [dict get $got enable_step_mv] 0.5 1e-9] [near [dict get $got enable_swing_mv] 1.0 1e-9]
} -result {1 1}

test startup-1.11b {DUM spike after 10 us counts, offset before it does not} -body {
    set got [figures $en_worse]
    near [dict get $got enable_dum_mv] 4.0 1e-9
} -result 1

test startup-1.11c {DUM read from a later time with the dum_after option} -body {
    # from 10.3 us only the steady 1.5 mV at 0.40 V remains
    set got [figures $en_worse {dum_after 10.2e-6}]
    near [dict get $got enable_dum_mv] 1.5 1e-9
} -result 1

test startup-1.12 {hold option shortens the settled stretch needed} -body {
    # Settled at 2.905 us, 95 ns before the end of the run
    set path [simple [file join $scratch late.txt] 0.5e-6 2.9e-6]
    near [settle_us $path 100e-9 {hold 50e-9}] 2.805 1e-9
} -result 1

# ------------------------------------------------------------------------------
# Runs that cannot be measured
# ------------------------------------------------------------------------------

test startup-2.1 {vout above the window at the end fails} -body {
    set path [run [file join $scratch high.txt] \
        {{0.0 0.0} {0.3e-6 0.0} {1.05e-6 0.75}} [drop 0.6e-6]]
    settle $path 100e-9
} -returnCodes error -match glob \
    -result {*high.txt: unsettled at the last sample (3 us): vout is 0.75 V, 50 mV above 0.7 V}

test startup-2.2 {vout below the window at the end fails} -body {
    set path [run [file join $scratch low.txt] {{0.0 0.0} {3e-6 0.35}} [drop 0.6e-6]]
    settle $path 100e-9
} -returnCodes error -match glob \
    -result {*low.txt: unsettled at the last sample*vout is 0.35 V, 50 mV below 0.4 V}

test startup-2.3 {REP away from OUT at the end fails} -body {
    # An offset of 30 mV plus 2 mV of ripple at the last sample
    set path [run [file join $scratch drift.txt] [rise 0.5e-6] [drop 1.2e-6 30e-3]]
    settle $path 100e-9
} -returnCodes error -match glob \
    -result {*drift.txt: unsettled at the last sample*vrep - vout is 32 mV, 22 mV outside the 10 mV band}

test startup-2.4 {both conditions failing at the end are named} -body {
    set path [run [file join $scratch both.txt] {{0.0 0.0} {3e-6 0.35}} [drop 1.2e-6 30e-3 -1]]
    settle $path 100e-9
} -returnCodes error -match glob \
    -result {*both.txt: unsettled at the last sample*below 0.4 V, and vrep - vout is -28 mV, 18 mV outside the 10 mV band}

test startup-2.5 {settled for less than the hold fails} -body {
    settle [file join $scratch late.txt] 100e-9
} -returnCodes error -match glob \
    -result {*late.txt: settled for only 95 ns before the end, less than the hold of 200 ns}

test startup-2.6 {run settled from its start fails} -body {
    set path [run [file join $scratch preset.txt] {{0.0 0.55}} {{0.0 5e-3}}]
    settle $path 100e-9
} -returnCodes error -match glob \
    -result {*preset.txt: settled from 0 us, not after the reference time 0.1 us (a start-up must begin unsettled)}

test startup-2.7 {run settled at the reference time fails} -body {
    set path [file join $ramp_worse startup_en.txt]
    set reference [dict get [settle $path 100e-9] t_settle]
    settle $path $reference
} -returnCodes error -match glob -result {*startup_en.txt: settled from *not after the reference time*}

test startup-2.8 {reference time outside the data fails} -body {
    figures $en_worse {ten 5e-6}
} -returnCodes error -match glob -result {*startup_en.txt: reference time 5 us lies outside the data (0 to 3 us)}

test startup-2.9 {missing file fails} -body {
    set folder [file join $scratch missing]
    file copy $en_worse $folder
    file delete [file join $folder startup_enable_0.70.txt]
    figures $folder
} -returnCodes error -match glob -result {*startup_enable_0.70.txt: no such file}

test startup-2.9b {enable run shorter than 10 us fails} -body {
    set folder [file join $scratch short]
    file copy $en_worse $folder
    held [file join $folder startup_enable_0.40.txt] -20.0 -3.0 1.5 0.0 9e-6
    figures $folder
} -returnCodes error -match glob \
    -result {*startup_enable_0.40.txt: the run ends at 9 us, before 10 us after enable}

test startup-2.9c {enable run without a vdum column fails} -body {
    set folder [file join $scratch novdum]
    file copy $en_worse $folder
    set path [file join $folder startup_enable_0.70.txt]
    signals::rename_column $path $path vdum v_dum
    figures $folder
} -returnCodes error -match glob -result {*startup_enable_0.70.txt: no column 'vdum'*}

test startup-2.10 {missing column fails} -body {
    set folder [file join $scratch column]
    file copy $en_worse $folder
    set path [file join $folder startup_ramp.txt]
    signals::rename_column $path $path vrep v_rep
    figures $folder
} -returnCodes error -match glob -result {*startup_ramp.txt: no column 'vrep'*}

test startup-2.11 {garbled line fails} -body {
    set folder [file join $scratch garbled]
    file copy $en_worse $folder
    set path [file join $folder startup_en.txt]
    signals::replace_line $path $path 120 " 8.3e-07 0.1 0.1 x"
    figures $folder
} -returnCodes error -match glob -result {*startup_en.txt:120: not a finite number: 'x'}

test startup-2.12 {NaN fails} -body {
    set folder [file join $scratch nan]
    file copy $en_worse $folder
    set path [file join $folder startup_enable_0.40.txt]
    signals::replace_line $path $path 60 " 4.1e-07 nan 0.5 0.0"
    figures $folder
} -returnCodes error -match glob -result {*startup_enable_0.40.txt:60: not a finite number: 'nan'}

test startup-2.13 {window with low above high fails} -body {
    figures $en_worse {low 0.8}
} -returnCodes error -match glob -result {window is inconsistent*}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

test startup-3.1 {command line with a folder} -body {
    lassign [signals::run [file join $root meas startup.tcl] $scratch --dir $ramp_worse] \
        status output errors
    list $status $output $errors
} -result {0 {settle_en_us = 0.901
settle_ramp_us = 1.505
settle_us = 1.505
q_enable_fc = -300
enable_step_mv = 26
enable_dum_mv = 0.3
enable_swing_mv = 26} {}}

test startup-3.2 {command line in the run folder} -body {
    lassign [signals::run [file join $root meas startup.tcl] $en_worse] status output errors
    list $status [lindex [split $output \n] 2] $errors
} -result {0 {settle_us = 1.804} {}}

test startup-3.3 {later enable time moves the en reference} -body {
    lassign [signals::run [file join $root meas startup.tcl] $en_worse --ten 200e-9] \
        status output errors
    list $status [lindex [split $output \n] 0]
} -result {0 {settle_en_us = 1.704}}

test startup-3.4 {tolerance and hold options on the command line} -body {
    set folder [file join $scratch options]
    file mkdir $folder
    file copy [file join $ramp_worse startup_enable_0.40.txt] [file join $ramp_worse startup_enable_0.70.txt] \
        [file join $ramp_worse startup_ramp.txt] $folder
    file copy [file join $scratch late.txt] [file join $folder startup_en.txt]
    lassign [signals::run [file join $root meas startup.tcl] $folder --hold 50e-9 \
        --tolerance 0.02] status output errors
    list $status [lindex [split $output \n] 0]
} -result {0 {settle_en_us = 2.805}}

test startup-3.5 {command line fails on a missing file and prints no figure} -body {
    lassign [signals::run [file join $root meas startup.tcl] $scratch] status output errors
    list $status $output [string match {startup.tcl: *no such file} $errors]
} -result {1 {} 1}

test startup-3.6 {unknown option fails} -body {
    lassign [signals::run [file join $root meas startup.tcl] $en_worse --top 0.65] \
        status output errors
    list $status $output [string match {startup.tcl: unknown option --top*} $errors]
} -result {1 {} 1}

file delete -force $scratch
cleanupTests
