# ==============================================================================
# charge.tcl -- wrdata reader and charge per cycle
# ==============================================================================

namespace eval wrdata {}
namespace eval charge {}

# ------------------------------------------------------------------------------
# wrdata files
# ------------------------------------------------------------------------------

# Reads a file written by wrdata with wr_singlescale and wr_vecnames. Returns a
# dict with the header names and one list of numbers per column.
proc wrdata::read {path} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set f [open $path r]
    set text [::read $f]
    close $f

    set names {}
    set columns {}
    set count 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {$names eq ""} {
            set names [regexp -all -inline {\S+} $line]
            foreach name $names {
                if {[string is double -strict $name]} {
                    error "$path:$number: header line holds a number ($name)"
                }
                lappend columns {}
            }
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "$path:$number: [llength $fields] fields, header has [llength $names]"
        }
        set row {}
        foreach field $fields {
            if {![string is double -strict $field] || [regexp -nocase {nan|inf} $field]} {
                error "$path:$number: not a finite number: '$field'"
            }
            lappend row [expr {double($field)}]
        }
        set index 0
        foreach value $row {
            lset columns $index end+1 $value
            incr index
        }
        incr count
    }
    if {$names eq ""} {
        error "$path: empty file"
    }
    if {$count == 0} {
        error "$path: no data rows"
    }
    return [dict create path $path names $names columns $columns rows $count]
}

# Column positions holding a vector, in header order
proc wrdata::positions {data name} {
    set found [lsearch -all -exact [dict get $data names] $name]
    if {$found eq ""} {
        error "[dict get $data path]: no column '$name' (found: [lsort -unique [dict get $data names]])"
    }
    return $found
}

proc wrdata::real {data name} {
    set found [positions $data $name]
    if {[llength $found] != 1} {
        error "[dict get $data path]: '$name' has [llength $found] columns, expected one"
    }
    return [lindex [dict get $data columns] [lindex $found 0]]
}

# A complex vector is two columns of one name, real part first. Returns a list
# of {re im} pairs.
proc wrdata::complex {data name} {
    set found [positions $data $name]
    if {[llength $found] != 2} {
        error "[dict get $data path]: '$name' has [llength $found] columns, expected two (complex)"
    }
    lassign $found first second
    set pairs {}
    foreach re [lindex [dict get $data columns] $first] im [lindex [dict get $data columns] $second] {
        lappend pairs [list $re $im]
    }
    return $pairs
}

# Scale column that must not run backwards
proc wrdata::scale {data name} {
    set values [real $data $name]
    set previous [lindex $values 0]
    foreach value [lrange $values 1 end] {
        if {$value < $previous} {
            error "[dict get $data path]: '$name' runs backwards at $value"
        }
        set previous $value
    }
    return $values
}

# ------------------------------------------------------------------------------
# Sampling and integration
# ------------------------------------------------------------------------------

# Linear interpolation of y at x. x must lie within the samples.
proc charge::sample {xs ys x} {
    set first [lindex $xs 0]
    set last [lindex $xs end]
    if {$x < $first || $x > $last} {
        error "sample at $x lies outside the data ($first to $last)"
    }
    set low 0
    set high [expr {[llength $xs] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $xs $middle] <= $x} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set x0 [lindex $xs $low]
    set x1 [lindex $xs $high]
    set y0 [lindex $ys $low]
    set y1 [lindex $ys $high]
    if {$x1 == $x0} {
        return $y1
    }
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
}

# Trapezoid integral of y over x from a to b, with the ends interpolated
proc charge::integrate {xs ys a b} {
    if {!($b > $a)} {
        error "integration window is empty ($a to $b)"
    }
    set total 0.0
    set xprev $a
    set yprev [sample $xs $ys $a]
    foreach x $xs y $ys {
        if {$x <= $a} {
            continue
        }
        if {$x >= $b} {
            break
        }
        set total [expr {$total + 0.5 * ($y + $yprev) * ($x - $xprev)}]
        set xprev $x
        set yprev $y
    }
    set yend [sample $xs $ys $b]
    return [expr {$total + 0.5 * ($yend + $yprev) * ($b - $xprev)}]
}

# Largest |y| over the window, ends included
proc charge::peak {xs ys a b} {
    set worst [expr {abs([sample $xs $ys $a])}]
    set worst [expr {max($worst, abs([sample $xs $ys $b]))}]
    foreach x $xs y $ys {
        if {$x > $a && $x < $b} {
            set worst [expr {max($worst, abs($y))}]
        }
    }
    return $worst
}

# ------------------------------------------------------------------------------
# Charge per cycle
# ------------------------------------------------------------------------------

proc charge::check_window {period start cycles} {
    if {![string is double -strict $period] || !($period > 0)} {
        error "period must be a positive number, got '$period'"
    }
    if {![string is double -strict $start] || $start < 0} {
        error "start must be a number of at least 0, got '$start'"
    }
    if {![string is integer -strict $cycles] || $cycles < 1} {
        error "cycles must be a whole number of at least 1, got '$cycles'"
    }
}

# Charge in C from a to b
proc charge::between {data column a b} {
    set time [wrdata::scale $data time]
    set current [wrdata::real $data $column]
    return [integrate $time $current $a $b]
}

# Average charge per cycle in C over whole cycles
proc charge::per_cycle {data column period start cycles} {
    check_window $period $start $cycles
    set end [expr {$start + $cycles * $period}]
    return [expr {[between $data $column $start $end] / $cycles}]
}

proc charge::per_cycle_fc {path column period start cycles} {
    set data [wrdata::read $path]
    return [expr {1e15 * [per_cycle $data $column $period $start $cycles]}]
}

# Average charge per cycle in fC from a column that holds the running charge
# in fC, as an integrator in the deck writes it
proc charge::integral_per_cycle_fc {path column period start cycles} {
    check_window $period $start $cycles
    set data [wrdata::read $path]
    set time [wrdata::scale $data time]
    set charge [wrdata::real $data $column]
    set end [expr {$start + $cycles * $period}]
    set first [sample $time $charge $start]
    set last [sample $time $charge $end]
    return [expr {($last - $first) / $cycles}]
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

# Parses --name value pairs against a dict of defaults. Other words are
# returned as the list of arguments.
proc charge::options {argv defaults} {
    set values $defaults
    set rest {}
    while {[llength $argv]} {
        set argv [lassign $argv word]
        if {[string match --* $word]} {
            set key [string range $word 2 end]
            if {![dict exists $defaults $key]} {
                error "unknown option $word (known: --[join [dict keys $defaults] { --}])"
            }
            if {![llength $argv]} {
                error "option $word needs a value"
            }
            set argv [lassign $argv value]
            dict set values $key $value
        } else {
            lappend rest $word
        }
    }
    return [list $values $rest]
}

proc charge::number {value} {
    if {![string is double -strict $value] || $value != $value || abs($value) > 1e300} {
        error "result is not a finite number: $value"
    }
    return [format %.6g $value]
}

# Prints name = number lines only once every figure is known
proc charge::report {figures} {
    set lines {}
    foreach {name value} $figures {
        lappend lines "$name = [number $value]"
    }
    puts [join $lines \n]
}

proc charge::main {argv} {
    lassign [options $argv {column ilf period 6.4e-9 start 64e-9 cycles 10}] options files
    if {[llength $files] != 1} {
        error "usage: charge.tcl ?--column ilf? ?--period s? ?--start s? ?--cycles n? FILE"
    }
    dict with options {
        set q [per_cycle_fc [lindex $files 0] $column $period $start $cycles]
    }
    report [list q_fc $q]
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {charge::main $::argv} message]} {
        puts stderr "charge.tcl: $message"
        exit 1
    }
}
