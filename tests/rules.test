# ==============================================================================
# rules.test -- LU.b, wide-metal spacing and tie contacts on typed-in layouts
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $cases signals.tcl]
source [file join $cases layout.tcl]
set scratch [signals::scratch rules]
set script [file join $root meas rules.tcl]

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

# Writes tests/cases/rules_NAME.txt as cell top and runs the script on it.
# Returns {status stdout stderr}.
proc run_case {name args} {
    set gds [file join $::scratch $name.gds]
    layout::write $gds top [layout::read_case [file join $::cases rules_$name.txt]]
    return [signals::run $::script $::scratch --gds $gds --cell top {*}$args]
}

# The same with the rectangles in a subcell placed at offset
proc run_placed {name offset args} {
    set gds [file join $::scratch ${name}_placed.gds]
    layout::write $gds top [layout::read_case [file join $::cases rules_$name.txt]] $offset
    return [signals::run $::script $::scratch --gds $gds --cell top {*}$args]
}

proc figure {run name} {
    foreach line [split [lindex $run 1] \n] {
        if {[regexp "^$name\\s+=\\s+(\\S+)$" $line -> value]} {
            return $value
        }
    }
    return missing
}

proc verdict {run} {
    return [list [lindex $run 0] [lindex [split [lindex $run 1] \n] end]]
}

proc near {value expected tolerance} {
    expr {[string is double -strict $value] && abs($value - $expected) <= $tolerance}
}

set pass {0 {result = pass}}
set fail {1 {result = fail}}

# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------

test rules-1.1 {N+ strip end 19.9 um from the tie passes} -body {
    set run [run_case lub_19p9 --rules lub]
    list [near [figure $run lub_worst_um] 19.9 0.002] [verdict $run] \
        [near [figure $run lub_worst_x_um] 20.9 0.005]
} -result [list 1 $pass 1]

test rules-1.2 {N+ strip end 20.1 um from the tie fails} -body {
    set run [run_case lub_20p1 --rules lub]
    list [near [figure $run lub_worst_um] 20.1 0.002] [verdict $run] \
        [string match {*LU.b*20.100*} [lindex $run 2]]
} -result [list 1 $fail 1]

test rules-1.3 {N+ strip end exactly 20.0 um from the tie passes} -body {
    set run [run_case lub_20p0 --rules lub]
    list [figure $run lub_worst_um] [verdict $run]
} -result [list 20.000 $pass]

# A square or octagon sizing would give 14.07 or about 16.5 um here
test rules-1.4 {distance is measured in a straight line} -body {
    set run [run_case lub_diagonal --rules lub]
    list [near [figure $run lub_worst_um] [expr {14.07 * sqrt(2)}] 0.002] \
        [near [figure $run lub_worst_x_um] 15.07 0.005] \
        [near [figure $run lub_worst_y_um] 15.07 0.005]
} -result {1 1 1}

test rules-1.5 {worst point in mid-edge between two ties} -body {
    set run [run_case lub_between --rules lub]
    list [near [figure $run lub_worst_um] 19.9 0.002] [figure $run lub_ties] [verdict $run] \
        [near [figure $run lub_worst_x_um] 20.9 0.005]
} -result [list 1 2 $pass 1]

test rules-1.6 {worst of two N+ areas, worse one first} -body {
    set run [run_case lub_worse_first --rules lub]
    list [near [figure $run lub_worst_um] 19.5 0.002] [figure $run lub_nplus_areas] \
        [near [figure $run lub_worst_x_um] 20.5 0.005]
} -result {1 2 1}

test rules-1.7 {worst of two N+ areas, worse one last} -body {
    set run [run_case lub_worse_last --rules lub]
    list [near [figure $run lub_worst_um] 19.5 0.002] [figure $run lub_nplus_areas] \
        [near [figure $run lub_worst_x_um] 20.5 0.005]
} -result {1 2 1}

test rules-1.8 {N+ with no tie at all fails} -body {
    set run [run_case lub_no_tie --rules lub]
    list [verdict $run] [figure $run lub_worst_um] \
        [string match {*no substrate tie*} [lindex $run 2]]
} -result [list $fail none 1]

test rules-1.9 {P+ inside an n-well is not a tie} -body {
    set run [run_case lub_well_tap --rules lub]
    list [near [figure $run lub_worst_um] 20.1 0.002] [verdict $run]
} -result [list 1 $fail]

test rules-1.10 {N+ in a well or under a block is not counted} -body {
    set run [run_case lub_excluded --rules lub]
    list [near [figure $run lub_worst_um] 12.0 0.002] [figure $run lub_nplus_areas] \
        [verdict $run]
} -result [list 1 1 $pass]

test rules-1.11 {N+ and tie inside a placed subcell} -body {
    set run [run_placed lub_20p1 {100 50} --rules lub]
    list [near [figure $run lub_worst_um] 20.1 0.002] [verdict $run] \
        [near [figure $run lub_worst_x_um] 121.1 0.005]
} -result [list 1 $fail 1]

# ------------------------------------------------------------------------------
# Metal1
# ------------------------------------------------------------------------------

test rules-2.1 {wide Metal1 with a neighbour at 0.21 um fails} -body {
    set run [run_case m1_0p21 --rules wide]
    list [figure $run m1_wide_space_min_um] [figure $run m1_wide_violations] [verdict $run]
} -result [list 0.210 1 $fail]

test rules-2.2 {wide Metal1 with a neighbour at 0.23 um passes} -body {
    set run [run_case m1_0p23 --rules wide]
    list [figure $run m1_wide_space_min_um] [figure $run m1_wide_violations] [verdict $run]
} -result [list 0.230 0 $pass]

test rules-2.3 {wide Metal1 with a neighbour at exactly 0.22 um passes} -body {
    set run [run_case m1_0p22 --rules wide]
    list [figure $run m1_wide_space_min_um] [figure $run m1_wide_violations] [verdict $run]
} -result [list 0.220 0 $pass]

test rules-2.4 {two 0.29 um lines at 0.21 um are outside the rule} -body {
    set run [run_case m1_narrow --rules wide]
    list [figure $run m1_wide_space_min_um] [figure $run m1_wide_violations] [verdict $run]
} -result [list none 0 $pass]

test rules-2.5 {0.29 um line at 0.21 um from a 0.31 um line fails} -body {
    set run [run_case m1_narrow_beside_wide --rules wide]
    list [figure $run m1_wide_space_min_um] [figure $run m1_wide_violations] [verdict $run]
} -result [list 0.210 1 $fail]

test rules-2.6 {parallel run of 0.9 um is outside the rule} -body {
    set run [run_case m1_run_0p9 --rules wide]
    list [figure $run m1_wide_space_min_um] [figure $run m1_wide_violations] [verdict $run]
} -result [list none 0 $pass]

test rules-2.7 {parallel run of 1.1 um at 0.21 um fails} -body {
    set run [run_case m1_run_1p1 --rules wide]
    list [figure $run m1_wide_space_min_um] [figure $run m1_wide_violations] [verdict $run]
} -result [list 0.210 1 $fail]

test rules-2.8 {long lines offset to a 0.9 um overlap are outside the rule} -body {
    set run [run_case m1_offset_run --rules wide]
    list [figure $run m1_wide_space_min_um] [figure $run m1_wide_violations] [verdict $run]
} -result [list none 0 $pass]

test rules-2.9 {touching rectangles are measured as one wide line} -body {
    set run [run_case m1_merged --rules wide]
    list [figure $run m1_wide_space_min_um] [figure $run m1_wide_violations] [verdict $run]
} -result [list 0.210 1 $fail]

test rules-2.10 {10 um wide Metal1 with a neighbour at 0.59 um fails} -body {
    set run [run_case m1_wide10_0p59 --rules wide]
    list [figure $run m1_wide_space_min_um] [figure $run m1_wide_violations] [verdict $run]
} -result [list 0.590 1 $fail]

test rules-2.11 {10 um wide Metal1 with a neighbour at 0.61 um passes} -body {
    set run [run_case m1_wide10_0p61 --rules wide]
    list [figure $run m1_wide_space_min_um] [figure $run m1_wide_violations] [verdict $run]
} -result [list 0.610 0 $pass]

test rules-2.12 {0.59 um over a 9.9 um run needs only 0.22 um} -body {
    set run [run_case m1_wide10_run_9p9 --rules wide]
    list [figure $run m1_wide_space_min_um] [figure $run m1_wide_violations] [verdict $run]
} -result [list 0.590 0 $pass]

test rules-2.13 {0.59 um beside a 9.9 um wide line needs only 0.22 um} -body {
    set run [run_case m1_width_9p9 --rules wide]
    list [figure $run m1_wide_space_min_um] [figure $run m1_wide_violations] [verdict $run]
} -result [list 0.590 0 $pass]

test rules-2.14 {smallest of two spaces, smaller one first} -body {
    set run [run_case m1_worse_first --rules wide]
    list [figure $run m1_wide_space_min_um] [figure $run m1_wide_violations]
} -result {0.230 0}

test rules-2.15 {smallest of two spaces, smaller one last} -body {
    set run [run_case m1_worse_last --rules wide]
    list [figure $run m1_wide_space_min_um] [figure $run m1_wide_violations]
} -result {0.230 0}

test rules-2.16 {notch beside a wide part of one polygon fails} -body {
    set run [run_case m1_notch --rules wide]
    list [figure $run m1_wide_space_min_um] [figure $run m1_wide_violations] [verdict $run]
} -result [list 0.210 1 $fail]

test rules-2.17 {parallel run of exactly 1.0 um is outside the rule} -body {
    set run [run_case m1_run_1p0 --rules wide]
    list [figure $run m1_wide_space_min_um] [figure $run m1_wide_violations] [verdict $run]
} -result [list none 0 $pass]

test rules-2.18 {line of exactly 0.30 um is not wide} -body {
    set run [run_case m1_width_0p30 --rules wide]
    list [figure $run m1_wide_space_min_um] [figure $run m1_wide_violations] [verdict $run]
} -result [list none 0 $pass]

test rules-2.19 {neighbour beside the narrow part of a line only} -body {
    set run [run_case m1_wide_part --rules wide]
    list [figure $run m1_wide_space_min_um] [figure $run m1_wide_violations] [verdict $run]
} -result [list none 0 $pass]

test rules-2.20 {wide Metal1 inside a placed subcell} -body {
    set run [run_placed m1_0p21 {-30 7} --rules wide]
    list [figure $run m1_wide_space_min_um] [figure $run m1_wide_violations] [verdict $run]
} -result [list 0.210 1 $fail]

# ------------------------------------------------------------------------------
# Metal2 to TopMetal2
# ------------------------------------------------------------------------------

test rules-3.1 {wide Metal2 with a neighbour at 0.23 um fails} -body {
    set run [run_case m2_0p23 --rules wide]
    list [figure $run m2_wide_space_min_um] [figure $run m2_wide_violations] \
        [figure $run m1_wide_space_min_um] [verdict $run]
} -result [list 0.230 1 none $fail]

test rules-3.2 {wide Metal3 with a neighbour at 0.23 um fails} -body {
    set run [run_case m3_0p23 --rules wide]
    list [figure $run m3_wide_space_min_um] [figure $run m3_wide_violations] [verdict $run]
} -result [list 0.230 1 $fail]

test rules-3.3 {wide Metal3 with a neighbour at 0.25 um passes} -body {
    set run [run_case m3_0p25 --rules wide]
    list [figure $run m3_wide_space_min_um] [figure $run m3_wide_violations] [verdict $run]
} -result [list 0.250 0 $pass]

test rules-3.4 {0.38 um Metal3 is not wide} -body {
    set run [run_case m3_width_0p38 --rules wide]
    list [figure $run m3_wide_space_min_um] [figure $run m3_wide_violations] [verdict $run]
} -result [list none 0 $pass]

test rules-3.5 {TopMetal2 at 4.9 um over a 60 um run fails} -body {
    set run [run_case tm2_4p9 --rules wide]
    list [figure $run tm2_wide_space_min_um] [figure $run tm2_wide_violations] [verdict $run]
} -result [list 4.900 1 $fail]

test rules-3.6 {TopMetal2 at 5.1 um over a 60 um run passes} -body {
    set run [run_case tm2_5p1 --rules wide]
    list [figure $run tm2_wide_space_min_um] [figure $run tm2_wide_violations] [verdict $run]
} -result [list 5.100 0 $pass]

test rules-3.7 {TopMetal2 at 4.9 um over a 49 um run is outside the rule} -body {
    set run [run_case tm2_run_49 --rules wide]
    list [figure $run tm2_wide_space_min_um] [figure $run tm2_wide_violations] [verdict $run]
} -result [list none 0 $pass]

# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

proc failed {run pattern} {
    list [expr {[lindex $run 0] != 0}] [lindex [split [lindex $run 1] \n] end] \
        [string match $pattern [lindex $run 2]]
}

test rules-4.1 {missing GDS fails} -body {
    set run [signals::run $script $scratch --gds [file join $scratch absent.gds] --cell top]
    failed $run {*no GDS*}
} -result {1 {result = fail} 1}

test rules-4.2 {empty GDS fails} -body {
    set path [file join $scratch empty.gds]
    close [open $path w]
    failed [signals::run $script $scratch --gds $path --cell top] {*empty*}
} -result {1 {result = fail} 1}

test rules-4.3 {folder in place of a GDS fails} -body {
    set path [file join $scratch folder.gds]
    file mkdir $path
    failed [signals::run $script $scratch --gds $path --cell top] {*not a readable file*}
} -result {1 {result = fail} 1}

test rules-4.4 {text file in place of a GDS fails} -body {
    set path [file join $scratch text.gds]
    file copy -force [file join $cases rules_m1_0p21.txt] $path
    failed [signals::run $script $scratch --gds $path --cell top] {*GDS header*}
} -result {1 {result = fail} 1}

test rules-4.5 {GDS header followed by garbage fails} -body {
    set path [file join $scratch garbled.gds]
    set f [open $path wb]
    puts -nonewline $f [binary format SuSuSu 6 2 600][string repeat "garbled stream " 20]
    close $f
    failed [signals::run $script $scratch --gds $path --cell top] {*rules.py*}
} -result {1 {result = fail} 1}

test rules-4.6 {GDS cut off halfway fails} -body {
    set whole [file join $scratch m1_0p21.gds]
    layout::write $whole top [layout::read_case [file join $cases rules_m1_0p21.txt]]
    set f [open $whole rb]
    set data [read $f]
    close $f
    set path [file join $scratch truncated.gds]
    set f [open $path wb]
    puts -nonewline $f [string range $data 0 [expr {[string length $data] / 2}]]
    close $f
    failed [signals::run $script $scratch --gds $path --cell top] {*end-of-file*}
} -result {1 {result = fail} 1}

test rules-4.7 {missing cell fails} -body {
    failed [run_case m1_0p23 --rules wide --cell nosuchcell] {*no cell nosuchcell*}
} -result {1 {result = fail} 1}

test rules-4.8 {layout with none of the layers fails} -body {
    failed [run_case no_layers] {*no Activ*}
} -result {1 {result = fail} 1}

test rules-4.9 {layout with no metal fails the spacing rule} -body {
    failed [run_case no_layers --rules wide] {*no shapes on Metal1*}
} -result {1 {result = fail} 1}

test rules-4.10 {layout with metal only fails the LU.b rule} -body {
    failed [run_case m1_0p23] {*no Activ*}
} -result {1 {result = fail} 1}

test rules-4.11 {unknown rule name fails} -body {
    failed [run_case m1_0p23 --rules antenna] {*unknown rule antenna*}
} -result {1 {result = fail} 1}

test rules-4.12 {tie count on a layout without Activ fails} -body {
    failed [run_case m1_0p23 --rules ties] {*no Activ*}
} -result {1 {result = fail} 1}

test rules-4.13 {Activ with no tie network fails} -body {
    failed [run_case lub_no_tie --rules ties] {*no tie network*}
} -result {1 {result = fail} 1}

# ------------------------------------------------------------------------------
# Rail contacts, density and stray text
# ------------------------------------------------------------------------------

proc contacts {run} {
    lmap name {ptie_1_rail_contacts ntie_1_rail_contacts ptie_networks ntie_networks} {
        figure $run $name
    }
}

test rules-5.1 {stacks that reach metal4 count, two cuts as one} -body {
    set run [run_case ties --rules ties]
    list [contacts $run] [verdict $run]
} -result [list {2 1 1 1} $pass]

test rules-5.2 {the same ties inside a placed subcell} -body {
    set run [run_placed ties {-40 25} --rules ties]
    list [contacts $run] [verdict $run]
} -result [list {2 1 1 1} $pass]

test rules-5.3 {tie strip without a rail contact fails} -body {
    set run [run_case ties_floating --rules ties]
    list [figure $run ptie_1_rail_contacts] [figure $run ptie_2_rail_contacts] [verdict $run] \
        [string match {*ptie_2 at -0.100 7.900 um has no rail contact*} [lindex $run 2]]
} -result [list 1 0 $fail 1]

test rules-5.4 {density over the cell outline, 0.69 of 0.92 um} -body {
    set run [run_case m1_0p23 --rules density]
    list [figure $run density_Metal1_pct] [figure $run density_Activ_pct] [verdict $run]
} -result [list 75.00 0.00 $pass]

test rules-5.5 {text in the top cell passes, inside a subcell fails} -body {
    set top [run_case labels --rules labels]
    set placed [run_placed labels {3 3} --rules labels]
    list [figure $top subcell_texts] [verdict $top] [figure $placed subcell_texts] [verdict $placed]
} -result [list 0 $pass 1 $fail]

cleanupTests
file delete -force $scratch
