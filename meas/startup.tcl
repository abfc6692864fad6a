# ==============================================================================
# startup.tcl -- settling from enable and supply ramp
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] charge.tcl]

namespace eval startup {}

# ------------------------------------------------------------------------------
# Waveform helpers
# ------------------------------------------------------------------------------

# First time a column reaches level, interpolated between the samples around
# the crossing. Returns an empty string when it never does.
proc startup::reach {times values level} {
    set previous ""
    foreach t $times v $values {
        if {$v >= $level} {
            if {$previous eq ""} {
                return $t
            }
            lassign $previous t0 v0
            return [expr {$t0 + ($level - $v0) * ($t - $t0) / ($v - $v0)}]
        }
        set previous [list $t $v]
    }
    return ""
}

proc startup::positive {name value} {
    if {![string is double -strict $value] || !($value > 0) || $value > 1e300} {
        error "$name must be a positive number, got '$value'"
    }
}

proc startup::check {options} {
    dict with options {}
    foreach name {low high top nominal tolerance} {
        positive $name [set $name]
    }
    if {![string is double -strict $ten] || !($ten >= 0) || $ten > 1e300} {
        error "ten must be a number of at least 0, got '$ten'"
    }
    set centre [expr {($low + $high) / 2.0}]
    if {!($low < $high) || !($top >= $centre && $top <= $high)} {
        error "window is inconsistent: low $low, high $high, top $top (top must lie between the centre and high)"
    }
}

# ------------------------------------------------------------------------------
# Settling of one run
# ------------------------------------------------------------------------------

# Returns a dict with t_in, t_top, i_ref, t_servo and settle_us for a run
# whose time origin is the reference time given.
proc startup::settle {data reference options} {
    dict with options {}
    set path [dict get $data path]
    set time [wrdata::scale $data time]
    set vout [wrdata::real $data vout]
    set ilf  [wrdata::real $data ilf]
    if {$reference < [lindex $time 0] || $reference > [lindex $time end]} {
        error "$path: reference time $reference lies outside the data"
    }

    # Window entry and top
    set t_in [reach $time $vout $low]
    if {$t_in eq ""} {
        error "$path: vout never reaches $low V"
    }
    if {$t_in < $reference} {
        error "$path: vout is at $low V by $t_in, before the reference time $reference"
    }
    set t_top [reach $time $vout $top]
    if {$t_top eq ""} {
        error "$path: vout never reaches $top V"
    }

    # Current at the centre crossing
    set t_centre [reach $time $vout [expr {($low + $high) / 2.0}]]
    set i_ref [charge::sample $time $ilf $t_centre]

    # Walk back from t_top while the current stays in tolerance
    set limit [expr {$tolerance * $nominal}]
    set last -1
    foreach t $time {
        if {$t > $t_top} {
            break
        }
        incr last
    }
    set first [expr {$last + 1}]
    for {set k $last} {$k >= 0} {incr k -1} {
        if {abs([lindex $ilf $k] - $i_ref) > $limit} {
            break
        }
        set first $k
    }
    if {$first > $last} {
        set miss [expr {([lindex $ilf $last] - $i_ref) * 1e6}]
        error "$path: ilf is [format %.3g $miss] uA from its value at the centre\
            when vout reaches $top V, so the servo has not settled"
    }
    set t_servo [lindex $time $first]

    set settle [expr {(max($t_in, $t_servo) - $reference) * 1e6}]
    return [dict create t_in $t_in t_top $t_top i_ref $i_ref t_servo $t_servo settle_us $settle]
}

# ------------------------------------------------------------------------------
# Enable with a preset filter
# ------------------------------------------------------------------------------

proc startup::hold {data ten} {
    set time [wrdata::scale $data time]
    set vout [wrdata::real $data vout]
    set q [charge::between $data ilf $ten [lindex $time end]]
    set step [expr {[lindex $vout end] - [charge::sample $time $vout $ten]}]
    return [dict create q_enable_fc [expr {$q * 1e15}] out_step_mv [expr {$step * 1e3}]]
}

# ------------------------------------------------------------------------------
# Bench figures
# ------------------------------------------------------------------------------

proc startup::measure {folder options} {
    check $options
    set ten [dict get $options ten]
    set en   [wrdata::read [file join $folder startup_en.txt]]
    set ramp [wrdata::read [file join $folder startup_ramp.txt]]
    set held [wrdata::read [file join $folder startup_hold.txt]]

    set en_us   [dict get [settle $en $ten $options] settle_us]
    set ramp_us [dict get [settle $ramp 0.0 $options] settle_us]
    set enable  [hold $held $ten]

    return [list settle_en_us $en_us settle_ramp_us $ramp_us \
        settle_us [expr {max($en_us, $ramp_us)}] \
        q_enable_fc [dict get $enable q_enable_fc] \
        out_step_mv [dict get $enable out_step_mv]]
}

proc startup::main {argv} {
    set defaults {dir . ten 100e-9 low 0.4 high 0.7 top 0.65 nominal 100e-6 tolerance 0.01}
    lassign [charge::options $argv $defaults] options rest
    if {[llength $rest]} {
        error "unexpected arguments: $rest"
    }
    set folder [dict get $options dir]
    dict unset options dir
    charge::report [measure $folder $options]
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {startup::main $::argv} message]} {
        puts stderr "startup.tcl: $message"
        exit 1
    }
}
