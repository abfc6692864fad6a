# ==============================================================================
# qnet.tcl -- net charge per cycle at three window points
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] charge.tcl]

namespace eval qnet {
    variable points {0p40 0p55 0p70}
    variable kinds  {eq up dn}

    # short leads, at the window centre only
    variable centre 0p55
    variable short  {up10 10 dn10 10 up20 20 dn20 20}

    # 100 uA for a 40 ps lead, in fC
    variable lead_fc 4.0
}

# The thirteen runs of the deck, as {kind point} pairs
proc qnet::runs {} {
    variable points
    variable kinds
    variable centre
    variable short
    set runs {}
    foreach point $points {
        foreach kind $kinds {
            lappend runs [list $kind $point]
        }
    }
    foreach {kind lead} $short {
        lappend runs [list $kind $centre]
    }
    return $runs
}

# Net charge per cycle in fC for every kind and point, as a dict keyed
# "kind point"
proc qnet::measure {folder period start cycles} {
    set charges {}
    foreach run [runs] {
        lassign $run kind point
        set path [file join $folder qnet_${kind}_$point.txt]
        dict set charges "$kind $point" \
            [charge::integral_per_cycle_fc $path qfc $period $start $cycles]
    }
    return $charges
}

# OUT averaged over the measured cycles in V, for every kind and point, as a
# dict keyed "kind point"
proc qnet::levels {folder period start cycles} {
    charge::check_window $period $start $cycles
    set end [expr {$start + $cycles * $period}]
    set levels {}
    foreach run [runs] {
        lassign $run kind point
        set data [wrdata::read [file join $folder qnet_${kind}_$point.txt]]
        set time [wrdata::scale $data time]
        set vout [wrdata::real $data vout]
        dict set levels $run \
            [expr {[charge::integrate $time $vout $start $end] / ($end - $start)}]
    }
    return $levels
}

# Window point in V from its name, 0p40 for 0.40 V
proc qnet::volts {point} {
    return [string map {p .} $point]
}

# OUT at each point with equal pulses, and its largest distance from the
# point, in mV. A lead run is not judged: its net current of about 0.6 uA
# flows through R1 and lifts or lowers OUT by about 3 mV, as in the loop.
proc qnet::level_figures {levels} {
    variable points
    set figures {}
    set worst -1.0
    foreach point $points {
        set level [dict get $levels "eq $point"]
        lappend figures out_${point}_v $level
        set worst [expr {max($worst, abs($level - [volts $point]) * 1e3)}]
    }
    lappend figures out_err_mv $worst
    return $figures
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

# Change of the charge per cycle that a lead makes, against equal pulses
proc qnet::lead_fc {charges kind point} {
    expr {[dict get $charges "$kind $point"] - [dict get $charges "eq $point"]}
}

# Difference of the UP and DN sides at 40 ps, |dQ(UP) + dQ(DN)|, in percent
# of 4 fC, worst over the window
proc qnet::lead_sym_pct {charges} {
    variable points
    variable lead_fc
    set worst -1.0
    foreach point $points {
        set step [expr {[lead_fc $charges up $point] + [lead_fc $charges dn $point]}]
        set worst [expr {max($worst, abs($step) / $lead_fc * 100.0)}]
    }
    return $worst
}

proc qnet::figures {charges} {
    variable points
    variable kinds
    variable centre
    variable short
    set figures {}
    foreach point $points {
        foreach kind $kinds {
            lappend figures q_${kind}_${point}_fc [dict get $charges "$kind $point"]
        }
    }
    foreach {kind lead} $short {
        lappend figures q_${kind}_${centre}_fc [dict get $charges "$kind $centre"]
    }

    # lead changes at the centre, 40 ps first
    foreach {kind lead} [concat {up 40 dn 40} $short] {
        set side [regsub {\d+$} $kind ""]
        lappend figures dq_${side}${lead}_${centre}_fc [lead_fc $charges $kind $centre]
    }
    lappend figures worst_fc [worst_fc $charges] lead_err_pct [lead_err_pct $charges] \
        lead_sym_pct [lead_sym_pct $charges]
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
        set levels [levels $dir $period $start $cycles]
    }
    charge::report [concat [level_figures $levels] [figures $charges]]
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {qnet::main $::argv} message]} {
        puts stderr "qnet.tcl: $message"
        exit 1
    }
}
