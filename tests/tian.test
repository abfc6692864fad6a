# ==============================================================================
# tian.test -- loop gain and phase margin by Tian's method
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root meas tian.tcl]
source [file join $cases signals.tcl]
set scratch [signals::scratch tian]
set script [file join $root meas tian.tcl]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# ------------------------------------------------------------------------------
# Two-pole loop in ngspice
# ------------------------------------------------------------------------------

# Runs the two-pole deck with its c2 and g2 lines replaced, in its own folder,
# and returns the probe file renamed to name
proc two_pole {name c2 {g2 "g2    0   a   n1  0   {gm2}"}} {
    set f [open [file join $::cases tian_two_pole.sp] r]
    set deck [read $f]
    close $f
    if {![regsub -line {^\.param c2 = .*$} $deck ".param c2 = $c2" deck]
            || ![regsub -line {^g2 .*$} $deck $g2 deck]} {
        error "tian_two_pole.sp no longer has its c2 and g2 lines"
    }
    set folder [file join $::scratch [file rootname $name]]
    file mkdir $folder
    set f [open [file join $folder .spiceinit] w]
    puts $f "set num_threads=1"
    close $f
    set f [open [file join $folder two_pole.sp] w]
    puts $f $deck
    close $f
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b two_pole.sp 2>@1} log]
    cd $here
    set result [file join $folder tian_two_0p55.txt]
    if {![file exists $result]} {
        error "ngspice wrote no probe file: $log"
    }
    file rename $result [file join $::scratch $name]
    return [file join $::scratch $name]
}

# Phase margin and unity-gain frequency of the same loop worked out by hand:
# T0 / ((1 + j f/f1) (1 + j f/f2)), with |T| = 1 found by bisection in log f
proc analytic {c2} {
    set pi [expr {acos(-1.0)}]
    set t0 [expr {1e-3 * 1e6 * 1e-3 * 5e3}]
    set f1 [expr {1.0 / (2 * $pi * 1e6 * 159.1549e-12)}]
    set f2 [expr {1.0 / (2 * $pi * 5e3 * $c2)}]
    set low 0.0
    set high 10.0
    for {set k 0} {$k < 100} {incr k} {
        set middle [expr {($low + $high) / 2}]
        set f [expr {10.0 ** $middle}]
        set m [expr {$t0 / sqrt((1 + ($f / $f1) ** 2) * (1 + ($f / $f2) ** 2))}]
        if {$m > 1.0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set pm [expr {180.0 - (atan($f / $f1) + atan($f / $f2)) * 180.0 / $pi}]
    return [list $f $pm]
}

set fast [two_pole tian_fast_0p40.txt 6.3662p]
set slow [two_pole tian_slow_0p70.txt 15.9155p]

test tian-1.1 {two-pole loop with p2 at 5 MHz, within 1 degree} -body {
    lassign [tian::measure $fast] ugf pm
    lassign [analytic 6.3662e-12] ugf_expected pm_expected
    list [near $pm $pm_expected 1.0] [near $ugf $ugf_expected [expr {0.02 * $ugf_expected}]] \
        [expr {$pm_expected > 50 && $pm_expected < 54}]
} -result {1 1 1}

test tian-1.2 {two-pole loop with p2 at 2 MHz, within 1 degree} -body {
    lassign [tian::measure $slow] ugf pm
    lassign [analytic 15.9155e-12] ugf_expected pm_expected
    list [near $pm $pm_expected 1.0] [near $ugf $ugf_expected [expr {0.02 * $ugf_expected}]] \
        [expr {$pm_expected > 30 && $pm_expected < 38}]
} -result {1 1 1}

test tian-1.3 {positive feedback fails} -body {
    tian::measure [two_pole tian_positive_0p55.txt 6.3662p "g2    a   0   n1  0   {gm2}"]
} -returnCodes error -match glob -result {*not negative feedback*}

# ------------------------------------------------------------------------------
# Worst of several files
# ------------------------------------------------------------------------------

proc margins {output} {
    set figures {}
    foreach line [split $output \n] {
        if {![regexp {^(\S+) = (\S+)$} $line -> name value]} {
            error "unparsed line '$line'"
        }
        dict set figures $name $value
    }
    return $figures
}

test tian-2.1 {worst is the smaller margin, slow file last} -body {
    lassign [signals::run $script $scratch --name replica_pm_deg $fast $slow] status output errors
    set figures [margins $output]
    list $status [dict keys $figures] \
        [expr {[dict get $figures replica_pm_deg] == [dict get $figures replica_pm_0p70_deg]}]
} -result {0 {replica_pm_0p40_deg replica_ugf_0p40_mhz replica_pm_0p70_deg replica_ugf_0p70_mhz replica_pm_deg} 1}

test tian-2.2 {worst is the smaller margin, slow file first} -body {
    lassign [signals::run $script $scratch --name buffer_pm_deg $slow $fast] status output errors
    set figures [margins $output]
    list $status [expr {[dict get $figures buffer_pm_deg] == [dict get $figures buffer_pm_0p70_deg]}] \
        [expr {[dict get $figures buffer_pm_0p40_deg] > [dict get $figures buffer_pm_0p70_deg] + 10}]
} -result {0 1 1}

test tian-2.3 {two files with the same tag fail} -body {
    file copy -force $fast [file join $scratch other_0p40.txt]
    lassign [signals::run $script $scratch --name replica_pm_deg $fast [file join $scratch other_0p40.txt]] status output errors
    list $status $output [string match {*two files give the tag 0p40*} $errors]
} -result {1 {} 1}

test tian-2.4 {no name fails} -body {
    lassign [signals::run $script $scratch $fast] status output errors
    list $status $output [string match {tian.tcl: usage:*} $errors]
} -result {1 {} 1}

# ------------------------------------------------------------------------------
# Synthetic loop gains
# ------------------------------------------------------------------------------

# Writes a probe file for T(f) = value of the script body with f set
proc synthetic {name body} {
    set freqs [signals::decades 10 1e9 20]
    set gains {}
    foreach f $freqs {
        lappend gains [apply [list f $body] $f]
    }
    return [signals::probe [file join $::scratch $name] $freqs $gains]
}

# 1 / (1 + j x) as {re im}
proc pole {x} {
    set d [expr {1.0 + $x * $x}]
    return [list [expr {1.0 / $d}] [expr {-$x / $d}]]
}

test tian-3.1 {probe currents and voltages give back the loop gain} -body {
    set path [signals::probe [file join $scratch exact_0p00.txt] {1e3 1e4} {{3.0 -4.0} {-0.5 0.25}}]
    set data [wrdata::read $path]
    set got {}
    foreach a [wrdata::complex $data vx1] b [wrdata::complex $data ivi1] \
            c [wrdata::complex $data vx2] d [wrdata::complex $data ivi2] {
        lassign [tian::loop_gain $a $b $c $d] re im
        lappend got [format %.9f $re] [format %.9f $im]
    }
    set got
} -result {3.000000000 -4.000000000 -0.500000000 0.250000000}

test tian-3.2 {one-pole loop gives 90.57 degrees} -body {
    # T = 100 / (1 + j f/1 kHz) crosses unity at 1 kHz * sqrt(9999)
    set path [synthetic one_0p00.txt {
        lassign [pole [expr {$f / 1e3}]] re im
        list [expr {100 * $re}] [expr {100 * $im}]
    }]
    lassign [tian::measure $path] ugf pm
    list [near $pm [expr {90.0 + atan(1.0 / sqrt(9999.0)) * 180.0 / acos(-1.0)}] 0.1] \
        [near $ugf [expr {1e3 * sqrt(9999.0)}] 1e3]
} -result {1 1}

test tian-3.3 {loop gain that never reaches unity fails} -body {
    tian::measure [synthetic low_0p00.txt {
        lassign [pole [expr {$f / 1e3}]] re im
        list [expr {0.5 * $re}] [expr {0.5 * $im}]
    }]
} -returnCodes error -match glob -result {loop gain never crosses unity*}

test tian-3.4 {loop gain that crosses unity three times fails} -body {
    # a resonant peak at 1 MHz lifts |T| above 1 again after the crossing
    tian::measure [synthetic peak_0p00.txt {
        lassign [pole [expr {$f / 1e3}]] re im
        set x [expr {$f / 1e6}]
        set peak [expr {1.0 + 50.0 * exp(-(log10($x) ** 2) / 0.01)}]
        list [expr {100 * $re * $peak}] [expr {100 * $im * $peak}]
    }]
} -returnCodes error -match glob -result {loop gain crosses unity 3 times*}

test tian-3.5 {loop gain that rises through unity fails} -body {
    tian::measure [synthetic rise_0p00.txt {
        list [expr {0.5 + $f / 1e6}] 0.0
    }]
} -returnCodes error -match glob -result {loop gain rises through unity*}

# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

test tian-4.1 {missing file fails} -body {
    tian::measure [file join $scratch nothing_0p40.txt]
} -returnCodes error -match glob -result {*no such file}

test tian-4.2 {missing column fails} -body {
    set path [file join $scratch renamed_0p40.txt]
    signals::rename_column $fast $path ivi2 ivi3
    tian::measure $path
} -returnCodes error -match glob -result {*no column 'ivi2'*}

test tian-4.3 {garbled line fails} -body {
    set path [file join $scratch garbled_0p40.txt]
    signals::replace_line $fast $path 30 " 1.0e5 0.5 -0.2 0.1"
    tian::measure $path
} -returnCodes error -match glob -result {*garbled_0p40.txt:30: 4 fields, header has 9}

test tian-4.4 {real column where a complex one is expected fails} -body {
    signals::write [file join $scratch real_0p40.txt] {frequency vx1 ivi1 ivi1 vx2 vx2 ivi2 ivi2} \
        {{1e3 1 2 3 4 5 6 7} {1e4 1 2 3 4 5 6 7}}
    tian::measure [file join $scratch real_0p40.txt]
} -returnCodes error -match glob -result {*'vx1' has 1 columns, expected two*}

test tian-4.5 {command line fails on a missing file and prints no figure} -body {
    lassign [signals::run $script $scratch --name replica_pm_deg $fast nothing_0p70.txt] status output errors
    list $status $output [string match {tian.tcl: *no such file} $errors]
} -result {1 {} 1}

file delete -force $scratch
cleanupTests
