# ==============================================================================
# agreement.test -- model against transistors
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas agreement.tcl]

proc cases {eq up dn} {
    set charges {}
    foreach kind {eq up dn} {
        foreach point {0p40 0p55 0p70} q [set $kind] {
            dict set charges "$kind $point" $q
        }
    }
    return $charges
}

set spice  [cases {0.1 -0.2 0.3} {4.1 3.9 4.2} {-3.9 -4.1 -4.0}]
set close  [cases {0.2 -0.2 0.3} {4.1 3.6 4.2} {-3.9 -4.1 -4.0}]
set later  [cases {0.1 -0.2 0.3} {4.1 3.9 4.2} {-3.9 -4.1 -4.7}]

# ------------------------------------------------------------------------------
# Model output
# ------------------------------------------------------------------------------

test agreement-1.1 {one q_fc line is read} -body {
    agreement::model_fc "VCD info: nothing\nq_fc = -0.8125\n"
} -result -0.8125

test agreement-1.2 {no q_fc line fails} -body {
    agreement::model_fc "q_c = 1\n"
} -returnCodes error -match glob -result {*0 q_fc lines*}

test agreement-1.3 {two q_fc lines fail} -body {
    agreement::model_fc "q_fc = 1\nq_fc = 2\n"
} -returnCodes error -match glob -result {*2 q_fc lines*}

test agreement-1.4 {a garbled value fails} -body {
    agreement::model_fc "q_fc = nan\n"
} -returnCodes error -match glob -result {*not a finite number*}

# ------------------------------------------------------------------------------
# Worst difference
# ------------------------------------------------------------------------------

test agreement-2.1 {worst difference in an UP lead case} -body {
    format %.3f [agreement::worst_fc $close $spice]
} -result 0.300

test agreement-2.2 {the same with model and transistors swapped} -body {
    format %.3f [agreement::worst_fc $spice $close]
} -result 0.300

test agreement-2.3 {worst difference in the last case} -body {
    format %.3f [agreement::worst_fc $later $spice]
} -result 0.700

test agreement-2.4 {a negative difference counts by its size} -body {
    format %.3f [agreement::worst_fc [cases {-0.5 -0.2 0.3} {4.1 3.9 4.2} {-3.9 -4.1 -4.0}] $spice]
} -result 0.600

test agreement-2.5 {a case missing from the model fails} -body {
    agreement::worst_fc [dict remove $close "dn 0p70"] $spice
} -returnCodes error -match glob -result {*differ*}

test agreement-2.6 {an empty comparison fails} -body {
    agreement::worst_fc {} {}
} -returnCodes error -match glob -result {*no cases*}

test agreement-2.7 {figures name both sides and the worst} -body {
    set figures [agreement::figures $close $spice]
    list [dict get $figures model_eq_0p40_fc] [dict get $figures spice_eq_0p40_fc] \
        [format %.3f [dict get $figures worst_fc]] [format %.3f [dict get $figures qnet_err_fc]]
} -result {0.2 0.1 0.300 0.300}

test agreement-2.8 {figures give both sides' lead error and symmetry} -body {
    # later misses by 1 fC on the DN side at 0.70 V
    set figures [agreement::figures $close $later]
    lmap name {model_lead_err_pct spice_lead_err_pct model_lead_sym_pct spice_lead_sym_pct} {
        format %.2f [dict get $figures $name]
    }
} -result {7.50 25.00 10.00 27.50}

# ------------------------------------------------------------------------------
# Model output lines
# ------------------------------------------------------------------------------

test agreement-3.1 {the mismatch and outside lines are read by name} -body {
    set text "q_fc = 0.5\nmismatch_pct = -1.25\noutside_steps = 0\n"
    list [agreement::model_value $text mismatch_pct] [agreement::model_value $text outside_steps]
} -result {-1.25 0}

test agreement-3.2 {a missing outside line fails} -body {
    agreement::model_value "q_fc = 0.5\n" outside_steps
} -returnCodes error -match glob -result {*0 outside_steps lines*}

# ------------------------------------------------------------------------------
# Mismatch spread
# ------------------------------------------------------------------------------

test agreement-4.1 {mean plus 3 sigma of 1, 2 and 3} -body {
    agreement::mean_3sigma {1 2 3}
} -result 5.0

test agreement-4.2 {one value fails} -body {
    agreement::mean_3sigma {1}
} -returnCodes error -match glob -result {*two values or more*}

test agreement-4.3 {model and transistors side by side, and the charge spread} -body {
    set figures [agreement::spread {1 2 3} {2 4 6} {0p55 {0.1 0.3 0.2}}]
    list [dict get $figures model_mismatch_3sigma_pct] [dict get $figures spice_mismatch_3sigma_pct] \
        [format %.3f [dict get $figures model_seed_0p55_3sigma_fc]]
} -result {5.0 10.0 0.300}

test agreement-4.4 {fewer model seeds than samples fail} -body {
    agreement::spread {1 2} {2 4 6} {}
} -returnCodes error -match glob -result {*2 model seeds against 3 transistor samples*}

# ------------------------------------------------------------------------------
# qnet deck split into one deck a run
# ------------------------------------------------------------------------------

source [file join $root benches model.tcl]

proc settings {deck} {
    lsearch -all -inline -regexp $deck {^(alterparam|reset|tran|wrdata)}
}

set qnet_lines [split [tables::slurp [file join $root benches qnet.sp]] \n]

test agreement-5.1 {the qnet deck gives one deck for each of its 13 runs} -body {
    dict keys [model::split_qnet $qnet_lines]
} -result {qnet_eq_0p40 qnet_up_0p40 qnet_dn_0p40 qnet_eq_0p55 qnet_up_0p55 qnet_dn_0p55 qnet_up10_0p55 qnet_dn10_0p55 qnet_up20_0p55 qnet_dn20_0p55 qnet_eq_0p70 qnet_up_0p70 qnet_dn_0p70}

test agreement-5.2 {a short-lead deck carries every parameter set before it} -body {
    settings [dict get [model::split_qnet $qnet_lines] qnet_dn10_0p55]
} -result {{alterparam vset=0.55} {alterparam uplead=0} {alterparam dnlead=10p} reset {tran 10p 90n 0 20p} {wrdata qnet_dn10_0p55.txt ilf qfc vout}}

test agreement-5.3 {an unknown line in .control fails} -body {
    set lines [linsert $qnet_lines [lsearch $qnet_lines {reset}] {op}]
    model::split_qnet $lines
} -returnCodes error -match glob -result {*unexpected line in .control: op}

test agreement-5.4 {a run that writes no file fails} -body {
    set last [lindex [lsearch -all $qnet_lines {wrdata *}] end]
    model::split_qnet [lreplace $qnet_lines $last $last]
} -returnCodes error -match glob -result {*the last tran run writes no file}

cleanupTests
