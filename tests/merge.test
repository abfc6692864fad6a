# ==============================================================================
# merge.test -- extracted fingers merged into schematic devices
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root layout merge.tcl]
source [file join $cases signals.tcl]
set scratch [signals::scratch merge]

set schematic [file join $cases merge_schematic.spice]
set extracted [file join $cases merge_extracted.spice]

proc devices {text} {
    set found {}
    foreach line [split $text \n] {
        set device [merge::device $line]
        if {$device ne ""} {
            lappend found $device
        }
    }
    return $found
}

proc parameter {device key} {
    merge::number [dict get $device parameters $key]
}

proc near {a b} {
    expr {abs($a - $b) <= 1e-6 * abs($b)}
}

# Writes a copy of a case with one line replaced
proc variant {name case pattern replacement} {
    set f [open $case r]
    set text [read $f]
    close $f
    set path [file join $::scratch $name]
    set f [open $path w]
    puts -nonewline $f [regsub -all -line $pattern $text $replacement]
    close $f
    return $path
}

# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

test merge-1.1 {two two-finger devices, one of three fingers, one dummy} -body {
    set merged [devices [merge::run $schematic $extracted]]
    lmap device $merged {
        list [dict get $device model] [format %.3g [parameter $device w]] [parameter $device ng]
    }
} -result {{sg13_lv_nmos 8e-06 2.0} {sg13_lv_nmos 8e-06 2.0} {sg13_lv_pmos 1.2e-05 3.0} {sg13_lv_nmos 8e-06 2.0}}

test merge-1.2 {reversed finger adds its source area to the drain} -body {
    set first [lindex [devices [merge::run $schematic $extracted]] 0]
    list [dict get $first drain] [dict get $first source] \
        [near [parameter $first ad] 8e-12] [near [parameter $first as] 5e-12] \
        [near [parameter $first pd] 16e-6] [near [parameter $first ps] 10e-6]
} -result {A VSS 1 1 1 1}

test merge-1.3 {fingers in the orientation of the first sum as they stand} -body {
    set second [lindex [devices [merge::run $schematic $extracted]] 1]
    list [near [parameter $second ad] 2e-12] [near [parameter $second as] 4e-12]
} -result {1 1}

test merge-1.4 {three-finger device in the orientation of its first finger} -body {
    set third [lindex [devices [merge::run $schematic $extracted]] 2]
    list [dict get $third drain] [dict get $third source] \
        [near [parameter $third ad] 1.0e-12] [near [parameter $third as] 1.25e-12]
} -result {VDD A 1 1}

test merge-1.5 {capacitors kept as extracted} -body {
    set lines [lsearch -all -inline -regexp [split [merge::run $schematic $extracted] \n] {^C}]
} -result {{C0 A VSS 1.5e-15} {C1 A G 2.5e-16}}

test merge-1.6 {other parameters kept, length unchanged} -body {
    set first [lindex [devices [merge::run $schematic $extracted]] 0]
    list [dict get $first parameters l] [dict get $first parameters pre_layout]
} -result {1u 0}

test merge-1.7 {spice numbers with suffixes} -body {
    list [merge::number 2.5p] [merge::number 1meg] [merge::number 3m] [merge::number 1e-3u]
} -result {2.5e-12 1000000.0 0.003 1e-9}

# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

test merge-2.1 {a finger too few fails} -body {
    merge::run $schematic [variant short.spice $extracted {^X3 .*$} {}]
} -returnCodes error -match glob -result {3 extracted fingers for 2 schematic devices of 2 fingers*}

test merge-2.2 {schematic device without fingers in the extraction fails} -body {
    merge::run $schematic [variant nopmos.spice $extracted {^X[456] .*$} {}]
} -returnCodes error -match glob -result {no extracted fingers for the schematic devices*}

test merge-2.3 {missing file fails} -body {
    merge::run $schematic [file join $scratch absent.spice]
} -returnCodes error -match glob -result {*absent.spice: no such file}

test merge-2.4 {garbled parameter fails} -body {
    merge::run $schematic [variant garbled.spice $extracted {w=4u l=0.5u pre_layout=0$} {w=4u l 0.5u}]
} -returnCodes error -match glob -result {parameter not of the form key=value*}

test merge-2.5 {garbled number fails} -body {
    merge::run $schematic [variant number.spice $extracted {^X0 A G VSS VSS sg13_lv_nmos ad=1p} {X0 A G VSS VSS sg13_lv_nmos ad=1x}]
} -returnCodes error -match glob -result {not a number: '1x'}

test merge-2.6 {file without subcircuit fails} -body {
    merge::run $schematic [variant bare.spice $extracted {^\.subckt .*$} {}]
} -returnCodes error -match glob -result {*bare.spice: no subcircuit}

test merge-2.7 {subcircuit without .ends fails} -body {
    merge::run $schematic [variant open.spice $extracted {^\.ends.*$} {}]
} -returnCodes error -match glob -result {*open.spice: subcircuit without .ends}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

test merge-3.1 {command line writes the merged netlist} -body {
    set output [file join $scratch merged.spice]
    lassign [signals::run [file join $root layout merge.tcl] $scratch $schematic $extracted $output] \
        status text errors
    set f [open $output r]
    set lines [split [read $f] \n]
    close $f
    list $status [string match {* written by layout/merge.tcl*} [lindex $lines 0]] \
        [llength [lsearch -all -regexp $lines {^X}]]
} -result {0 1 4}

test merge-3.2 {command line fails on a missing file} -body {
    lassign [signals::run [file join $root layout merge.tcl] $scratch $schematic \
        [file join $scratch absent.spice] [file join $scratch out.spice]] status text errors
    list $status [string match {merge.tcl: *no such file} $errors]
} -result {1 1}

file delete -force $scratch
cleanupTests
