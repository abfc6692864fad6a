# ==============================================================================
# qnet.tcl -- net charge per cycle at three window points
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] charge.tcl]

namespace eval qnet {
    variable points {0p40 0p55 0p70}
    variable kinds  {eq up dn}

    # 100 uA for a 40 ps lead, in fC
    variable lead_fc 4.0
}

# Net charge per cycle in fC for every kind and point, as a dict keyed
# "kind point"
proc qnet::measure {folder period start cycles} {
    variable points
    variable kinds
    set charges {}
    foreach point $points {
        foreach kind $kinds {
            set path [file join $folder qnet_${kind}_$point.txt]
            dict set charges "$kind $point" \
                [charge::per_cycle_fc $path ilf $period $start $cycles]
        }
    }
    return $charges
}

proc qnet::worst_fc {charges} {
    variable points
    set worst -1.0
    foreach point $points {
        set worst [expr {max($worst, abs([dict get $charges "eq $point"]))}]
    }
    return $worst
}

# Error of the lead charge against 4 fC, in percent of 4 fC
proc qnet::lead_err_pct {charges} {
    variable points
    variable lead_fc
    set worst -1.0
    foreach point $points {
        set eq [dict get $charges "eq $point"]
        foreach {kind expected} [list up $lead_fc dn [expr {-$lead_fc}]] {
            set delta [expr {[dict get $charges "$kind $point"] - $eq}]
            set miss [expr {abs($delta - $expected) / $lead_fc * 100.0}]
            set worst [expr {max($worst, $miss)}]
        }
    }
    return $worst
}

proc qnet::figures {charges} {
    variable points
    variable kinds
    set figures {}
    foreach point $points {
        foreach kind $kinds {
            lappend figures q_${kind}_${point}_fc [dict get $charges "$kind $point"]
        }
    }
    lappend figures worst_fc [worst_fc $charges] lead_err_pct [lead_err_pct $charges]
    return $figures
}

proc qnet::main {argv} {
    set defaults {period 6.4e-9 start 64e-9 cycles 10 dir .}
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
    if {[catch {qnet::main $::argv} message]} {
        puts stderr "qnet.tcl: $message"
        exit 1
    }
}
