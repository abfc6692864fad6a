# ==============================================================================
# tian.tcl -- loop gain and phase margin by Tian's method
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] charge.tcl]

namespace eval tian {
    variable pi [expr {acos(-1.0)}]
}

# ------------------------------------------------------------------------------
# Complex arithmetic on {re im} pairs
# ------------------------------------------------------------------------------

proc tian::add {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar + $br}] [expr {$ai + $bi}]]
}

proc tian::sub {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar - $br}] [expr {$ai - $bi}]]
}

proc tian::mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc tian::div {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    if {$d == 0.0} {
        error "division by zero in the loop gain"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]]
}

proc tian::magnitude {a} {
    lassign $a re im
    return [expr {hypot($re, $im)}]
}

proc tian::degrees {a} {
    variable pi
    lassign $a re im
    return [expr {atan2($im, $re) * 180.0 / $pi}]
}

# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------

# The probe is Vi from x (plus) to the far side of the break (minus), and Ii
# from ground into x. ivi is the SPICE branch current of Vi, flowing from x
# through the source. Run 1 has Vi ac 1 and Ii 0, run 2 has Vi 0 and Ii ac 1.
# With D = 2 (ivi1 vx2 - vx1 ivi2) + vx1 + ivi2 the loop gain is
# T = D / (1 - D), positive at low frequency for negative feedback, and the
# phase margin is 180 degrees plus the phase of T at |T| = 1.
proc tian::loop_gain {vx1 ivi1 vx2 ivi2} {
    set d [add [mul {2.0 0.0} [sub [mul $ivi1 $vx2] [mul $vx1 $ivi2]]] [add $vx1 $ivi2]]
    return [div $d [sub {1.0 0.0} $d]]
}

# Phase in degrees along the sweep, unwrapped from the first point
proc tian::unwrap {gains} {
    set phases {}
    set previous ""
    set offset 0.0
    foreach gain $gains {
        set phase [degrees $gain]
        if {$previous ne ""} {
            while {$phase + $offset - $previous > 180.0} {
                set offset [expr {$offset - 360.0}]
            }
            while {$phase + $offset - $previous < -180.0} {
                set offset [expr {$offset + 360.0}]
            }
        }
        set previous [expr {$phase + $offset}]
        lappend phases $previous
    }
    return $phases
}

# Unity-gain frequency and phase margin of a loop gain sampled at freqs.
# Returns {ugf pm}.
proc tian::margin {freqs gains} {
    if {[llength $freqs] < 2 || [llength $freqs] != [llength $gains]} {
        error "need at least two frequency points with one gain each"
    }
    set previous 0.0
    foreach f $freqs {
        if {!($f > $previous)} {
            error "frequencies must be positive and rising (at $f)"
        }
        set previous $f
    }

    set phases [unwrap $gains]
    set first [lindex $phases 0]
    if {abs($first) >= 90.0} {
        error "loop gain phase is [format %.1f $first] deg at [lindex $freqs 0] Hz, so the loop is not negative feedback there"
    }

    set crossings {}
    set levels {}
    foreach gain $gains {
        set m [magnitude $gain]
        if {$m == 0.0} {
            error "loop gain is zero"
        }
        lappend levels [expr {log10($m)}]
    }
    for {set k 1} {$k < [llength $levels]} {incr k} {
        set above0 [expr {[lindex $levels [expr {$k - 1}]] > 0.0}]
        set above1 [expr {[lindex $levels $k] > 0.0}]
        if {$above0 != $above1} {
            lappend crossings $k
        }
    }
    if {[llength $crossings] == 0} {
        error "loop gain never crosses unity between [lindex $freqs 0] and [lindex $freqs end] Hz"
    }
    if {[llength $crossings] > 1} {
        set where {}
        foreach k $crossings {
            lappend where [format %.4g [lindex $freqs $k]]
        }
        error "loop gain crosses unity [llength $crossings] times (near [join $where {, }] Hz)"
    }
    set k [lindex $crossings 0]
    set j [expr {$k - 1}]
    set m0 [lindex $levels $j]
    set m1 [lindex $levels $k]
    if {$m0 <= 0.0} {
        error "loop gain rises through unity near [lindex $freqs $k] Hz"
    }

    # Interpolated in log frequency
    set fraction [expr {$m0 / ($m0 - $m1)}]
    set l0 [expr {log10([lindex $freqs $j])}]
    set l1 [expr {log10([lindex $freqs $k])}]
    set ugf [expr {10.0 ** ($l0 + $fraction * ($l1 - $l0))}]
    set p0 [lindex $phases $j]
    set p1 [lindex $phases $k]
    set pm [expr {180.0 + $p0 + $fraction * ($p1 - $p0)}]
    return [list $ugf $pm]
}

# Reads one probe file and returns {ugf pm}
proc tian::measure {path} {
    set data [wrdata::read $path]
    set freqs [wrdata::real $data frequency]
    set gains {}
    foreach a [wrdata::complex $data vx1] b [wrdata::complex $data ivi1] \
            c [wrdata::complex $data vx2] d [wrdata::complex $data ivi2] {
        lappend gains [loop_gain $a $b $c $d]
    }
    return [margin $freqs $gains]
}

# tian_rep_0p40.txt gives 0p40
proc tian::tag {path} {
    set root [file rootname [file tail $path]]
    set tag [lindex [split $root _] end]
    if {$tag eq ""} {
        error "$path: no tag after the last underscore"
    }
    return $tag
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

proc tian::main {argv} {
    lassign [charge::options $argv {name ""}] options files
    set name [dict get $options name]
    if {$name eq "" || [llength $files] == 0} {
        error "usage: tian.tcl --name NAME FILE..."
    }
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
        error "bad figure name '$name'"
    }
    regsub {_deg$} $name "" stem

    set figures {}
    set tags {}
    set worst ""
    foreach path $files {
        set tag [tag $path]
        if {$tag in $tags} {
            error "two files give the tag $tag"
        }
        lappend tags $tag
        lassign [measure $path] ugf pm
        lappend figures ${stem}_${tag}_deg $pm [string map {_pm ""} $stem]_ugf_${tag}_mhz [expr {$ugf / 1e6}]
        if {$worst eq "" || $pm < $worst} {
            set worst $pm
        }
    }
    lappend figures $name $worst
    charge::report $figures
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {tian::main $::argv} message]} {
        puts stderr "tian.tcl: $message"
        exit 1
    }
}
