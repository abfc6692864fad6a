# ==============================================================================
# layout.test -- centroids of the matched groups in cp_core
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root layout centroid.tcl]
set placement [file join $root build layout cp_core.placement]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

proc rounded {values} {
    lmap value $values {format %.4f $value}
}

# ------------------------------------------------------------------------------
# Centroid arithmetic
# ------------------------------------------------------------------------------

test layout-1.1 {equal weights give the mean} -body {
    rounded [centroid::of {{0 0 1} {2 4 1}}]
} -result {1.0000 2.0000}

test layout-1.2 {weights pull the centroid, in either order} -body {
    list [rounded [centroid::of {{0 0 3} {4 8 1}}]] [rounded [centroid::of {{4 8 1} {0 0 3}}]]
} -result {{1.0000 2.0000} {1.0000 2.0000}}

test layout-1.3 {negative coordinates keep their sign} -body {
    rounded [centroid::of {{-5 -1 2} {-1 -3 2}}]
} -result {-3.0000 -2.0000}

test layout-1.4 {no points fails} -body {
    centroid::of {}
} -returnCodes error -result {no points}

test layout-1.5 {non-number fails} -body {
    centroid::of {{1 x 1}}
} -returnCodes error -match glob -result {*non-number}

# ------------------------------------------------------------------------------
# Offset against the grid
# ------------------------------------------------------------------------------

test layout-2.1 {offsets within the grid pass} -body {
    centroid::misses {{a 1 1 0 0 0.004 -0.004 0.004 -0.004}}
} -result {}

test layout-2.2 {offset of 6 nm in x or y misses, in either order} -body {
    set rows {{a 1 1 0 0 0.006 0 0.006 0} {b 1 1 0 0 0 -0.006 0 -0.006}}
    list [centroid::misses $rows] [centroid::misses [lreverse $rows]]
} -result {{{a centroid off by 0.006 0.000 um} {b centroid off by 0.000 -0.006 um}} {{b centroid off by 0.000 -0.006 um} {a centroid off by 0.006 0.000 um}}}

# ------------------------------------------------------------------------------
# Placement files typed in
# ------------------------------------------------------------------------------

test layout-3.1 {ABBA row and cross-coupled pair share their centroids} -body {
    set rows [centroid::table [centroid::read [file join $cases placement_abba.txt]]]
    list [lmap row $rows {rounded [lrange $row 3 end]}] [centroid::misses $rows]
} -result {{{0.0000 10.0000 0.0000 10.0000 0.0000 0.0000} {0.0000 3.0000 0.0000 3.0000 0.0000 0.0000}} {}}

test layout-3.2 {replica unit in a main slot is caught} -body {
    set rows [centroid::table [centroid::read [file join $cases placement_swapped.txt]]]
    list [rounded [lrange [lindex $rows 0] 3 end]] [centroid::misses $rows]
} -result {{-3.0000 10.0000 1.0000 10.0000 4.0000 0.0000} {{row centroid off by 4.000 0.000 um}}}

test layout-3.3 {missing file fails} -body {
    centroid::read [file join $cases placement_nothing.txt]
} -returnCodes error -match glob -result {*no such file*}

test layout-3.4 {garbled line fails} -body {
    centroid::read [file join $cases placement_garbled.txt]
} -returnCodes error -match glob -result {*placement_garbled.txt:3: 5 fields, expected 6}

test layout-3.5 {group without replica fails} -body {
    centroid::read [file join $cases placement_no_replica.txt]
} -returnCodes error -match glob -result {*group row has no replica devices}

# ------------------------------------------------------------------------------
# Placed layout
# ------------------------------------------------------------------------------
# build/layout/cp_core.placement is written by make layout.

test layout-4.1 {every matched group is placed with its device count} -body {
    lmap row [centroid::table [centroid::read $placement]] {lrange $row 0 2}
} -result {{gates 8 4} {ncascode 10 10} {nsource 10 10} {pcascode 20 20} {psource 10 10}}

test layout-4.2 {main and replica centroids agree within the grid} -body {
    centroid::misses [centroid::table [centroid::read $placement]]
} -result {}

test layout-4.3 {every group is centred on x = 0} -body {
    set off {}
    foreach row [centroid::table [centroid::read $placement]] {
        lassign $row group - - mx - rx
        if {![near $mx 0 0.005] || ![near $rx 0 0.005]} {
            lappend off $group
        }
    }
    set off
} -result {}

cleanupTests
