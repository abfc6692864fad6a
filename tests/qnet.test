# ==============================================================================
# qnet.test -- net charge per cycle at three window points
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root meas qnet.tcl]
source [file join $cases signals.tcl]
set scratch [signals::scratch qnet]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# Pump file with a net charge of q fC a cycle (100 uA, 10 ps per fC), OUT at
# level over the window
proc pump_fc {path q {level 0.55}} {
    if {$q >= 0} {
        signals::pump $path [expr {200e-12 + $q * 10e-12}] 200e-12 6.4e-9 64e-9 10 $level
    } else {
        signals::pump $path 200e-12 [expr {200e-12 - $q * 10e-12}] 6.4e-9 64e-9 10 $level
    }
}

# Writes the thirteen bench files into a new folder. eq, up and dn are lists
# of charges in fC at 0p40, 0p55 and 0p70, short the changes of the 10 and
# 20 ps leads at 0p55 against its equal pulses. levels holds OUT in V at the
# three points, for every run there.
proc bench {name eq up dn {short {1.0 -1.0 2.0 -2.0}} {levels {0.40 0.55 0.70}}} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    foreach kind {eq up dn} {
        foreach point {0p40 0p55 0p70} q [set $kind] level $levels {
            pump_fc [file join $folder qnet_${kind}_$point.txt] $q $level
        }
    }
    set centre [lindex $eq 1]
    set middle [lindex $levels 1]
    foreach kind {up10 dn10 up20 dn20} dq $short {
        pump_fc [file join $folder qnet_${kind}_0p55.txt] [expr {$centre + $dq}] $middle
    }
    return $folder
}

proc figures {folder} {
    return [qnet::figures [qnet::measure $folder 6.4e-9 64e-9 10]]
}

proc figure {folder name} {
    return [dict get [figures $folder] $name]
}

# Worst charge at 0p55 and worst lead in DN, then at 0p40 and in UP
set first  [bench first  {0.3 -0.9 0.5}  {4.5 3.1 4.4}  {-4.0 -5.0 -3.1}]
set second [bench second {-1.1 0.2 0.7}  {2.9 4.68 4.7} {-5.3 -3.8 -3.3}]
set dead   [bench dead   {0.2 0.2 0.2}   {0.2 0.2 0.2}  {0.2 0.2 0.2}]
set swap   [bench swap   {0.0 0.0 0.0}   {-4.0 -4.0 -4.0} {4.0 4.0 4.0}]
set dnside [bench dnside {0.0 0.0 0.0}   {4.0 4.0 4.0}  {-4.0 -4.6 -4.1} {0.9 -1.2 2.1 -1.8}]

# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

test qnet-1.1 {charge per cycle at every point and kind} -body {
    set got [figures $first]
    set expected {q_eq_0p40_fc 0.3 q_up_0p40_fc 4.5 q_dn_0p40_fc -4.0
                  q_eq_0p55_fc -0.9 q_up_0p55_fc 3.1 q_dn_0p55_fc -5.0
                  q_eq_0p70_fc 0.5 q_up_0p70_fc 4.4 q_dn_0p70_fc -3.1}
    set misses {}
    dict for {name value} $expected {
        if {![near [dict get $got $name] $value 1e-6]} {
            lappend misses $name [dict get $got $name]
        }
    }
    set misses
} -result {}

test qnet-1.2 {worst is the largest |q_eq|, here negative at 0p55} -body {
    near [figure $first worst_fc] 0.9 1e-6
} -result 1

test qnet-1.3 {worst in the other order, at 0p40} -body {
    near [figure $second worst_fc] 1.1 1e-6
} -result 1

test qnet-1.4 {lead error, worst in a DN lead at 0p70} -body {
    # UP leads miss by 5, 0 and 2.5%, DN leads by 7.5, 2.5 and 10%
    near [figure $first lead_err_pct] 10.0 1e-4
} -result 1

test qnet-1.5 {lead error, worst in an UP lead at 0p55} -body {
    # UP leads miss by 0, 12 and 0%, DN leads by 5, 0 and 0%
    near [figure $second lead_err_pct] 12.0 1e-4
} -result 1

test qnet-1.6 {dead zone gives 100%} -body {
    near [figure $dead lead_err_pct] 100.0 1e-4
} -result 1

test qnet-1.7 {wrong sign gives 200%} -body {
    near [figure $swap lead_err_pct] 200.0 1e-4
} -result 1

test qnet-1.8 {lead symmetry, UP side larger at 0p70} -body {
    # dQ(UP) + dQ(DN) is -0.1, -0.1 and +0.3 fC
    near [figure $first lead_sym_pct] 7.5 1e-4
} -result 1

test qnet-1.9 {lead symmetry, DN side larger at 0p55} -body {
    # dQ(UP) + dQ(DN) is 0, -0.6 and -0.1 fC
    near [figure $dnside lead_sym_pct] 15.0 1e-4
} -result 1

test qnet-1.10 {mirrored leads are symmetric} -body {
    near [figure $swap lead_sym_pct] 0.0 1e-6
} -result 1

test qnet-1.11 {lead changes at the centre, 40 ps first} -body {
    set got [figures $dnside]
    set expected {dq_up40_0p55_fc 4.0 dq_dn40_0p55_fc -4.6
                  dq_up10_0p55_fc 0.9 dq_dn10_0p55_fc -1.2
                  dq_up20_0p55_fc 2.1 dq_dn20_0p55_fc -1.8
                  q_up10_0p55_fc 0.9 q_dn20_0p55_fc -1.8}
    set misses {}
    dict for {name value} $expected {
        if {![near [dict get $got $name] $value 1e-6]} {
            lappend misses $name [dict get $got $name]
        }
    }
    set misses
} -result {}

# Adds a charge ramp of fc per 6.4 ns cycle to the integrator column alone
proc ramp_charge {path fc} {
    set f [open $path r]
    set lines [split [string trim [read $f]] \n]
    close $f
    set out [list [lindex $lines 0]]
    foreach line [lrange $lines 1 end] {
        lassign $line t i q v
        lappend out [format "%.12e %.12e %.12e %.12e" $t $i [expr {$q + $fc * $t / 6.4e-9}] $v]
    }
    set f [open $path w]
    puts $f [join $out \n]
    close $f
}

test qnet-1.12 {the charge is read from the integrator, not the current} -body {
    set folder [file join $::scratch integrator]
    file copy -force $first $folder
    ramp_charge [file join $folder qnet_eq_0p40.txt] 0.5
    near [dict get [qnet::measure $folder 6.4e-9 64e-9 10] "eq 0p40"] 0.8 1e-6
} -result 1

# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

proc broken {name} {
    set folder [file join $::scratch $name]
    file copy -force $::first $folder
    return $folder
}

test qnet-2.1 {missing file fails} -body {
    set folder [broken missing]
    file delete [file join $folder qnet_dn_0p70.txt]
    qnet::measure $folder 6.4e-9 64e-9 10
} -returnCodes error -match glob -result {*qnet_dn_0p70.txt: no such file}

test qnet-2.2 {missing column fails} -body {
    set folder [broken column]
    set path [file join $folder qnet_up_0p55.txt]
    signals::rename_column $path $path qfc q
    qnet::measure $folder 6.4e-9 64e-9 10
} -returnCodes error -match glob -result {*qnet_up_0p55.txt: no column 'qfc'*}

test qnet-2.3 {garbled line fails} -body {
    set folder [broken garbled]
    set path [file join $folder qnet_eq_0p40.txt]
    signals::replace_line $path $path 40 " 1.0e-9 --- "
    qnet::measure $folder 6.4e-9 64e-9 10
} -returnCodes error -match glob -result {*qnet_eq_0p40.txt:40: *}

test qnet-2.4 {missing short lead fails} -body {
    set folder [broken short]
    file delete [file join $folder qnet_dn20_0p55.txt]
    qnet::measure $folder 6.4e-9 64e-9 10
} -returnCodes error -match glob -result {*qnet_dn20_0p55.txt: no such file}

test qnet-2.5 {window past the data fails} -body {
    qnet::measure $first 6.4e-9 64e-9 12
} -returnCodes error -match glob -result {*outside the data*}

# ------------------------------------------------------------------------------
# OUT at the window points
# ------------------------------------------------------------------------------

proc levels {folder {start 64e-9} {cycles 10}} {
    return [qnet::level_figures [qnet::levels $folder 6.4e-9 $start $cycles]]
}

# OUT where a fixed source behind 10 MEG left it at ss_cold
set low [bench low {0.9 4.9 -3.1} {4.9 8.9 0.9} {-3.1 0.9 -7.1} {1.0 -1.0 2.0 -2.0} \
    {0.389 0.535 0.681}]

test qnet-4.1 {OUT at the points with equal pulses, and no distance} -body {
    set got [levels $first]
    list [near [dict get $got out_0p40_v] 0.40 1e-9] [near [dict get $got out_0p55_v] 0.55 1e-9] \
        [near [dict get $got out_0p70_v] 0.70 1e-9] [near [dict get $got out_err_mv] 0.0 1e-6]
} -result {1 1 1 1}

test qnet-4.2 {OUT held 11 to 19 mV low: the worst distance is 19 mV at 0p70} -body {
    set got [levels $low]
    list [near [dict get $got out_0p40_v] 0.389 1e-9] [near [dict get $got out_0p70_v] 0.681 1e-9] \
        [near [dict get $got out_err_mv] 19.0 1e-6]
} -result {1 1 1}

test qnet-4.3 {a lead run lifted off its point by the current through R1 is not judged} -body {
    set folder [file join $scratch leadoff]
    file copy -force $first $folder
    pump_fc [file join $folder qnet_up_0p55.txt] 3.1 0.553
    set got [levels $folder]
    list [near [dict get $got out_0p55_v] 0.55 1e-9] [near [dict get $got out_err_mv] 0.0 1e-6]
} -result {1 1}

test qnet-4.6 {equal pulses 1.5 mV off at the centre give 1.5 mV} -body {
    set folder [file join $scratch eqoff]
    file copy -force $first $folder
    pump_fc [file join $folder qnet_eq_0p55.txt] -0.9 0.5485
    near [dict get [levels $folder] out_err_mv] 1.5 1e-6
} -result 1

test qnet-4.4 {OUT is averaged over the measured cycles only} -body {
    # the window 70.4 to 128 ns has its middle 3.2 ns after the ramp's
    set got [levels $first 70.4e-9 9]
    list [near [dict get $got out_0p40_v] 0.40032 1e-9] [near [dict get $got out_err_mv] 0.32 1e-6]
} -result {1 1}

test qnet-4.5 {a run without OUT fails} -body {
    set folder [file join $scratch noout]
    file copy -force $first $folder
    set path [file join $folder qnet_up_0p70.txt]
    signals::rename_column $path $path vout v
    qnet::levels $folder 6.4e-9 64e-9 10
} -returnCodes error -match glob -result {*qnet_up_0p70.txt: no column 'vout'*}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

test qnet-3.1 {command line in the run folder} -body {
    lassign [signals::run [file join $root meas qnet.tcl] $second] status output errors
    list $status [lrange [split $output \n] end-2 end] $errors
} -result {0 {{worst_fc = 1.1} {lead_err_pct = 12} {lead_sym_pct = 12}} {}}

test qnet-3.2 {command line with a folder and window} -body {
    lassign [signals::run [file join $root meas qnet.tcl] $scratch \
        --dir $first --start 70.4e-9 --cycles 9] status output errors
    list $status [lsearch -inline [split $output \n] worst_fc*]
} -result {0 {worst_fc = 0.9}}

test qnet-3.4 {command line prints OUT at the points and its worst distance} -body {
    lassign [signals::run [file join $root meas qnet.tcl] $scratch --dir $low] status output errors
    list $status [lsearch -all -inline [split $output \n] out_*]
} -result {0 {{out_0p40_v = 0.389} {out_0p55_v = 0.535} {out_0p70_v = 0.681} {out_err_mv = 19}}}

test qnet-3.3 {command line fails on a missing file and prints no figure} -body {
    lassign [signals::run [file join $root meas qnet.tcl] $scratch] status output errors
    list $status $output [string match {qnet.tcl: *no such file} $errors]
} -result {1 {} 1}

file delete -force $scratch
cleanupTests
