# ==============================================================================
# coupling.tcl -- wiring capacitance between net pairs of an extraction
# ==============================================================================

namespace eval coupling {
    variable folder [file dirname [file normalize [info script]]]

    # Each steering gate line against both switched nodes
    variable pairs {
        UPN:OUT UPD:OUT DNO:OUT DND:OUT
        UPN:DUM UPD:DUM DNO:DUM DND:DUM
    }
}

source [file join [file dirname $coupling::folder] layout merge.tcl]

# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

# Returns {nets capacitors}: every net named on an element line of the one
# subcircuit, and each capacitor as {a b farads}
proc coupling::read {path} {
    lassign [merge::subcircuit $path] header body
    set nets [lrange [regexp -all -inline {\S+} $header] 2 end]
    set capacitors {}
    foreach line $body {
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields] || [string index [lindex $fields 0] 0] in {* + .}} {
            continue
        }
        set name [lindex $fields 0]
        if {[string match -nocase c* $name]} {
            if {[llength $fields] < 4} {
                error "$path: capacitor without two nets and a value: '$line'"
            }
            lassign $fields - a b value
            if {[catch {merge::number $value} farads]} {
                error "$path: capacitor value '$value' is not a number in '$line'"
            }
            lappend capacitors [list $a $b $farads]
            lappend nets $a $b
        } elseif {[set device [merge::device $line]] ne ""} {
            lappend nets {*}[lmap key {drain gate source bulk} {dict get $device $key}]
        }
    }
    return [list [lsort -unique $nets] $capacitors]
}

# Sum of the capacitors between a and b, in either order, in fF
proc coupling::between {netlist a b} {
    lassign $netlist nets capacitors
    foreach net [list $a $b] {
        if {$net ni $nets} {
            error "no net $net in the netlist"
        }
    }
    set sum 0.0
    foreach capacitor $capacitors {
        lassign $capacitor x y farads
        if {($x eq $a && $y eq $b) || ($x eq $b && $y eq $a)} {
            set sum [expr {$sum + $farads}]
        }
    }
    return [expr {$sum * 1e15}]
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

proc coupling::main {argv} {
    variable pairs
    if {![llength $argv]} {
        error "usage: coupling.tcl NETLIST ?A:B ...?"
    }
    set argv [lassign $argv path]
    if {[llength $argv]} {
        set pairs $argv
    }
    set netlist [read $path]
    foreach pair $pairs {
        set nets [split $pair :]
        if {[llength $nets] != 2 || [lindex $nets 0] eq "" || [lindex $nets 1] eq ""} {
            error "pair '$pair' is not of the form A:B"
        }
        lassign $nets a b
        puts [format "%-16s = %.4f" c_${a}_${b}_ff [between $netlist $a $b]]
    }
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {coupling::main $::argv} message]} {
        puts stderr "coupling.tcl: $message"
        exit 1
    }
}
