# ==============================================================================
# crossings.tcl -- table of rows against corners from a sim or run
# ==============================================================================
# Reads the spec/values.csv that `signoff sim` or `signoff run` leaves (row,
# where,value,unit,netlist) and writes an reStructuredText list-table with a
# line for each row, in the order of the files, and a column for each corner
# named on the command line. A row with no value at a corner shows "no
# value". A row judged over mismatch samples has two values at a corner,
# where "CORNER, 3sigma of N samples": the mean minus and plus 3 sigma, shown
# as "LOW to HIGH (3 sigma about the mean, N samples)". Where several files
# are given, the values of a later file replace those of an earlier one (a
# bench rerun at one corner). Used for the crossings table of
# doc/design_review.rst, section 4, and the corners table of the datasheet,
# section 5.1.
#   tclsh doc/crossings.tcl VALUES.CSV... CORNER... > TABLE.rst

package require csv

namespace eval crossings {}

proc crossings::read_values {path} {
    set f [open $path r]
    set lines [split [string trimright [read $f] \n] \n]
    close $f
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path: first line is '[lindex $lines 0]', expected row,where,value,unit,netlist"
    }
    set rows {}
    set values [dict create]
    set units [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [csv::split $line]
        if {[llength $fields] != 5} {
            error "$path:$number: [llength $fields] fields, expected 5"
        }
        lassign $fields row where value unit netlist
        if {![regexp {^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            error "$path:$number: value '$value' is not a number"
        }
        if {$row ni $rows} {
            lappend rows $row
        }
        # a cell is {samples values}, samples 0 for a single value
        if {[regexp {^([^,]+), 3sigma of ([0-9]+) samples$} $where -> corner samples]} {
            if {[dict exists $values $row $corner]} {
                lassign [dict get $values $row $corner] known list
                if {$known != $samples || [llength $list] != 1} {
                    error "$path:$number: a third value or a second count for $row at $corner"
                }
                dict set values $row $corner [list $samples [concat $list $value]]
            } else {
                dict set values $row $corner [list $samples [list $value]]
            }
        } elseif {[string match *,* $where]} {
            error "$path:$number: where '$where' is neither a corner nor a 3 sigma entry"
        } elseif {[dict exists $values $row $where]} {
            error "$path:$number: a second value for $row at $where"
        } else {
            dict set values $row $where [list 0 [list $value]]
        }
        dict set units $row $unit
    }
    return [list $rows $values $units]
}

proc crossings::cell {entry} {
    lassign $entry samples list
    if {!$samples} {
        return [format %.4g [lindex $list 0]]
    }
    if {[llength $list] != 2} {
        error "a 3 sigma entry with [llength $list] values, expected 2"
    }
    lassign [lsort -real $list] low high
    return [format "%.4g to %.4g (3 sigma about the mean, %d samples)" $low $high $samples]
}

proc crossings::table {paths corners} {
    if {![llength $corners]} {
        error "no corners named"
    }
    set rows {}
    set values [dict create]
    set units [dict create]
    foreach path $paths {
        lassign [read_values $path] file_rows file_values file_units
        foreach row $file_rows {
            if {$row ni $rows} {
                lappend rows $row
            }
            dict set units $row [dict get $file_units $row]
            dict for {where value} [dict get $file_values $row] {
                dict set values $row $where $value
            }
        }
    }
    set path [join $paths " + "]
    set out [list ".. list-table::" "   :header-rows: 1" "" "   * - Row"]
    foreach corner $corners {
        lappend out "     - $corner"
    }
    set found 0
    foreach row $rows {
        lappend out "   * - $row ([dict get $units $row])"
        foreach corner $corners {
            if {[dict exists $values $row $corner]} {
                lappend out "     - [cell [dict get $values $row $corner]]"
                incr found
            } else {
                lappend out "     - no value"
            }
        }
    }
    if {!$found} {
        error "$path: no value at any of the corners [join $corners {, }]"
    }
    return [join $out \n]
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    set paths {}
    set corners {}
    foreach word $::argv {
        if {[string match *.csv $word]} {
            lappend paths $word
        } else {
            lappend corners $word
        }
    }
    if {![llength $paths] || ![llength $corners]} {
        puts stderr "usage: tclsh doc/crossings.tcl VALUES.CSV... CORNER..."
        exit 1
    }
    if {[catch {
        set table [crossings::table $paths $corners]
        puts ".. Generated by doc/crossings.tcl from [join $paths {, }]; do not edit."
        puts ""
        puts $table
    } message]} {
        puts stderr "crossings.tcl: $message"
        exit 1
    }
}
