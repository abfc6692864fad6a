# ==============================================================================
# centroid.tcl -- centroids of the matched groups in cp_core
# ==============================================================================

namespace eval centroid {
    variable grid 0.005
}

# Gate-area weighted centroid of {x y weight} points
proc centroid::of {points} {
    set sum 0.0
    set sx 0.0
    set sy 0.0
    foreach point $points {
        if {[llength $point] != 3} {
            error "point '$point' is not {x y weight}"
        }
        lassign $point x y weight
        foreach value [list $x $y $weight] {
            if {![string is double -strict $value]} {
                error "point '$point' holds a non-number"
            }
        }
        if {$weight <= 0} {
            error "point '$point' has no weight"
        }
        set sum [expr {$sum + $weight}]
        set sx [expr {$sx + $weight * $x}]
        set sy [expr {$sy + $weight * $y}]
    }
    if {$sum == 0.0} {
        error "no points"
    }
    list [expr {$sx / $sum}] [expr {$sy / $sum}]
}

# ------------------------------------------------------------------------------
# Placement file
# ------------------------------------------------------------------------------
# One device a line: instance group role x_um y_um gate_area_um2. Returns a
# dict of group to role to points.

proc centroid::read {path} {
    set file [open $path r]
    set text [::read $file]
    close $file
    set groups [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[llength $line] != 6} {
            error "$path:$number: [llength $line] fields, expected 6"
        }
        lassign $line name group role x y area
        if {$role ni {main replica}} {
            error "$path:$number: role '$role' is neither main nor replica"
        }
        foreach value [list $x $y $area] {
            if {![string is double -strict $value]} {
                error "$path:$number: '$value' is not a number"
            }
        }
        set points {}
        if {[dict exists $groups $group $role]} {
            set points [dict get $groups $group $role]
        }
        dict set groups $group $role [linsert $points end [list $x $y $area]]
    }
    if {![dict size $groups]} {
        error "$path: no devices"
    }
    dict for {group roles} $groups {
        foreach role {main replica} {
            if {![dict exists $roles $role]} {
                error "$path: group $group has no $role devices"
            }
        }
    }
    return $groups
}

# Rows of group, device counts, main and replica centroids and their offset
proc centroid::table {groups} {
    set rows {}
    dict for {group roles} $groups {
        set main [dict get $roles main]
        set replica [dict get $roles replica]
        lassign [of $main] mx my
        lassign [of $replica] rx ry
        set row [list $group [llength $main] [llength $replica]]
        foreach value [list $mx $my $rx $ry [expr {$rx - $mx}] [expr {$ry - $my}]] {
            lappend row [expr {abs($value) < 1e-9 ? 0.0 : $value}]
        }
        lappend rows $row
    }
    return $rows
}

# Groups whose main and replica centroids are further apart than the grid
proc centroid::misses {rows} {
    variable grid
    set misses {}
    foreach row $rows {
        lassign $row group - - - - - - dx dy
        if {abs($dx) > $grid || abs($dy) > $grid} {
            lappend misses [format "%s centroid off by %.3f %.3f um" $group $dx $dy]
        }
    }
    return $misses
}

proc centroid::format_table {rows} {
    set lines [list [format "%-10s %5s %5s %9s %9s %9s %9s %7s %7s" \
        group main rep main_x main_y rep_x rep_y dx dy]]
    foreach row $rows {
        lappend lines [format "%-10s %5d %5d %9.3f %9.3f %9.3f %9.3f %7.3f %7.3f" {*}$row]
    }
    join $lines \n
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
# Prints the table, and exits 1 only when the placement cannot be read.

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[llength $::argv] != 1} {
        puts stderr "usage: centroid.tcl PLACEMENT"
        exit 1
    }
    if {[catch {centroid::table [centroid::read [lindex $::argv 0]]} rows]} {
        puts stderr "centroid.tcl: $rows"
        exit 1
    }
    puts [centroid::format_table $rows]
    foreach miss [centroid::misses $rows] {
        puts $miss
    }
}
