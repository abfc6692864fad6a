# ==============================================================================
# signals.tcl -- synthetic wrdata files with known answers
# ==============================================================================

namespace eval signals {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}

# ------------------------------------------------------------------------------
# Scratch folders and files
# ------------------------------------------------------------------------------

# Fresh folder outside the project for one test file's runs
proc signals::scratch {name} {
    set base /tmp
    if {[info exists ::env(TMPDIR)] && [file isdirectory $::env(TMPDIR)]} {
        set base $::env(TMPDIR)
    }
    set path [file join $base apus-pump-tests-[pid]-$name]
    file delete -force $path
    file mkdir $path
    return $path
}

proc signals::write {path names rows} {
    set f [open $path w]
    set line ""
    foreach name $names {
        append line [format " %-15s" $name]
    }
    puts $f $line
    foreach row $rows {
        set line ""
        foreach value $row {
            append line [format " %.10e" $value]
        }
        puts $f $line
    }
    close $f
    return $path
}

# Runs a script with tclsh in folder and returns {status stdout stderr}. The
# status is 1 when the script exits non-zero.
proc signals::run {script folder args} {
    set out [file join $folder stdout.txt]
    set err [file join $folder stderr.txt]
    set here [pwd]
    cd $folder
    set status [catch {exec [info nameofexecutable] $script {*}$args > $out 2> $err}]
    cd $here
    set result [list $status]
    foreach path [list $out $err] {
        set f [open $path r]
        lappend result [string trimright [read $f] \n]
        close $f
    }
    return $result
}

# Copy of a file with line number n (1 is the header) replaced
proc signals::replace_line {from to n text} {
    set f [open $from r]
    set lines [split [string trimright [read $f] \n] \n]
    close $f
    lset lines [expr {$n - 1}] $text
    set f [open $to w]
    puts $f [join $lines \n]
    close $f
    return $to
}

# Copy of a file with every column of one name renamed
proc signals::rename_column {from to old new} {
    set f [open $from r]
    set text [read $f]
    close $f
    set lines [split $text \n]
    set header [lindex $lines 0]
    if {![regsub -all -- "\\m[string map {. \\.} $old]\\M" $header $new header]} {
        error "no column $old in $from"
    }
    lset lines 0 $header
    set f [open $to w]
    puts -nonewline $f [join $lines \n]
    close $f
    return $to
}

# ------------------------------------------------------------------------------
# Piecewise-linear waveforms
# ------------------------------------------------------------------------------

# Adds a trapezoid pulse of height h from t0 to t0 + width (at half height)
# with edges of the given length. Its area is exactly h * width.
proc signals::pulse {pointsVar t0 width h {edge 10e-12}} {
    upvar 1 $pointsVar points
    set half [expr {$edge / 2.0}]
    lappend points [list [expr {$t0 - $half}] 0.0] [list [expr {$t0 + $half}] $h] \
        [list [expr {$t0 + $width - $half}] $h] [list [expr {$t0 + $width + $half}] 0.0]
}

# Sample times for piecewise-linear waveforms, at every breakpoint and at
# uneven steps in between, so the trapezoid rule is exact on them
proc signals::grid {stop args} {
    set times [list 0.0 $stop]
    foreach points $args {
        foreach p $points {
            lappend times [lindex $p 0]
        }
    }
    set step 97e-12
    set t 0.0
    set k 0
    while {$t < $stop} {
        lappend times $t
        set t [expr {$t + $step * (0.6 + 0.8 * (($k * 7919) % 13) / 13.0)}]
        incr k
    }
    return [lsort -real -unique $times]
}

# Waveform values at the given sorted times, with a base level outside every
# pulse. Pulses must not overlap.
proc signals::values {points times {base 0.0}} {
    set points [lsort -real -index 0 $points]
    set values {}
    set previous [list 0.0 0.0]
    set index 0
    set count [llength $points]
    foreach t $times {
        while {$index < $count && [lindex $points $index 0] < $t} {
            set previous [lindex $points $index]
            incr index
        }
        if {$index == $count} {
            lappend values [expr {$base + [lindex $previous 1]}]
            continue
        }
        lassign $previous t0 v0
        lassign [lindex $points $index] t1 v1
        if {$t1 == $t0} {
            lappend values [expr {$base + $v1}]
        } else {
            lappend values [expr {$base + $v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
        }
    }
    return $values
}

proc signals::sample {points stop} {
    set times [grid $stop $points]
    return [list $times [values $points $times]]
}

# Rows of a time column followed by the given value columns
proc signals::columns {times args} {
    set rows {}
    set k 0
    foreach t $times {
        set row [list $t]
        foreach column $args {
            lappend row [lindex $column $k]
        }
        lappend rows $row
        incr k
    }
    return $rows
}

# Current into the loop filter with, in every cycle of the window, an UP pulse
# of width up and a DN pulse of width dn, both of 100 uA, so the net charge
# per cycle is 100 uA * (up - dn). The file also holds its running charge in
# fC as column qfc. Pulses of -600 and +500 fC are placed in
# the settling time and one of +800 fC after the window, to show that they are
# left out. Column vout ramps at 0.1 mV/ns through level at the middle of the
# window, so its mean over the window is level.
proc signals::pump {path up dn {period 6.4e-9} {start 64e-9} {cycles 10} {level 0.55}} {
    set points {}
    pulse points 10e-9 2e-9 -300e-6
    pulse points 30e-9 1e-9 500e-6
    for {set k 0} {$k < $cycles} {incr k} {
        set edge [expr {$start + $k * $period + 1e-9}]
        pulse points $edge $up 100e-6
        pulse points [expr {$edge + 3e-9}] $dn -100e-6
    }
    set after [expr {$start + $cycles * $period}]
    pulse points [expr {$after + 1e-9}] 2e-9 400e-6
    lassign [sample $points [expr {$after + $period}]] times values
    set middle [expr {($start + $after) / 2.0}]
    set vout {}
    foreach t $times {
        lappend vout [expr {$level + 1e5 * ($t - $middle)}]
    }
    return [write $path {time ilf qfc vout} \
        [columns $times $values [running_fc $times $values] $vout]]
}

# Running trapezoid integral of a current in fC, as the integrator of the
# qnet deck holds it. Exact on the piecewise-linear pulses above.
proc signals::running_fc {times values} {
    set total 0.0
    set running {}
    set tprev [lindex $times 0]
    set vprev [lindex $values 0]
    foreach t $times v $values {
        set total [expr {$total + 0.5 * ($v + $vprev) * ($t - $tprev) * 1e15}]
        lappend running $total
        set tprev $t
        set vprev $v
    }
    return $running
}

# ------------------------------------------------------------------------------
# Tian probe files from a known loop gain
# ------------------------------------------------------------------------------

# Writes vx1 ivi1 vx2 ivi2 for a loop gain T given as {re im} per frequency,
# from a unilateral two-port with Yx = Yy = 1 S and G = 2T.
proc signals::probe {path freqs gains} {
    set rows {}
    foreach f $freqs t $gains {
        lassign $t tr ti
        set gr [expr {2.0 * $tr}]
        set gi [expr {2.0 * $ti}]
        # D = Yx + Yy + G
        set dr [expr {2.0 + $gr}]
        set di $gi
        set m [expr {$dr * $dr + $di * $di}]
        set invr [expr {$dr / $m}]
        set invi [expr {-$di / $m}]
        # vx1 = (Yy + G)/D, ivi1 = -Yx Yy/D, vx2 = 1/D, ivi2 = Yy/D
        set ar [expr {1.0 + $gr}]
        set ai $gi
        lappend rows [list $f \
            [expr {$ar * $invr - $ai * $invi}] [expr {$ar * $invi + $ai * $invr}] \
            [expr {-$invr}] [expr {-$invi}] \
            $invr $invi $invr $invi]
    }
    return [write $path {frequency vx1 vx1 ivi1 ivi1 vx2 vx2 ivi2 ivi2} $rows]
}

# Log-spaced frequencies
proc signals::decades {first last per} {
    set freqs {}
    set n [expr {int(round(log10($last / $first) * $per))}]
    for {set k 0} {$k <= $n} {incr k} {
        lappend freqs [expr {$first * 10.0 ** ($k / double($per))}]
    }
    return $freqs
}
