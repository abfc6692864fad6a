# ==============================================================================
# function.tcl -- pump currents and dummy-node tracking
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] charge.tcl]

namespace eval function {}

# Returns a dict of figures from a loaded function.txt
proc function::measure {data options} {
    dict with options {}
    charge::check_window $period $start ${cycles-each}
    foreach {name value} [list lead $lead nominal $nominal] {
        if {![string is double -strict $value] || !($value > 0)} {
            error "$name must be a positive number, got '$value'"
        }
    }
    set cycles ${cycles-each}
    set middle [expr {$start + $cycles * $period}]
    set end [expr {$start + 2 * $cycles * $period}]

    # Pump currents from the lead charge
    set q1 [charge::between $data ilf $start $middle]
    set q2 [charge::between $data ilf $middle $end]
    set iup [expr {$q1 / ($cycles * $lead)}]
    set idn [expr {-$q2 / ($cycles * $lead)}]
    set miss [expr {max(abs($iup - $nominal), abs($idn - $nominal)) / $nominal * 100.0}]

    # Dummy node against the output
    set time [wrdata::scale $data time]
    set offset {}
    foreach vdum [wrdata::real $data vdum] vout [wrdata::real $data vout] {
        lappend offset [expr {$vdum - $vout}]
    }
    set vdum_err [charge::peak $time $offset $start $end]

    # 50 ps before the first edge of every cycle
    set vdum_edge -1.0
    for {set k 0} {$k < 2 * $cycles} {incr k} {
        set t [expr {$start + $k * $period - 50e-12}]
        set vdum_edge [expr {max($vdum_edge, abs([charge::sample $time $offset $t]))}]
    }

    return [list iup_ua [expr {$iup * 1e6}] idn_ua [expr {$idn * 1e6}] \
        icp_err_pct $miss vdum_err_mv [expr {$vdum_err * 1e3}] \
        vdum_edge_mv [expr {$vdum_edge * 1e3}]]
}

proc function::main {argv} {
    set defaults {period 6.4e-9 start 64e-9 cycles-each 50 lead 1e-9 nominal 100e-6 file function.txt}
    lassign [charge::options $argv $defaults] options rest
    if {[llength $rest]} {
        error "unexpected arguments: $rest"
    }
    set data [wrdata::read [dict get $options file]]
    charge::report [measure $data $options]
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {function::main $::argv} message]} {
        puts stderr "function.tcl: $message"
        exit 1
    }
}
