# ==============================================================================
# linearity.tcl -- charge per cycle against phase error, slopes and bow
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] charge.tcl]

namespace eval linearity {
    # Phases within 1 fs of a window edge count as inside
    variable slack 1e-15
}

# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

# Reads "phase_s vout_v q_c" rows. Returns a dict from the VOUT tag (0p40) to
# a list of {phase q} pairs in file order.
proc linearity::read {path} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set f [open $path r]
    set text [::read $f]
    close $f

    set groups {}
    set values {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 3} {
            error "$path:$number: [llength $fields] fields, expected 3"
        }
        foreach field $fields {
            if {![string is double -strict $field] || [regexp -nocase {nan|inf} $field]} {
                error "$path:$number: not a finite number: '$field'"
            }
        }
        lassign $fields phase vout q
        set tag [string map {. p} [format %.2f $vout]]
        if {[dict exists $values $tag] && abs([dict get $values $tag] - $vout) > 1e-6} {
            error "$path:$number: VOUT $vout and [dict get $values $tag] share the tag $tag"
        }
        if {abs($vout - [format %.2f $vout]) > 1e-6} {
            error "$path:$number: VOUT $vout is not on a 10 mV grid"
        }
        dict set values $tag $vout
        dict lappend groups $tag [list [expr {double($phase)}] [expr {double($q)}]]
    }
    if {![dict size $groups]} {
        error "$path: no data rows"
    }
    return $groups
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

# Least-squares slope of q against phase over low to high, in A
proc linearity::slope {points low high} {
    variable slack
    set xs {}
    set ys {}
    foreach point $points {
        lassign $point x y
        if {$x >= $low - $slack && $x <= $high + $slack} {
            lappend xs $x
            lappend ys $y
        }
    }
    set count [llength $xs]
    if {$count < 2} {
        error "$count points between $low and $high s, a line needs two"
    }
    set xmean [expr {[tcl::mathop::+ {*}$xs] / $count}]
    set ymean [expr {[tcl::mathop::+ {*}$ys] / $count}]
    set sxy 0.0
    set sxx 0.0
    foreach x $xs y $ys {
        set sxy [expr {$sxy + ($x - $xmean) * ($y - $ymean)}]
        set sxx [expr {$sxx + ($x - $xmean) ** 2}]
    }
    if {$sxx == 0.0} {
        error "every point between $low and $high s has the same phase"
    }
    return [expr {$sxy / $sxx}]
}

# Largest |q - nominal * phase|, in C
proc linearity::deviation {points nominal} {
    set worst -1.0
    foreach point $points {
        lassign $point x y
        set worst [expr {max($worst, abs($y - $nominal * $x))}]
    }
    return $worst
}

proc linearity::figures {groups nominal low high} {
    set figures {}
    set worst -1.0
    foreach tag [lsort [dict keys $groups]] {
        set points [dict get $groups $tag]
        if {[catch {
            set positive [slope $points $low $high]
            set negative [slope $points [expr {-$high}] [expr {-$low}]]
        } message]} {
            error "VOUT $tag: $message"
        }
        set bow [deviation $points $nominal]
        set worst [expr {max($worst, $bow)}]
        lappend figures slope_pos_${tag}_ua [expr {$positive * 1e6}] \
            slope_neg_${tag}_ua [expr {$negative * 1e6}] \
            dev_${tag}_fc [expr {$bow * 1e15}]
    }
    lappend figures worst_dev_fc [expr {$worst * 1e15}]
    return $figures
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

proc linearity::main {argv} {
    set defaults {nominal 100e-6 low 0.2e-9 high 2e-9}
    lassign [charge::options $argv $defaults] options files
    if {[llength $files] != 1} {
        error "usage: linearity.tcl ?--nominal A? ?--low s? ?--high s? FILE"
    }
    dict with options {
        foreach {name value} [list nominal $nominal low $low high $high] {
            if {![string is double -strict $value] || !($value > 0)} {
                error "$name must be a positive number, got '$value'"
            }
        }
        if {!($high > $low)} {
            error "high ($high) must lie above low ($low)"
        }
        set figures [figures [read [lindex $files 0]] $nominal $low $high]
    }
    charge::report $figures
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {linearity::main $::argv} message]} {
        puts stderr "linearity.tcl: $message"
        exit 1
    }
}
