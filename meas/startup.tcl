# ==============================================================================
# startup.tcl -- settling from enable and supply ramp
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] charge.tcl]

namespace eval startup {}

# ------------------------------------------------------------------------------
# Options
# ------------------------------------------------------------------------------

proc startup::positive {name value} {
    if {![string is double -strict $value] || !($value > 0) || $value > 1e300} {
        error "$name must be a positive number, got '$value'"
    }
}

proc startup::check {options} {
    dict with options {}
    foreach name {low high nominal tolerance hold rep_band dum_after} {
        positive $name [set $name]
    }
    if {![string is double -strict $ten] || !($ten >= 0) || $ten > 1e300} {
        error "ten must be a number of at least 0, got '$ten'"
    }
    if {!($low < $high)} {
        error "window is inconsistent: low $low V must lie below high $high V"
    }
}

# ------------------------------------------------------------------------------
# Settling of one run
# ------------------------------------------------------------------------------

# Conditions that fail at one sample, as readable phrases. An empty list
# means the sample is settled.
proc startup::misses {vout vrep ilf ilf_end options} {
    dict with options {}
    set band [expr {$tolerance * $nominal}]
    set found {}
    if {$vout < $low} {
        lappend found [format "vout is %.4g V, %.3g mV below %.4g V" \
            $vout [expr {($low - $vout) * 1e3}] $low]
    } elseif {$vout > $high} {
        lappend found [format "vout is %.4g V, %.3g mV above %.4g V" \
            $vout [expr {($vout - $high) * 1e3}] $high]
    }
    set offset [expr {$vrep - $vout}]
    if {abs($offset) > $rep_band} {
        lappend found [format "vrep - vout is %.3g mV, %.3g mV outside the %.3g mV band" \
            [expr {$offset * 1e3}] [expr {(abs($offset) - $rep_band) * 1e3}] \
            [expr {$rep_band * 1e3}]]
    }
    set drift [expr {$ilf - $ilf_end}]
    if {abs($drift) > $band} {
        lappend found [format "ilf is %.3g uA from its final value, %.3g uA outside the %.3g uA band" \
            [expr {$drift * 1e6}] [expr {(abs($drift) - $band) * 1e6}] [expr {$band * 1e6}]]
    }
    return $found
}

# Returns a dict with t_settle and settle_us for a run measured from the
# reference time given
proc startup::settle {data reference options} {
    set path [dict get $data path]
    set time [wrdata::scale $data time]
    set vout [wrdata::real $data vout]
    set vrep [wrdata::real $data vrep]
    set ilf  [wrdata::real $data ilf]
    set ilf_end [lindex $ilf end]
    set start [lindex $time 0]
    set end   [lindex $time end]
    if {$reference < $start || $reference > $end} {
        error [format "%s: reference time %.4g us lies outside the data (%.4g to %.4g us)" \
            $path [expr {$reference * 1e6}] [expr {$start * 1e6}] [expr {$end * 1e6}]]
    }

    # Last unsettled sample
    set last -1
    for {set k [expr {[llength $time] - 1}]} {$k >= 0} {incr k -1} {
        set found [misses [lindex $vout $k] [lindex $vrep $k] [lindex $ilf $k] $ilf_end $options]
        if {[llength $found]} {
            set last $k
            break
        }
    }
    if {$last == [llength $time] - 1} {
        error [format "%s: unsettled at the last sample (%.4g us): %s" \
            $path [expr {$end * 1e6}] [join $found {, and }]]
    }
    set t_settle [lindex $time [expr {$last + 1}]]

    # Start and end of the settled stretch
    if {$t_settle <= $reference} {
        error [format "%s: settled from %.4g us, not after the reference time %.4g us\
            (a start-up must begin unsettled)" \
            $path [expr {$t_settle * 1e6}] [expr {$reference * 1e6}]]
    }
    set hold [dict get $options hold]
    if {$end - $t_settle < $hold} {
        error [format "%s: settled for only %.3g ns before the end, less than the hold of %.3g ns" \
            $path [expr {($end - $t_settle) * 1e9}] [expr {$hold * 1e9}]]
    }

    set settle [expr {($t_settle - $reference) * 1e6}]
    return [dict create t_settle $t_settle settle_us $settle]
}

# ------------------------------------------------------------------------------
# Enable with a preset filter
# ------------------------------------------------------------------------------

# Charge into the filter and step of OUT from ten to the end of the run, the
# largest |VDUM - VOUT| from dum_after past ten to the end, and the largest
# excursion of OUT from its value at ten
proc startup::enable {data ten dum_after} {
    set path [dict get $data path]
    set time [wrdata::scale $data time]
    set vout [wrdata::real $data vout]
    set vdum [wrdata::real $data vdum]
    set end [lindex $time end]
    set from [expr {$ten + $dum_after}]
    if {$from > $end} {
        error [format "%s: the run ends at %.4g us, before %.4g us after enable" \
            $path [expr {$end * 1e6}] [expr {$dum_after * 1e6}]]
    }
    set q [charge::between $data ilf $ten $end]
    set step [expr {[lindex $vout end] - [charge::sample $time $vout $ten]}]
    set offset {}
    foreach a $vdum b $vout {
        lappend offset [expr {$a - $b}]
    }
    set dum [charge::peak $time $offset $from $end]

    # largest excursion of OUT on the way, against its value at ten
    set start [charge::sample $time $vout $ten]
    set excursion {}
    foreach b $vout {
        lappend excursion [expr {$b - $start}]
    }
    set swing [charge::peak $time $excursion $ten $end]
    return [dict create q_enable_fc [expr {$q * 1e15}] out_step_mv [expr {$step * 1e3}] \
        dum_mv [expr {$dum * 1e3}] swing_mv [expr {$swing * 1e3}]]
}

# ------------------------------------------------------------------------------
# Bench figures
# ------------------------------------------------------------------------------

proc startup::measure {folder options} {
    check $options
    set ten [dict get $options ten]
    set en   [wrdata::read [file join $folder startup_en.txt]]
    set ramp [wrdata::read [file join $folder startup_ramp.txt]]

    set en_us   [dict get [settle $en $ten $options] settle_us]
    set ramp_us [dict get [settle $ramp 0.0 $options] settle_us]

    # worst of the two window ends, by magnitude
    set q 0.0
    set step 0.0
    set dum 0.0
    set swing 0.0
    foreach point {0.40 0.70} {
        set data [wrdata::read [file join $folder startup_enable_$point.txt]]
        set got [enable $data $ten [dict get $options dum_after]]
        if {abs([dict get $got q_enable_fc]) > abs($q)} {
            set q [dict get $got q_enable_fc]
        }
        set step [expr {max($step, abs([dict get $got out_step_mv]))}]
        set dum [expr {max($dum, [dict get $got dum_mv])}]
        set swing [expr {max($swing, [dict get $got swing_mv])}]
    }

    return [list settle_en_us $en_us settle_ramp_us $ramp_us \
        settle_us [expr {max($en_us, $ramp_us)}] \
        q_enable_fc $q enable_step_mv $step enable_dum_mv $dum enable_swing_mv $swing]
}

# The servo counts as settled with REP within 10 mV of OUT. The replica node
# conducts at most 6 uS (schematic block run with VBP held, ss_cold, OUT at
# 0.7 V), so that band holds the static error far inside 1 % of the pump
# current. The filter current must also stay within 1 % of the pump current
# of its final value, so acquisition has ended. DUM is read from 10 us after
# enable, the limit of the start-up row.
proc startup::main {argv} {
    set defaults {
        dir       .
        ten       100e-9
        low       0.4
        high      0.7
        nominal   100e-6
        tolerance 0.01
        hold      200e-9
        rep_band  10e-3
        dum_after 10e-6
    }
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
