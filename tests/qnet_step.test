# ==============================================================================
# qnet_step.test -- qnet charges at two time steps compared
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root meas qnet_step.tcl]
source [file join $cases signals.tcl]
set scratch [signals::scratch qnet_step]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# Pump file with a net charge of q fC a cycle (100 uA, 10 ps per fC)
proc pump_fc {path q} {
    if {$q >= 0} {
        signals::pump $path [expr {200e-12 + $q * 10e-12}] 200e-12
    } else {
        signals::pump $path 200e-12 [expr {200e-12 - $q * 10e-12}]
    }
}

# Six files: eq, up and dn at 5 ps, then at 2.5 ps, charges in fC
proc bench {name coarse fine} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    foreach step {5p 2p5} charges [list $coarse $fine] {
        foreach kind {eq up dn} q $charges {
            pump_fc [file join $folder step${step}_$kind.txt] $q
        }
    }
    return $folder
}

proc figure {folder name} {
    dict get [qnet_step::figures [qnet_step::measure $folder 6.4e-9 64e-9 10]] $name
}

# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

test qnet_step-1.1 {equal steps give no difference} -body {
    set folder [bench same {0.1 4.2 -4.0} {0.1 4.2 -4.0}]
    list [near [figure $folder charge_diff_fc] 0.0 1e-6] [near [figure $folder lead_diff_fc] 0.0 1e-6]
} -result {1 1}

test qnet_step-1.2 {worst charge and worst lead change} -body {
    # charges move by 0.03, 0.08 and 0.01; the UP lead by 0.05, the DN lead by 0.02
    set folder [bench lead {0.10 4.20 -4.00} {0.13 4.28 -3.99}]
    list [near [figure $folder charge_diff_fc] 0.08 1e-6] [near [figure $folder lead_diff_fc] 0.05 1e-6]
} -result {1 1}

test qnet_step-1.3 {a shift common to every charge leaves the leads} -body {
    # every charge moves by -0.06, so neither lead change moves
    set folder [bench common {0.10 4.20 -4.00} {0.04 4.14 -4.06}]
    list [near [figure $folder charge_diff_fc] 0.06 1e-6] \
        [near [figure $folder lead_diff_fc] 0.0 1e-6] \
        [near [figure $folder dq_up_2p5_fc] 4.10 1e-6]
} -result {1 1 1}

# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

test qnet_step-2.1 {missing fine-step file fails} -body {
    set folder [bench missing {0.1 4.2 -4.0} {0.1 4.2 -4.0}]
    file delete [file join $folder step2p5_dn.txt]
    qnet_step::measure $folder 6.4e-9 64e-9 10
} -returnCodes error -match glob -result {*step2p5_dn.txt: no such file}

test qnet_step-2.2 {command line fails and prints no figure} -body {
    lassign [signals::run [file join $root meas qnet_step.tcl] $scratch] status output errors
    list $status $output [string match {qnet_step.tcl: *no such file} $errors]
} -result {1 {} 1}

file delete -force $scratch
cleanupTests
