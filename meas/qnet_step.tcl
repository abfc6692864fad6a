# ==============================================================================
# qnet_step.tcl -- qnet charges at two time steps compared
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] charge.tcl]

namespace eval qnet_step {
    variable kinds {eq up dn}
    variable steps {5p 2p5}
}

# Charge per cycle in fC, keyed "kind step"
proc qnet_step::measure {folder period start cycles} {
    variable kinds
    variable steps
    set charges {}
    foreach step $steps {
        foreach kind $kinds {
            set path [file join $folder step${step}_$kind.txt]
            dict set charges "$kind $step" \
                [charge::integral_per_cycle_fc $path qfc $period $start $cycles]
        }
    }
    return $charges
}

proc qnet_step::figures {charges} {
    variable kinds
    variable steps
    set figures {}
    foreach step $steps {
        foreach kind $kinds {
            lappend figures q_${kind}_${step}_fc [dict get $charges "$kind $step"]
        }
    }

    # each charge, fine step against coarse
    lassign $steps coarse fine
    set worst_charge -1.0
    foreach kind $kinds {
        set diff [expr {[dict get $charges "$kind $fine"] - [dict get $charges "$kind $coarse"]}]
        set worst_charge [expr {max($worst_charge, abs($diff))}]
    }

    # each lead change against the equal pulses, fine step against coarse
    set worst_lead -1.0
    foreach kind {up dn} {
        set lead {}
        foreach step $steps {
            lappend lead [expr {[dict get $charges "$kind $step"] - [dict get $charges "eq $step"]}]
        }
        lassign $lead at_coarse at_fine
        lappend figures dq_${kind}_${coarse}_fc $at_coarse dq_${kind}_${fine}_fc $at_fine
        set worst_lead [expr {max($worst_lead, abs($at_fine - $at_coarse))}]
    }
    lappend figures charge_diff_fc $worst_charge lead_diff_fc $worst_lead
    return $figures
}

proc qnet_step::main {argv} {
    set defaults {period 6.4e-9 start 51.2e-9 cycles 6 dir .}
    lassign [charge::options $argv $defaults] options rest
    if {[llength $rest]} {
        error "unexpected arguments: $rest"
    }
    dict with options {
        set charges [measure $dir $period $start $cycles]
    }
    charge::report [figures $charges]
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {qnet_step::main $::argv} message]} {
        puts stderr "qnet_step.tcl: $message"
        exit 1
    }
}
