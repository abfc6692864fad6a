# ==============================================================================
# coupling.test -- wiring capacitance between nets of an extraction
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $cases signals.tcl]
set scratch [signals::scratch coupling]
set script [file join $root meas coupling.tcl]
set netlist [file join $cases coupling_extracted.spice]

proc variant {name text} {
    set path [file join $::scratch $name]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
    return $path
}

# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

test coupling-1.1 {capacitors in both orders add up} -body {
    signals::run $script $scratch $netlist A:G G:A
} -result {0 {c_A_G_ff         = 0.2500
c_G_A_ff         = 0.2500} {}}

test coupling-1.2 {one capacitor, and nets without one give zero} -body {
    signals::run $script $scratch $netlist B:G B:VSS
} -result {0 {c_B_G_ff         = 0.0200
c_B_VSS_ff       = 0.0000} {}}

# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

test coupling-2.1 {net that is not in the netlist fails} -body {
    set run [signals::run $script $scratch $netlist A:OUT]
    list [lindex $run 0] [lindex $run 2]
} -result {1 {coupling.tcl: no net OUT in the netlist}}

test coupling-2.2 {missing netlist fails} -body {
    set run [signals::run $script $scratch [file join $scratch absent.spice]]
    list [lindex $run 0] [string match {*no such file*} [lindex $run 2]]
} -result {1 1}

test coupling-2.3 {capacitor value that is not a number fails} -body {
    set path [variant garbled.spice ".subckt pair A B\nC0 A B 1.5x\n.ends\n"]
    set run [signals::run $script $scratch $path A:B]
    list [lindex $run 0] [string match {*'1.5x' is not a number*} [lindex $run 2]]
} -result {1 1}

test coupling-2.4 {pair without a colon fails} -body {
    set run [signals::run $script $scratch $netlist AG]
    list [lindex $run 0] [string match {*not of the form A:B*} [lindex $run 2]]
} -result {1 1}

cleanupTests
file delete -force $scratch
