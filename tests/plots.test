# ==============================================================================
# plots.test -- datasheet plots from synthetic result files
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases plots]
set script [file join $root doc plots.tcl]
source $script
source [file join $root tests cases signals.tcl]
set scratch [signals::scratch plots]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

proc case {name} {
    return [file join $::cases $name]
}

# Full command line on the synthetic cases, with one input replaced
proc arguments {out {key ""} {value ""}} {
    set inputs [dict create \
        currents:tt      tt=[case currents_tt.tbl] \
        currents:ss_cold ss_cold=[case currents_ss_cold.tbl] \
        currents:ss_hot  ss_hot=[case currents_ss_hot.tbl] \
        currents:ff_hot  ff_hot=[case currents_ff_hot.tbl] \
        noise:0.40       0.40=[case noise_0.40.txt] \
        noise:0.55       0.55=[case noise_0.55.txt] \
        noise:0.70       0.70=[case noise_0.70.txt] \
        model:           [case linearity_model.tbl] \
        transistors:     [case linearity_transistors.tbl]]
    if {$key ne ""} {
        dict set inputs $key $value
    }
    set words [list --out $out]
    dict for {name value} $inputs {
        if {$value ne "-"} {
            lappend words --[lindex [split $name :] 0] $value
        }
    }
    return $words
}

# Runs the script into a fresh folder. Returns the exit status, the PNGs
# written and the error text.
proc plot {name args} {
    set out [file join $::scratch $name]
    file mkdir $out
    lassign [signals::run $::script $::scratch {*}[arguments $out {*}$args]] status output errors
    set written [lsort [lmap path [glob -nocomplain -directory $out *] {file tail $path}]]
    return [list $status $written $errors]
}

# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

test plots-1.1 {currents in uA, IUP and IDN in their own columns} -body {
    set rows [plots::read_currents [case currents_tt.tbl]]
    lassign [lindex $rows 5] vout iup idn
    list [llength $rows] [near $vout 0.55 1e-9] [near $iup 100.0 1e-6] [near $idn 98.0 1e-6]
} -result {13 1 1 1}

test plots-1.2 {noise density in pA/rtHz against frequency} -body {
    set rows [plots::read_noise [case noise_0.55.txt]]
    lassign [lindex $rows 6] frequency density
    list [llength $rows] [near $frequency 1e6 1e-3] [near $density 20.0 1e-6]
} -result {9 1 1}

test plots-1.3 {charge in fC against phase in ns, one curve per VOUT} -body {
    set model [plots::read_charges [case linearity_model.tbl]]
    set measured [plots::read_charges [case linearity_transistors.tbl]]
    lassign [lindex [dict get $model 0.55] end] phase q
    lassign [lindex [dict get $measured 0.40] 0] early lag
    list [dict keys $model] [near $phase 2.0 1e-9] [near $q 200.8 1e-6] \
        [near $early -0.04 1e-9] [near $lag -3.9 1e-6]
} -result {{0.40 0.55 0.70} 1 1 1 1}

test plots-1.5 {comment lines after the column names are passed over} -body {
    set path [file join [tcltest::temporaryDirectory] linearity_comments.tbl]
    set f [open $path w]
    puts $f "# phase_s vout_v q_c"
    puts $f "# tables of one corner"
    puts $f "-2.0e-09  0.40  -1.998e-13"
    puts $f "# middle"
    puts $f " 2.0e-09  0.40   2.004e-13"
    close $f
    set rows [dict get [plots::read_charges $path] 0.40]
    list [llength $rows] [near [lindex $rows end 1] 200.4 1e-6]
} -cleanup {
    file delete $path
} -result {2 1}

test plots-1.4 {inset tick step} -body {
    list [plots::tick_step {-4.1 4.3}] [plots::tick_step {-0.3 0.5}] [plots::tick_step {0 31}]
} -result {5 0.2 10}

# ------------------------------------------------------------------------------
# PNG output
# ------------------------------------------------------------------------------

test plots-2.1 {all three plots written at 640 x 400} -body {
    lassign [plot complete] status written errors
    set sizes [lmap name $written {plots::png_size [file join $scratch complete $name]}]
    list $status $written $sizes $errors
} -result {0 {iup_idn.png linearity.png noise.png} {{640 400} {640 400} {640 400}} {}}

# ------------------------------------------------------------------------------
# Missing or garbled input
# ------------------------------------------------------------------------------

test plots-3.1 {missing currents file fails and writes nothing} -body {
    plot missing currents:ss_hot ss_hot=[case currents_absent.tbl]
} -match glob -result {1 {} {plots.tcl: *currents_absent.tbl: no such file}}

test plots-3.2 {corner left off the command line fails} -body {
    plot no_corner currents:ff_hot -
} -match glob -result {1 {} {plots.tcl: option --currents ff_hot=FILE is missing}}

test plots-3.3 {garbled number in a currents file fails} -body {
    plot garbled currents:tt tt=[case currents_garbled.tbl]
} -match glob -result {1 {} {plots.tcl: *currents_garbled.tbl:7: not a finite number: '1.0000e-04x'}}

test plots-3.4 {currents file that stops short of the plot fails} -body {
    plot short currents:ss_cold ss_cold=[case currents_short.tbl]
} -match glob -result {1 {} {plots.tcl: *currents_short.tbl: VOUT runs from 0.30 to 0.85 V, not over 0.30 to 0.90 V}}

test plots-3.5 {swapped IUP and IDN columns fail} -body {
    plot swapped currents:tt tt=[case currents_columns_swapped.tbl]
} -match glob -result {1 {} {plots.tcl: *currents_columns_swapped.tbl:1: columns are *}}

test plots-3.6 {currents in uA fail} -body {
    plot microamps currents:tt tt=[case currents_microamps.tbl]
} -match glob -result {1 {} {plots.tcl: *currents_microamps.tbl: current 100.6 A at 0.3 V is not in amperes}}

test plots-3.7 {nan in a noise spectrum fails} -body {
    plot noise_nan noise:0.55 0.55=[case noise_garbled.txt]
} -match glob -result {1 {} {plots.tcl: *noise_garbled.txt:6: not a finite number: 'nan'}}

test plots-3.8 {noise point left off the command line fails} -body {
    plot no_point noise:0.70 -
} -match glob -result {1 {} {plots.tcl: option --noise 0.70=FILE is missing}}

test plots-3.9 {model file without its comment line fails} -body {
    plot no_header model: [case linearity_no_header.tbl]
} -match glob -result {1 {} {plots.tcl: *linearity_no_header.tbl:1: expected a comment line naming the columns first}}

test plots-3.10 {missing transistor points fail} -body {
    plot no_points transistors: [case linearity_absent.tbl]
} -match glob -result {1 {} {plots.tcl: *linearity_absent.tbl: no such file}}

test plots-3.11 {without gnuplot on the path the script fails and writes nothing} -body {
    set path $env(PATH)
    set empty [file join $scratch empty_bin]
    file mkdir $empty
    set env(PATH) $empty
    try {
        plot no_gnuplot
    } finally {
        set env(PATH) $path
    }
} -match glob -result {1 {} {plots.tcl: gnuplot not found}}

file delete -force $scratch
cleanupTests
