# ==============================================================================
# tables.test -- model tables from the block runs
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root benches tables.tcl]
source [file join $cases signals.tcl]
set scratch [signals::scratch tables]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance * abs($b)}
}

proc text {path} {
    set f [open $path r]
    set content [read $f]
    close $f
    return $content
}

proc save {name content} {
    set path [file join $::scratch $name]
    set f [open $path w]
    puts -nonewline $f $content
    close $f
    return $path
}

# ------------------------------------------------------------------------------
# Synthetic runs
# ------------------------------------------------------------------------------

# Logic pin, 1.2 V high, with pulses given as {start width}. Edges of 20 ps,
# so the 50 % width is the given width.
proc pin {pulses} {
    set points {}
    foreach pulse $pulses {
        lassign $pulse start width
        signals::pulse points $start $width 1.2 20e-12
    }
    return $points
}

# Steering pair whose lines cross rise after each rising pin edge and fall
# after each falling one. first starts at 1.2 V and second at 0 when sense is
# -1, the other way round when it is 1. Returns {first second} as point lists.
proc pair {pulses rise fall sense} {
    set high [expr {$sense < 0 ? 1.2 : 0.0}]
    set step [expr {1.2 - 2 * $high}]
    set first {}
    set second {}
    foreach pulse $pulses {
        lassign $pulse start width
        set on [expr {$start + $rise}]
        set off [expr {$start + $width + $fall}]
        # each line moves over 40 ps, so they cross at on and off
        signals::pulse first $on [expr {$off - $on}] $step 40e-12
        signals::pulse second $on [expr {$off - $on}] [expr {-$step}] 40e-12
    }
    return [list $first $second $high]
}

# Pulse run file. Each UP or DN pulse at pin start s and width w puts
# charge q into OUT, a share 1 - tail as a 100 ps rectangle from s + 0.2 ns
# and the rest as a 4 ns sawtooth from s + 0.31 ns. Every sample also carries
# a leakage current of leak.
proc pulse_run {path ups downs {leak -0.3e-9} {tail 0.2} {stop 174.8e-9}} {
    set rect {}
    set slow {}
    foreach {pulses sign} [list $ups 1.0 $downs -1.0] {
        foreach pulse $pulses {
            lassign $pulse start width q
            signals::pulse rect [expr {$start + 0.2e-9}] 100e-12 \
                [expr {$sign * (1 - $tail) * $q / 100e-12}] 1e-12
            set t0 [expr {$start + 0.31e-9}]
            set peak [expr {$sign * $tail * $q / 2e-9}]
            lappend slow [list $t0 0.0] [list [expr {$t0 + 10e-12}] $peak] \
                [list [expr {$t0 + 4e-9}] 0.0]
        }
    }
    set uppin [pin $ups]
    set dnpin [pin $downs]
    lassign [pair $ups 200e-12 150e-12 -1] upn upd uphigh
    lassign [pair $downs 210e-12 160e-12 1] dno dnd dnhigh
    set times [signals::grid $stop $rect $slow $uppin $dnpin $upn $upd $dno $dnd]

    set iout {}
    foreach r [signals::values $rect $times] t [signals::values $slow $times] {
        lappend iout [expr {$r + $t + $leak}]
    }
    return [signals::write $path {time vup vdn upn upd dno dnd iout} \
        [signals::columns $times \
            [signals::values $uppin $times] [signals::values $dnpin $times] \
            [signals::values $upn $times $uphigh] \
            [signals::values $upd $times [expr {1.2 - $uphigh}]] \
            [signals::values $dno $times $dnhigh] \
            [signals::values $dnd $times [expr {1.2 - $dnhigh}]] $iout]]
}

# Pulse k starts 1 ns into window k of 19.2 ns after a 2 ns lead
proc at {k} {
    expr {2e-9 + $k * 19.2e-9 + 1e-9}
}

set ups   [list [list [at 1] 100e-12 7e-15]  [list [at 2] 150e-12 15e-15] \
                [list [at 3] 300e-12 31e-15] [list [at 4] 600e-12 61e-15]]
set downs [list [list [at 5] 100e-12 6e-15]  [list [at 6] 150e-12 15.5e-15] \
                [list [at 7] 300e-12 30e-15] [list [at 8] 600e-12 62e-15]]
set run [pulse_run [file join $scratch pulse.txt] $ups $downs]

# ------------------------------------------------------------------------------
# Crossings and pulses
# ------------------------------------------------------------------------------

test tables-1.1 {crossings in both directions} -body {
    set found [tables::crossings {0 1 2 3 4} {0.0 1.0 0.0 -1.0 1.0} 0.5]
    set rounded {}
    foreach c $found {
        lappend rounded [format %.3f [lindex $c 0]] [lindex $c 1]
    }
    set rounded
} -result {0.500 1 1.500 -1 3.750 1}

test tables-1.2 {a sample at the level counts once} -body {
    llength [tables::crossings {0 1 2 3} {0.0 0.5 1.0 0.0} 0.5]
} -result 2

test tables-1.3 {pin pulse widths at half swing} -body {
    set points [pin {{1e-9 100e-12} {3e-9 600e-12}}]
    lassign [signals::sample $points 5e-9] times values
    set widths {}
    foreach p [tables::pulses $times $values up] {
        lappend widths [format %.1f [expr {1e12 * ([lindex $p 1] - [lindex $p 0])}]]
    }
    set widths
} -result {100.0 600.0}

test tables-1.4 {pin that starts high fails} -body {
    set points [pin {{1e-9 100e-12}}]
    lassign [signals::sample $points 5e-9] times values
    set inverted {}
    foreach v $values {
        lappend inverted [expr {1.2 - $v}]
    }
    tables::pulses $times $inverted up
} -returnCodes error -match glob -result {*falls at * without a rise*}

test tables-1.5 {sample deviation uses n - 1} -body {
    near [tables::deviation {1.0 2.0 3.0 4.0}] [expr {sqrt(5.0 / 3.0)}] 1e-12
} -result 1

# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------

test tables-2.1 {delays per edge at the steering pair} -body {
    set rows {}
    foreach row [tables::timing $run] {
        lappend rows [lindex $row 0] [format %.1f [expr {1e12 * [lindex $row 1]}]]
    }
    set rows
} -result {up_rise 200.0 up_fall 150.0 dn_rise 210.0 dn_fall 160.0}

test tables-2.2 {widest pulse wins, last in time} -body {
    tables::widest {{100e-12 1 2} {600e-12 3 4} {150e-12 5 6}}
} -result {3 4}

test tables-2.3 {widest pulse wins, first in time} -body {
    tables::widest {{600e-12 3 4} {100e-12 1 2} {150e-12 5 6}}
} -result {3 4}

test tables-2.4 {steering pair crossing the wrong way fails} -body {
    set data [wrdata::read $run]
    tables::delays $data vup upd upn -1
} -returnCodes error -match glob -result {*crosses the wrong way*}

test tables-2.5 {pin and pair swapped fails} -body {
    set data [wrdata::read $run]
    tables::delays $data vdn upn upd -1
} -returnCodes error -match glob -result {*upn and upd cross at *, before the first vdn pulse}

test tables-2.6 {pair that crosses once less than the pin edges fails} -body {
    set data [wrdata::read $run]
    set columns [dict get $data columns]
    set upd [lindex $columns 4]
    set upn [lindex $columns 3]
    set time [lindex $columns 0]
    # hold the pair apart after the last UP pulse starts
    set k 0
    foreach t $time {
        if {$t > [at 4] + 0.1e-9} {
            lset upn $k 0.0
            lset upd $k 1.2
        }
        incr k
    }
    lset columns 3 $upn
    lset columns 4 $upd
    dict set data columns $columns
    tables::delays $data vup upn upd -1
} -returnCodes error -match glob -result {*upn and upd cross 1 times after the vup pulse at *}

test tables-2.7 {pulse that never switches the pair is left out} -body {
    set data [wrdata::read $run]
    set columns [dict get $data columns]
    set time [lindex $columns 0]
    set upn [lindex $columns 3]
    set upd [lindex $columns 4]
    # no switching during the first UP pulse
    set k 0
    foreach t $time {
        if {$t > [at 1] - 0.1e-9 && $t < [at 1] + 1e-9} {
            lset upn $k 1.2
            lset upd $k 0.0
        }
        incr k
    }
    lset columns 3 $upn
    lset columns 4 $upd
    dict set data columns $columns
    set rows {}
    foreach row [tables::delays $data vup upn upd -1] {
        set line {}
        foreach value $row {
            lappend line [format %.1f [expr {1e12 * $value}]]
        }
        lappend rows $line
    }
    set rows
} -result {100.0 {150.0 200.0 150.0} {300.0 200.0 150.0} {600.0 200.0 150.0}}

test tables-2.8 {widest pulse that never switches the pair fails} -body {
    tables::widest {{100e-12 1 2} {600e-12} {150e-12 5 6}}
} -returnCodes error -match glob -result {*never switches the steering pair}

# ------------------------------------------------------------------------------
# Charge
# ------------------------------------------------------------------------------

test tables-3.1 {lone UP and DN charges, both positive, baseline removed} -body {
    set rows {}
    foreach row [tables::charge [list [list 0.55 $run]] 2e-9 19.2e-9 4] {
        lassign $row side vout width q
        lappend rows $side [format %.1f [expr {1e12 * $width}]] [format %.3f [expr {1e15 * $q}]]
    }
    set rows
} -result {up 0.0 0.000 up 100.0 7.000 up 150.0 15.000 up 300.0 31.000 up 600.0 61.000 dn 0.0 0.000 dn 100.0 6.000 dn 150.0 15.500 dn 300.0 30.000 dn 600.0 62.000}

test tables-3.2 {leakage of 1 nA is not counted as charge} -body {
    set path [pulse_run [file join $::scratch leak.txt] $::ups $::downs 1e-9]
    set q [lindex [tables::charge [list [list 0.40 $path]] 2e-9 19.2e-9 4] 6 3]
    format %.3f [expr {1e15 * $q}]
} -result 6.000

test tables-3.3 {a slow tail is counted within the window} -body {
    set path [pulse_run [file join $::scratch tail.txt] $::ups $::downs 0.0 0.8]
    set q [lindex [tables::charge [list [list 0.40 $path]] 2e-9 19.2e-9 4] 4 3]
    format %.3f [expr {1e15 * $q}]
} -result 61.000

test tables-3.4 {a swallowed pulse within the accuracy of zero is kept} -body {
    set small [lreplace $::ups 0 0 [list [at 1] 100e-12 -0.04e-15]]
    set path [pulse_run [file join $::scratch small.txt] $small $::downs]
    set q [lindex [tables::charge [list [list 0.40 $path]] 2e-9 19.2e-9 4] 1 3]
    format %.3f [expr {1e15 * $q}]
} -result -0.040

test tables-3.4b {a pair that never crosses counts as swallowed} -body {
    # UP lines cross between 1.1 and 1.3 ns, DN lines come within 0.2 V only
    set rows {{0.0 1.2 0.0 0.0 1.2} {1.0e-9 1.2 0.0 0.0 1.2} {1.1e-9 0.5 0.7 0.5 0.7}
              {1.2e-9 0.0 1.2 0.5 0.7} {1.3e-9 1.2 0.0 0.0 1.2} {3.0e-9 1.2 0.0 0.0 1.2}}
    set path [signals::write [file join $::scratch cross.txt] {time upn upd dno dnd} $rows]
    set data [wrdata::read $path]
    list [tables::switched $data up 0.5e-9 2e-9] [tables::switched $data dn 0.5e-9 2e-9]
} -result {1 0}

test tables-3.5 {an UP pulse that removes charge fails} -body {
    set wrong [lreplace $::ups 2 2 [list [at 3] 300e-12 -31e-15]]
    set path [pulse_run [file join $::scratch sign.txt] $wrong $::downs]
    tables::charge [list [list 0.40 $path]] 2e-9 19.2e-9 4
} -returnCodes error -match glob -result {*up pulse at * the wrong sign}

test tables-3.6 {three DN pulses for four fails} -body {
    set path [pulse_run [file join $::scratch short.txt] $::ups [lrange $::downs 0 2]]
    tables::charge [list [list 0.40 $path]] 2e-9 19.2e-9 4
} -returnCodes error -match glob -result {*3 lone dn pulses, expected 4}

test tables-3.7 {pulse in the baseline window fails} -body {
    set early [lreplace $::ups 0 0 [list 5e-9 100e-12 7e-15]]
    set path [pulse_run [file join $::scratch early.txt] $early $::downs]
    tables::charge [list [list 0.40 $path]] 2e-9 19.2e-9 4
} -returnCodes error -match glob -result {*does not lie within a window after the first}

test tables-3.8 {two pulses in one window fail} -body {
    set double [lreplace $::downs 0 0 [list [expr {[at 4] + 5e-9}] 100e-12 6e-15]]
    set path [pulse_run [file join $::scratch double.txt] $::ups $double]
    tables::charge [list [list 0.40 $path]] 2e-9 19.2e-9 4
} -returnCodes error -match glob -result {*two pulses in the window*}

test tables-3.9 {run that stops inside the last window fails} -body {
    set path [pulse_run [file join $::scratch cut.txt] $::ups $::downs -0.3e-9 0.2 170e-9]
    tables::charge [list [list 0.40 $path]] 2e-9 19.2e-9 4
} -returnCodes error -match glob -result {*runs past the end of the run}

test tables-3.10 {missing pulse file fails} -body {
    tables::charge [list [list 0.40 [file join $::scratch none.txt]]] 2e-9 19.2e-9 4
} -returnCodes error -match glob -result {*none.txt: no such file}

test tables-3.11 {garbled pulse file fails} -body {
    set path [signals::replace_line $run [file join $::scratch garbled.txt] 40 " 1.0e-9 0.0 zzz"]
    tables::charge [list [list 0.40 $path]] 2e-9 19.2e-9 4
} -returnCodes error -match glob -result {*garbled.txt:40:*}

# ------------------------------------------------------------------------------
# Buffer
# ------------------------------------------------------------------------------

# DUM - OUT after a packet of 100 uA for 300 ps at 5 ns: an offset, then a
# step of q/c at the packet centre decaying with tau
proc step_run {path tau c {offset 0.2e-3} {stop 40e-9} {height 100e-6}} {
    set packet {}
    signals::pulse packet 5.02e-9 300e-12 $height 40e-12
    set centre 5.17e-9
    set fine {}
    for {set k 0} {$k < 2000} {incr k} {
        lappend fine [list [expr {$centre + $k * 10e-12}] 0]
    }
    set times [signals::grid $stop $packet [list [list [expr {$centre - 1e-15}] 0]] $fine]
    set ipacket [signals::values $packet $times]
    set q [expr {$height * 300e-12}]
    set vdiff {}
    foreach t $times {
        set v $offset
        if {$t >= $centre} {
            set v [expr {$v + $q / $c * exp(-($t - $centre) / $tau)}]
        }
        lappend vdiff $v
    }
    return [signals::write $path {time vdiff ipacket} [signals::columns $times $vdiff $ipacket]]
}

test tables-4.1 {tau and Cdum of a known exponential} -body {
    set path [step_run [file join $::scratch step.txt] 1.5e-9 10e-12]
    lassign [tables::step [wrdata::read $path] 3e-9] tau c
    list [near $tau 1.5e-9 2e-3] [near $c 10e-12 2e-3]
} -result {1 1}

test tables-4.2 {rows at three window points, in order} -body {
    set runs {}
    foreach vout {0.40 0.55 0.70} tau {2.0e-9 1.0e-9 1.2e-9} c {5e-12 10e-12 8e-12} {
        lappend runs [list $vout [step_run [file join $::scratch step_$vout.txt] $tau $c]]
    }
    set rows {}
    foreach row [tables::buffer $runs 3e-9] {
        lassign $row vout tau c
        lappend rows $vout [format %.2f [expr {1e9 * $tau}]] [format %.2f [expr {1e12 * $c}]]
    }
    set rows
} -result {0.40 2.00 5.00 0.55 1.00 10.00 0.70 1.20 8.00}

test tables-4.3 {response not settled by the end fails} -body {
    set path [step_run [file join $::scratch slow.txt] 10e-9 10e-12]
    tables::step [wrdata::read $path] 3e-9
} -returnCodes error -match glob -result {*has not settled*}

test tables-4.4 {negative packet fails} -body {
    set path [step_run [file join $::scratch negative.txt] 1.5e-9 10e-12 0.2e-3 40e-9 -100e-6]
    tables::step [wrdata::read $path] 3e-9
} -returnCodes error -match glob -result {*packet current must be positive*}

test tables-4.5 {missing column fails} -body {
    set path [step_run [file join $::scratch column.txt] 1.5e-9 10e-12]
    signals::rename_column $path $path vdiff vdum
    tables::step [wrdata::read $path] 3e-9
} -returnCodes error -match glob -result {*no column 'vdiff'*}

# ------------------------------------------------------------------------------
# Filter
# ------------------------------------------------------------------------------

# Admittance of C2 in parallel with R1 in series with C1
proc admittance {f r1 c1 c2} {
    set w [expr {2 * acos(-1) * $f}]
    lassign [tables::inverse $r1 [expr {-1.0 / ($w * $c1)}]] g b
    return [list $g [expr {$b + $w * $c2}]]
}

proc ac_file {name f y} {
    signals::write [file join $::scratch $name] {frequency y y} [list [list $f {*}$y]]
}

test tables-5.1 {elements recovered exactly} -body {
    set low [ac_file low.txt 1e3 [admittance 1e3 5400.0 110e-12 8.2e-12]]
    set high [ac_file high.txt 30e6 [admittance 30e6 5400.0 110e-12 8.2e-12]]
    lassign [lindex [tables::filter $low $high] 0] r1 c1 c2
    list [near $r1 5400.0 1e-9] [near $c1 110e-12 1e-9] [near $c2 8.2e-12 1e-9]
} -result {1 1 1}

test tables-5.2 {low and high files swapped fails} -body {
    set low [ac_file low.txt 1e3 [admittance 1e3 5400.0 110e-12 8.2e-12]]
    set high [ac_file high.txt 30e6 [admittance 30e6 5400.0 110e-12 8.2e-12]]
    tables::filter $high $low
} -returnCodes error -match glob -result {*less than a factor of 100 apart}

test tables-5.3 {two frequencies in one file fail} -body {
    set y [admittance 1e3 5400.0 110e-12 8.2e-12]
    set path [signals::write [file join $::scratch two.txt] {frequency y y} \
        [list [list 1e3 {*}$y] [list 2e3 {*}$y]]]
    tables::admittance $path
} -returnCodes error -match glob -result {*2 rows, expected one frequency}

test tables-5.4 {real admittance column alone fails} -body {
    set path [signals::write [file join $::scratch real.txt] {frequency y} {{1e3 1e-6}}]
    tables::admittance $path
} -returnCodes error -match glob -result {*'y' has 1 columns, expected two*}

# ------------------------------------------------------------------------------
# Currents
# ------------------------------------------------------------------------------

# Sweep points of the lower half, 0.55 V down, and of the upper half, 0.55 V
# up, as the decks write them
proc halves {count first} {
    set low {}
    set high {}
    for {set k 0} {$k < $count} {incr k} {
        set v [expr {$first + 0.05 * $k}]
        if {$v < 0.549} {
            set low [linsert $low 0 [list $k $v]]
        } elseif {$v < 0.551} {
            set low [linsert $low 0 [list $k $v]]
            lappend high [list $k $v]
        } else {
            lappend high [list $k $v]
        }
    }
    return [list $low $high]
}

# Nominal DC files from 0 to 1.2 V with IUP of 100 uA + k uA at row k, IDN
# 1 uA lower and a leakage of -0.1 nA * k
proc dc_files {name {count 25} {first 0.0}} {
    set paths {}
    foreach half {low high} points [halves $count $first] {
        set rows {}
        foreach point $points {
            lassign $point k v
            lappend rows [list $v $v [expr {100e-6 + 1e-6 * $k}] [expr {99e-6 + 1e-6 * $k}] [expr {-1e-10 * $k}]]
        }
        lappend paths [signals::write [file join $::scratch ${name}_$half.txt] {v-sweep vout iup idn ileak} $rows]
    }
    return $paths
}

# Sample s of 30 gives (s odd ? 1 : -1) * (1 + 0.1 k) uA at row k, plus 5 nA
proc sample_files {prefix {count 25}} {
    set samples {}
    for {set s 1} {$s <= 30} {incr s} {
        set paths {}
        foreach half {low high} points [halves $count 0.0] {
            set rows {}
            foreach point $points {
                lassign $point k v
                set sign [expr {$s % 2 ? 1.0 : -1.0}]
                lappend rows [list $v $v [expr {5e-9 + $sign * 1e-6 * (1 + 0.1 * $k)}]]
            }
            lappend paths [signals::write [file join $::scratch ${prefix}_${s}_$half.txt] {v-sweep vout idiff} $rows]
        }
        lappend samples $paths
    }
    return $samples
}

test tables-6.1 {currents and sigma per row} -body {
    set rows [tables::currents [dc_files dc] [sample_files sample] 1.2]
    lassign [lindex $rows 24] v up dn leak sigma
    set expected [expr {3.4e-6 * sqrt(30.0 / 29.0)}]
    list [llength $rows] [format %.2f $v] [near $up 124e-6 1e-12] [near $dn 123e-6 1e-12] \
        [near $leak -2.4e-9 1e-9] [near $sigma $expected 1e-9]
} -result {25 1.20 1 1 1 1}

test tables-6.11 {a supply of 1.14 V takes the sweep to 1.15 V} -body {
    set rows [tables::currents [dc_files dc114 24] [sample_files sample114 24] 1.14]
    list [llength $rows] [format %.2f [lindex $rows end 0]]
} -result {24 1.15}

test tables-6.12 {a sweep that stops below the supply fails} -body {
    tables::currents [dc_files dc] [sample_files sample] 1.26
} -returnCodes error -match glob -result {*25 sweep points, expected 27 from 0 V to 1.26 V}

test tables-6.2 {halves joined in sweep order with 0.55 V once} -body {
    set data [tables::joined [dc_files dc]]
    set points {}
    foreach v [wrdata::real $data vout] up [wrdata::real $data iup] {
        lappend points [format %.2f $v] [format %.0f [expr {1e6 * $up}]]
    }
    set points
} -result {0.00 100 0.05 101 0.10 102 0.15 103 0.20 104 0.25 105 0.30 106 0.35 107 0.40 108 0.45 109 0.50 110 0.55 111 0.60 112 0.65 113 0.70 114 0.75 115 0.80 116 0.85 117 0.90 118 0.95 119 1.00 120 1.05 121 1.10 122 1.15 123 1.20 124}

test tables-6.3 {halves given the other way round join the same} -body {
    set data [tables::joined [lreverse [dc_files dc]]]
    list [dict get $data rows] [lindex [wrdata::real $data iup] 0] [lindex [wrdata::real $data iup] end]
} -result {25 0.0001 0.000124}

test tables-6.4 {halves with different columns fail} -body {
    lassign [dc_files dc] low high
    tables::joined [list $low [lindex [lindex [sample_files odd] 0] 1]]
} -returnCodes error -match glob -result {*odd_1_high.txt: columns 'v-sweep vout idiff' differ*}

test tables-6.5 {a sweep one point short fails} -body {
    tables::currents [dc_files dc24 24] [sample_files sample] 1.2
} -returnCodes error -match glob -result {*24 sweep points, expected 25 from 0 V to 1.2 V}

test tables-6.6 {sample with twelve points fails} -body {
    set samples [sample_files sample]
    lset samples 7 [lindex [sample_files short 24] 7]
    tables::currents [dc_files dc] $samples 1.2
} -returnCodes error -match glob -result {*short_8_high.txt: 24 sweep points, expected 25 from 0 V to 1.2 V}

test tables-6.7 {sweep starting at 0.05 V fails} -body {
    tables::currents [dc_files shifted 25 0.05] [sample_files sample] 1.2
} -returnCodes error -match glob -result {*sweep point 1 is 0.05 V, expected 0.0 V}

test tables-6.8 {garbled sample fails} -body {
    set samples [sample_files sample]
    set bad [signals::replace_line [lindex $samples 3 0] [file join $::scratch bad.txt] 5 " 0.4 0.4 nan"]
    lset samples 3 0 $bad
    tables::currents [dc_files dc] $samples 1.2
} -returnCodes error -match glob -result {*bad.txt:5: not a finite number*}

test tables-6.9 {missing sample half fails} -body {
    set samples [sample_files sample]
    lset samples 29 1 [file join $::scratch gone.txt]
    tables::currents [dc_files dc] $samples 1.2
} -returnCodes error -match glob -result {*gone.txt: no such file}

test tables-6.10 {negative IDN fails} -body {
    lassign [dc_files dc] low high
    set path [signals::replace_line $low [file join $::scratch sign.txt] 3 \
        " 0.5 0.5 1e-4 -1e-4 0.0"]
    tables::currents [list $path $high] [sample_files sample] 1.2
} -returnCodes error -match glob -result {*must both be positive}

test tables-6.13 {no IDN at 0.10 V, outside the window, is kept} -body {
    lassign [dc_files dc] low high
    set path [signals::replace_line $low [file join $::scratch floor.txt] 11 \
        " 0.1 0.1 1e-4 -1e-9 0.0"]
    set rows [tables::currents [list $path $high] [sample_files sample] 1.2]
    lindex $rows 2 2
} -result -1e-9

test tables-6.14 {worst sample share over the window points} -body {
    # row k of the sample is (1 + 0.1 k) uA against a mean of 99.5 + k uA,
    # plus 5 nA, so 0.70 V (row 14) is the worst of the three
    set shares [tables::worst_shares [dc_files dc] [sample_files sample] {0.40 0.55 0.70}]
    list [llength $shares] [format %.4f [lindex $shares 0]] [format %.4f [lindex $shares 1]]
} -result {30 2.1189 2.1101}

test tables-6.15 {the worst point is found in either order} -body {
    set shares [tables::worst_shares [dc_files dc] [sample_files sample] {0.70 0.55 0.40}]
    format %.4f [lindex $shares 0]
} -result 2.1189

test tables-6.16 {a point off the sweep fails} -body {
    tables::worst_shares [dc_files dc] [sample_files sample] {0.42}
} -returnCodes error -match glob -result {*no sweep point at 0.42 V}

# The decks sweep in 10 mV steps, 0.55 V down to 0 V and up to 1.15 V, with
# IUP of 100 uA + 1 uA per 10 mV above 0 V
proc fine_files {name} {
    set low {}
    for {set k 55} {$k >= 0} {incr k -1} {
        set v [expr {0.55 - 0.01 * (55 - $k)}]
        lappend low [list $v $v [expr {100e-6 + 1e-6 * $k}] 99e-6 0.0]
    }
    set high {}
    for {set k 55} {$k <= 115} {incr k} {
        set v [expr {0.55 + 0.01 * ($k - 55)}]
        lappend high [list $v $v [expr {100e-6 + 1e-6 * $k}] 99e-6 0.0]
    }
    list [signals::write [file join $::scratch ${name}_low.txt] {v-sweep vout iup idn ileak} $low] \
        [signals::write [file join $::scratch ${name}_high.txt] {v-sweep vout iup idn ileak} $high]
}

test tables-6.17 {a 10 mV sweep keeps its 50 mV points} -body {
    set data [tables::joined [fine_files fine]]
    set points {}
    foreach v [wrdata::real $data vout] up [wrdata::real $data iup] {
        lappend points [format %.2f $v] [format %.0f [expr {1e6 * $up}]]
    }
    list [dict get $data rows] [lrange $points 0 5] [lrange $points end-1 end] \
        [llength [tables::sweep $data 1.14]]
} -result {24 {0.00 100 0.05 105 0.10 110} {1.15 215} 24}

# ------------------------------------------------------------------------------
# Table files
# ------------------------------------------------------------------------------

test tables-7.1 {table file layout} -body {
    set path [tables::write [file join $::scratch out] filter {{5400.0 110e-12 8.2e-12}}]
    text $path
} -result "# r1_ohm  c1_f  c2_f\n5.400000e+03  1.100000e-10  8.200000e-12\n"

test tables-7.2 {wrong row count fails} -body {
    tables::write [file join $::scratch out] timing {{up_rise 1e-10} {up_fall 1e-10} {dn_rise 1e-10}}
} -returnCodes error -result {timing: 3 rows, expected 4}

test tables-7.3 {short row fails} -body {
    tables::write [file join $::scratch out] buffer {{0.40 1e-9} {0.55 1e-9 5e-12} {0.70 1e-9 5e-12}}
} -returnCodes error -match glob -result {*has 2 fields, expected 3}

test tables-7.4 {nan fails} -body {
    tables::write [file join $::scratch out] filter {{NaN 110e-12 8.2e-12}}
} -returnCodes error -match glob -result {*not a*}

# ------------------------------------------------------------------------------
# Decks and runs
# ------------------------------------------------------------------------------

set header [save header.spice [join {
    "* tt"
    ".lib /kit/cornerMOSlv.lib mos_tt"
    ".lib /kit/cornerMOShv.lib mos_tt"
    ".lib /kit/cornerRES.lib res_typ"
    ".lib /kit/cornerCAP.lib cap_typ"
    ".lib /kit/cornerHBT.lib hbt_typ"
    ".lib /kit/cornerDIO.lib dio_tt"
    ".include /kit/sg13g2_bondpad.lib"
    ".option seed=1 method=gear reltol=1e-4"
    ".temp 27"
    ".param vdd=1.2"
} \n]\n]

test tables-8.1 {sample header takes the mismatch sections and its own seed} -body {
    set path [tables::sample_header $header 17 [file join $scratch sample.spice]]
    text $path
} -result [join {
    "* tt"
    ".lib /kit/cornerMOSlv.lib mos_tt_mismatch"
    ".lib /kit/cornerMOShv.lib mos_tt_mismatch"
    ".lib /kit/cornerRES.lib res_typ_mismatch"
    ".lib /kit/cornerCAP.lib cap_typ_mismatch"
    ".lib /kit/cornerHBT.lib hbt_typ_mismatch"
    ".lib /kit/cornerDIO.lib dio_tt"
    ".include /kit/sg13g2_bondpad.lib"
    ".option method=gear reltol=1e-4"
    ".temp 27"
    ".param vdd=1.2"
    ".option seed=17"
} \n]\n

test tables-8.2 {header without its MOS lines fails} -body {
    set path [save nomos.spice [join [lrange [split [text $header] \n] 3 end] \n]]
    tables::sample_header $path 1 [file join $scratch sample.spice]
} -returnCodes error -match glob -result {*found 3 of the*}

test tables-8.3 {deck gets header, netlist, absolute includes and its window point} -body {
    set path [tables::deck tables_pulse /h.spice /n.spice [file join $scratch deck] {vset 0.40}]
    set lines [split [text $path] \n]
    list [lindex $lines 1] [lindex $lines 2] \
        [llength [lsearch -all -regexp $lines {^\.include /\S+/benches/harness\.spice$}]] \
        [llength [lsearch -all -regexp $lines {^\.include /\S+/cells/cp_top\.spice$}]] \
        [lsearch -all -inline -regexp $lines {^\.param vset}]
} -result {{.include /h.spice} {.include /n.spice} 1 1 {{.param vset=0.40}}}

test tables-8.4 {unknown deck parameter fails} -body {
    tables::deck tables_pulse /h.spice /n.spice [file join $scratch deck] {vhold 0.40}
} -returnCodes error -match glob -result {*no single '.param vhold=' line*}

test tables-8.5 {nodesets for plain nodes at the asked point} -body {
    set path [signals::write [file join $::scratch nodes.txt] \
        {v-sweep out xtop.dum vout#branch n.xtop.xcore.x0.nsg13_lv_pmos#GP xtop.xbuf.sx} \
        {{0.55 0.55 0.5501 -1e-10 0.3 0.71} {0.4 0.4 0.4001 -2e-10 0.2 0.65}}]
    text [tables::nodesets [list $path] 0.40 [file join $::scratch nodes.spice]]
} -result ".nodeset v(out)=0.4\n.nodeset v(xtop.dum)=0.4001\n.nodeset v(xtop.xbuf.sx)=0.65\n"

test tables-8.6 {nodesets found in the second file} -body {
    set low [signals::write [file join $::scratch low.txt] {v-sweep out} {{0.55 0.55} {0.5 0.5}}]
    set high [signals::write [file join $::scratch high.txt] {v-sweep out} {{0.55 0.55} {0.7 0.7}}]
    text [tables::nodesets [list $low $high] 0.70 [file join $::scratch nodes.spice]]
} -result ".nodeset v(out)=0.7\n"

test tables-8.7 {point missing from the node files fails} -body {
    set low [signals::write [file join $::scratch low.txt] {v-sweep out} {{0.55 0.55} {0.5 0.5}}]
    tables::nodesets [list $low] 0.40 [file join $::scratch nodes.spice]
} -returnCodes error -match glob -result {no DC node voltages at 0.40 V in *low.txt}

test tables-8.8 {deck includes extra files after the netlist} -body {
    set path [tables::deck tables_buffer /h.spice /n.spice [file join $::scratch deck] {vset 0.70} {/s.spice}]
    set lines [split [text $path] \n]
    list [lrange $lines 1 3] [lsearch -all -inline -regexp $lines {^\.param vset}]
} -result {{{.include /h.spice} {.include /n.spice} {.include /s.spice}} {{.param vset=0.70}}}

test tables-8.9 {clean log passes} -body {
    tables::check_log [save clean.log "Circuit: x\nNo. of Data Rows : 2671\nNote: Dynamic gmin stepping completed\n"]
} -result {}

test tables-8.10 {log with a fallback operating point fails} -body {
    tables::check_log [save fallback.log "Circuit: x\nNote: Transient op finished successfully\n"]
} -returnCodes error -match glob -result {*fallback.log:2:*}

test tables-8.11 {log with a step failure fails} -body {
    tables::check_log [save step.log "doAnalyses: TRAN:  Timestep too small; time = 1e-9\n"]
} -returnCodes error -match glob -result {*step.log:1:*}

test tables-8.12 {log with an error fails} -body {
    tables::check_log [save error.log "x\nError: no such vector iout\n"]
} -returnCodes error -match glob -result {*error.log:2:*}

test tables-8.13 {log with a failed measure fails} -body {
    tables::check_log [save measure.log "x\nmeasure tdelay: failed!\n"]
} -returnCodes error -match glob -result {*measure.log:2:*}

test tables-8.14 {gmin stepping that fails before a later method succeeds passes} -body {
    tables::check_log [save gmin.log "Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\nNote: True gmin stepping completed\n"]
} -result {}

test tables-8.15 {missing log fails} -body {
    tables::check_log [file join $scratch absent.log]
} -returnCodes error -match glob -result {*absent.log: no such file}

test tables-8.16 {.spiceinit without one thread fails} -body {
    set folder [file join $scratch init]
    file mkdir $folder
    save init/.spiceinit "set ngbehavior=hs\n"
    set saved [array get ::env SPICE_USERINIT_DIR]
    unset -nocomplain ::env(SPICE_USERINIT_DIR)
    set status [catch {tables::init_folder $folder} message]
    array set ::env $saved
    list $status [string match {*does not set num_threads=1} $message]
} -result {1 1}

file delete -force $scratch
cleanupTests
